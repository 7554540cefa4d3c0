* PININFO gives an unknown direction
.SUBCKT kuio_pre_nand2 A B Y VDD VSS
*.PININFO A:I B:X Y:O VDD:B VSS:B
MN0 Y A net1 VSS sg13_lv_nmos w=0.95u l=0.13u
MN1 net1 B VSS VSS sg13_lv_nmos w=0.95u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ENDS
