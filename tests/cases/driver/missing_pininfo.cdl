* driver netlist whose PININFO line is missing
.SUBCKT kuio_drv_npbal PAD PGATE NGATE IOVDD IOVSS
MN0 PAD NGATE IOVSS IOVSS sg13_hv_nmos w=6u l=0.45u ng=1
.ENDS
