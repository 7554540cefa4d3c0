* one NWell bridge between a drain tap and a PAD island, 7.5 um wide and 1.2 um long
.SUBCKT one_bridge DRN0 PAD IOVSS
RB0 DRN0 PAD IOVSS kuio_nwbal w=7.5u l=1.2u
.ENDS
