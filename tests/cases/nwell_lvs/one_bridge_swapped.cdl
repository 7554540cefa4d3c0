* the one-bridge case with width and length exchanged
.SUBCKT one_bridge DRN0 PAD IOVSS
RB0 DRN0 PAD IOVSS kuio_nwbal w=1.2u l=7.5u
.ENDS
