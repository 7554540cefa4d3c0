* ground port named GND instead of VSS
.SUBCKT kuio_pre_nand2 A B Y VDD GND
*.PININFO A:I B:I Y:O VDD:B GND:B
MN0 Y A net1 GND sg13_lv_nmos w=0.95u l=0.13u
MN1 net1 B GND GND sg13_lv_nmos w=0.95u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ENDS
