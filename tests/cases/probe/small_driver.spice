* small_driver: one finger of each kind and two NWell bridges
* The bridges are written once as LVS writes them and once as an instance.
.subckt small_driver PAD PGATE NGATE IOVDD IOVSS

* output fingers
XMN0 DRN0 NGATE IOVSS IOVSS sg13_hv_nmos w=6u l=0.45u ng=1
XMP0 DRN0 PGATE IOVDD IOVDD sg13_hv_pmos w=12u l=0.45u ng=2

* NWell bridges
XRB0 DRN0 PAD IOVSS kuio_nwbal w=6u l=1u
XB1 DRN0 PAD IOVSS kuio_nwbal w=6u l=1u
.ends small_driver
