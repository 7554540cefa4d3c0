# garbled limits file

kind = "cells"
kit = "ihp-sg13g2"

[[corner]
name = "tt"
vdd = 1.2 1.3
