* kuio_drv_npbal: pad driver with NWell ballast on both output devices
* Eight NMOS and eight PMOS fingers pair up. NMOS finger i and PMOS finger i
* share the drain net DRN<i>, and DRN<i> reaches PAD only through the NWell
* bridge of NMOS finger i. The P+ islands of the PMOS drains are wired to
* PAD, but the kit's LVS deck extracts no diode from a P+ island in NWell
* without the diode marker, so they are not in this netlist.
* The gate drivers break before they make: PG falls only once NG is low,
* and NG rises only once PG is high.
.SUBCKT kuio_drv_npbal PAD PGATE NGATE IOVDD IOVSS
*.PININFO PAD:B PGATE:I NGATE:I IOVDD:B IOVSS:B

* PMOS gate driver, PG = PGATE | NG
MPD0 net1 PGATE net2 IOVDD sg13_hv_pmos w=4u l=0.45u ng=1
MPD1 net2 NG IOVDD IOVDD sg13_hv_pmos w=4u l=0.45u ng=1
MND0 net1 PGATE IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1
MND1 net1 NG IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1
MPD2 PG net1 IOVDD IOVDD sg13_hv_pmos w=16u l=0.45u ng=2
MND2 PG net1 IOVSS IOVSS sg13_hv_nmos w=8u l=0.45u ng=2

* NMOS gate driver, NG = NGATE & PG
MND3 net3 NGATE net4 IOVSS sg13_hv_nmos w=2u l=0.45u ng=1
MND4 net4 PG IOVSS IOVSS sg13_hv_nmos w=2u l=0.45u ng=1
MPD3 net3 NGATE IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=1
MPD4 net3 PG IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=1
MPD5 NG net3 IOVDD IOVDD sg13_hv_pmos w=10u l=0.45u ng=2
MND5 NG net3 IOVSS IOVSS sg13_hv_nmos w=5u l=0.45u ng=2

* output fingers
MN0 DRN0 NG IOVSS IOVSS sg13_hv_nmos w=6u l=0.45u ng=1
MN1 DRN1 NG IOVSS IOVSS sg13_hv_nmos w=6u l=0.45u ng=1
MN2 DRN2 NG IOVSS IOVSS sg13_hv_nmos w=6u l=0.45u ng=1
MN3 DRN3 NG IOVSS IOVSS sg13_hv_nmos w=6u l=0.45u ng=1
MN4 DRN4 NG IOVSS IOVSS sg13_hv_nmos w=6u l=0.45u ng=1
MN5 DRN5 NG IOVSS IOVSS sg13_hv_nmos w=6u l=0.45u ng=1
MN6 DRN6 NG IOVSS IOVSS sg13_hv_nmos w=6u l=0.45u ng=1
MN7 DRN7 NG IOVSS IOVSS sg13_hv_nmos w=6u l=0.45u ng=1
MP0 DRN0 PG IOVDD IOVDD sg13_hv_pmos w=14u l=0.45u ng=1
MP1 DRN1 PG IOVDD IOVDD sg13_hv_pmos w=14u l=0.45u ng=1
MP2 DRN2 PG IOVDD IOVDD sg13_hv_pmos w=14u l=0.45u ng=1
MP3 DRN3 PG IOVDD IOVDD sg13_hv_pmos w=14u l=0.45u ng=1
MP4 DRN4 PG IOVDD IOVDD sg13_hv_pmos w=14u l=0.45u ng=1
MP5 DRN5 PG IOVDD IOVDD sg13_hv_pmos w=14u l=0.45u ng=1
MP6 DRN6 PG IOVDD IOVDD sg13_hv_pmos w=14u l=0.45u ng=1
MP7 DRN7 PG IOVDD IOVDD sg13_hv_pmos w=14u l=0.45u ng=1

* NWell bridges, one for each NMOS finger
RB0 DRN0 PAD IOVSS kuio_nwbal w=6u l=1u
RB1 DRN1 PAD IOVSS kuio_nwbal w=6u l=1u
RB2 DRN2 PAD IOVSS kuio_nwbal w=6u l=1u
RB3 DRN3 PAD IOVSS kuio_nwbal w=6u l=1u
RB4 DRN4 PAD IOVSS kuio_nwbal w=6u l=1u
RB5 DRN5 PAD IOVSS kuio_nwbal w=6u l=1u
RB6 DRN6 PAD IOVSS kuio_nwbal w=6u l=1u
RB7 DRN7 PAD IOVSS kuio_nwbal w=6u l=1u
.ENDS
