* kuio_drv_npbal with two fingers, as the driver generator draws it for 4 mA
* Two NMOS and two PMOS fingers share the drain nets DRN0 and DRN1, and each
* drain reaches PAD only through the NWell bridge of its NMOS finger. The gate
* drivers are those of the eight-finger driver.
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
MP0 DRN0 PG IOVDD IOVDD sg13_hv_pmos w=14u l=0.45u ng=1
MP1 DRN1 PG IOVDD IOVDD sg13_hv_pmos w=14u l=0.45u ng=1

* NWell bridges, one for each NMOS finger
RB0 DRN0 PAD IOVSS kuio_nwbal w=6u l=1u
RB1 DRN1 PAD IOVSS kuio_nwbal w=6u l=1u
.ENDS
