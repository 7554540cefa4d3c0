* Ideal switches into cpad, for hand-calculated toggle rates
* PAD is pulled to IOVDD while PGATE is below half of 3.3 V and to IOVSS
* while NGATE is above it, each through its resistor and a 1 ohm switch.
* rc_even has 100 ohm both ways; rc_weak_up and rc_weak_down have 200 ohm
* on one side, so one side's swing is the worse.
.subckt rc_even PAD PGATE NGATE IOVDD IOVSS
sup IOVDD nup IOVSS PGATE swlow
sdn ndn IOVSS NGATE IOVSS swhigh
rup nup PAD 99
rdn PAD ndn 99
.ends rc_even

.subckt rc_weak_up PAD PGATE NGATE IOVDD IOVSS
sup IOVDD nup IOVSS PGATE swlow
sdn ndn IOVSS NGATE IOVSS swhigh
rup nup PAD 199
rdn PAD ndn 99
.ends rc_weak_up

.subckt rc_weak_down PAD PGATE NGATE IOVDD IOVSS
sup IOVDD nup IOVSS PGATE swlow
sdn ndn IOVSS NGATE IOVSS swhigh
rup nup PAD 99
rdn PAD ndn 199
.ends rc_weak_down

.model swlow sw vt=-1.65 vh=0 ron=1 roff=1e12
.model swhigh sw vt=1.65 vh=0 ron=1 roff=1e12
