* the one-bridge case with the bridge one 5 nm grid step longer than drawn
.SUBCKT one_bridge DRN0 PAD IOVSS
RB0 DRN0 PAD IOVSS kuio_nwbal w=7.5u l=1.205u
.ENDS
