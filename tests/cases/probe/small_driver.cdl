* small_driver: one finger of each kind and two NWell bridges
* The bridges are written once as LVS writes them and once as an instance.
.SUBCKT small_driver PAD PGATE NGATE IOVDD IOVSS
*.PININFO PAD:B PGATE:I NGATE:I IOVDD:B IOVSS:B

* output fingers
MN0 DRN0 NGATE IOVSS IOVSS sg13_hv_nmos w=6u l=0.45u ng=1
MP0 DRN0 PGATE IOVDD IOVDD sg13_hv_pmos
+ w=12u l=0.45u ng=2

* NWell bridges
RB0 DRN0 PAD IOVSS kuio_nwbal w=6u l=1u
XB1 DRN0 PAD IOVSS kuio_nwbal w=6u l=1u
.ENDS small_driver
