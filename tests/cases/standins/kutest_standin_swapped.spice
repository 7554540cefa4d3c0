* Ideal-switch pad driver with PGATE and NGATE swapped inside
* As kutest_standin_driver, but NGATE works the pull-up and PGATE the pull-down,
* so PGATE high with NGATE low turns both on where PAD is due in Z.
.subckt kutest_standin_swapped PAD PGATE NGATE IOVDD IOVSS
sup IOVDD nup IOVSS NGATE swlow
sdn ndn IOVSS PGATE IOVSS swhigh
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
.ends kutest_standin_swapped
