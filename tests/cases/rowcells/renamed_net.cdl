* kuio_pre_nor2 with its series node renamed, so that the committed placement is stale
.SUBCKT kuio_pre_nor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u
MN1 Y B VSS VSS sg13_lv_nmos w=0.8u l=0.13u
MP0 mid A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MP1 Y B mid VDD sg13_lv_pmos w=1.2u l=0.13u
.ENDS
