* garbled netlist: a device line with a missing node list
.SUBCKT kuio_pre_nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A sg13_lv_nmos w=
.ENDS
