* Ideal switches into R and C, for hand-calculated delays
* The switches have 1 ohm on, because 1 mohm left its currents to rounding.
* Y is pulled to VDD through RUP while A is below half the supply, and to VSS
* through RDN while A is above it. The switches flip at exactly vdd/2.
.subckt rc_inverter A Y VDD VSS
sup VDD nup VSS A swlow
sdn ndn VSS A VSS swhigh
rup nup Y 10k
rdn Y ndn 4k
.model swlow sw vt=-0.6 vh=0 ron=1 roff=1e12
.model swhigh sw vt=0.6 vh=0 ron=1 roff=1e12
.ends rc_inverter
