* Ideal-switch pad driver for the stand-ins' hand calculations
* PAD is pulled to IOVDD through 1 + 199 ohm while PGATE is below half of vddio
* (3.3 V), and to IOVSS through 1 + 49 ohm while NGATE is above it, so PGATE high
* with NGATE low leaves PAD in Z. CUP and CDN sit between each switch and its
* resistor, so that a disabled PAD's current decays with a known time constant.
* RBLEED draws from IOVDD and RGATE from PGATE, so that every state leaks.
.subckt kutest_standin_driver PAD PGATE NGATE IOVDD IOVSS
sup IOVDD nup IOVSS PGATE swlow
sdn ndn IOVSS NGATE IOVSS swhigh
rup nup PAD 199
rdn PAD ndn 49
cup nup IOVSS 0.4p
cdn ndn IOVSS 0.3p
cpg PGATE IOVSS 6f
cng NGATE IOVSS 4f
rbleed IOVDD IOVSS 1G
rgate PGATE IOVSS 10G
.model swlow sw vt=-1.65 vh=0 ron=1 roff=1e12
.model swhigh sw vt=1.65 vh=0 ron=1 roff=1e12
.ends kutest_standin_driver
