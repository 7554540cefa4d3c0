* row cell with a gate longer than the poly width that lclayout draws
.SUBCKT kuio_pre_nor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u
MN1 Y B VSS VSS sg13_lv_nmos w=0.8u l=0.13u
MP0 net1 A VDD VDD sg13_lv_pmos w=1.2u l=0.135u
MP1 Y B net1 VDD sg13_lv_pmos w=1.2u l=0.13u
.ENDS
