* driver netlist without its IOVSS port
.SUBCKT kuio_drv_npbal PAD PGATE NGATE IOVDD
*.PININFO PAD:B PGATE:I NGATE:I IOVDD:B
MP0 PAD PGATE IOVDD IOVDD sg13_hv_pmos w=12u l=0.45u ng=1
.ENDS
