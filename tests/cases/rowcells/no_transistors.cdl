* subcircuit without devices
.SUBCKT kuio_pre_nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
.ENDS
