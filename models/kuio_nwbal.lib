* kuio_nwbal: NWell ballast bridge under STI, with its well junction
*
* The kit publishes no NWell sheet resistance, so the resistance follows the
* deck's parameter rsh_nwell (ohm per square), which each corner of the
* library's specification sets. A deck that does not set it stops.
* The junction is the kit's NWell-to-substrate diode ddnwpsub, taken over the
* bridge and its share of the well (0.62 um of well past the bridge's sides,
* the 0.34 um tap at its drain end and half the PAD island at the other),
* half at each end of the resistor. It needs the kit's cornerDIO.lib, section
* dio_tt.
* Terminals: a and b are the two N+ diffusions that face each other across
* the STI gap, sub is the substrate. w is the bridge's width along the
* finger, l the STI gap between the diffusions. island is the width of the
* N+ island on PAD that two bridges of a well share. LVS netlists give only
* w and l, so its default must stay the generator's drawn width.

.subckt kuio_nwbal a b sub w=1u l=1u island=1.26u
.param enclosure=0.62u
.param tap=0.34u
.param wwell={w + 2 * enclosure}
.param lhalf={(l + enclosure + tap + island / 2) / 2}
R0 a b r={rsh_nwell * l / w}
XJA a sub ddnwpsub w={wwell} l={lhalf}
XJB b sub ddnwpsub w={wwell} l={lhalf}
.ends kuio_nwbal
