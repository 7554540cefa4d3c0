* Ideal-switch pad driver whose pull-down never closes
* As kutest_standin_driver, but the pull-down switch is controlled by IOVSS, so
* PAD never falls and every measure of a falling PAD stays unresolved.
.subckt kutest_standin_stuck PAD PGATE NGATE IOVDD IOVSS
sup IOVDD nup IOVSS PGATE swlow
sdn ndn IOVSS IOVSS IOVSS swhigh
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
.ends kutest_standin_stuck
