* Ideal switches into a resistance so large that the output never settles
.subckt rc_slow A Y VDD VSS
sup VDD nup VSS A swlow
sdn ndn VSS A VSS swhigh
rup nup Y 1e9
rdn Y ndn 1e9
.model swlow sw vt=-0.6 vh=0 ron=1 roff=1e12
.model swhigh sw vt=0.6 vh=0 ron=1 roff=1e12
.ends rc_slow
