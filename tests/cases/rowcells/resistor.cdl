* row cell with a resistor in it
.SUBCKT kuio_pre_nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
R1 A Y 1k
.ENDS
