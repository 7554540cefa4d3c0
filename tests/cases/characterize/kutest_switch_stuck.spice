* Ideal switches of a three-state pad driver whose pull-up never closes
* Deliberately broken: PAD stays in Z where PGATE should drive it high.
* PAD is pulled to IOVDD through RUP while PGATE is below half of vddio (3.3 V),
* and to IOVSS through RDN while NGATE is above it, so PGATE high with NGATE low
* leaves PAD in Z. The block's own PAD, PGATE and NGATE capacitances are CPAD,
* CPG and CNG.
.subckt kutest_switch_stuck PAD PGATE NGATE IOVDD IOVSS
sup IOVDD nup IOVSS PGATE swlow
sdn ndn IOVSS NGATE IOVSS swhigh
rup nup PAD 400
rdn PAD ndn 200
cpad PAD IOVSS 0.1p
cpg PGATE IOVSS 5f
cng NGATE IOVSS 3f
.model swlow sw vt=1e3 vh=0 ron=1 roff=1e12
.model swhigh sw vt=1.65 vh=0 ron=1 roff=1e12
.ends kutest_switch_stuck
