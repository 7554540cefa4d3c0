* kuio_drv_npbal: one finger, hand-checked PAD capacitance
* One bridge joins DRN0 to PAD. The NMOS has its drain on DRN0 and the PMOS its
* source-side diffusion on PAD, so the sum must take ad/pd of the one and as/ps
* of the other. Of the three capacitors only C0 crosses the group's edge: C1 lies
* inside it and C2 between nets that do not move.
.subckt kuio_drv_npbal PAD PGATE NGATE IOVDD IOVSS
XRB0 DRN0 PAD IOVSS kuio_nwbal w=6u l=1u
XMN0 DRN0 NG IOVSS IOVSS sg13_hv_nmos w=6u l=0.45u as=1.14p ad=2.04p ps=6.38u pd=12.68u ng=1
XMP0 IOVDD PG PAD IOVDD sg13_hv_pmos w=14u l=0.45u as=4.76p ad=2.66p ps=28.68u pd=14.38u ng=1
XMND0 NG NGATE IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ng=1
C0 DRN0 IOVSS 10f
C1 DRN0 PAD 2.5f
C2 IOVDD NG 4f
XDISLAND0 PAD IOVDD dpantenna w=14u l=1.26u
.ends kuio_drv_npbal
