* driver netlist with a direction that CDL does not know
.SUBCKT kuio_drv_npbal PAD PGATE NGATE IOVDD IOVSS
*.PININFO PAD:X PGATE:I NGATE:I IOVDD:B IOVSS:B
MN0 PAD NGATE IOVSS IOVSS sg13_hv_nmos w=6u l=0.45u ng=1
.ENDS
