Driver block kuio_drv_npbal
===========================

kuio_drv_npbal is the library's central pad driver. It takes the two gate
signals PGATE and NGATE at IOVDD level and drives PAD from IOVDD and IOVSS.
Each output finger reaches PAD through an NWell ballast bridge, in the
scheme of the fully-silicided I/O buffer paper (Ker et al., Section V)
redrawn at SG13G2 rules. The block is one pad pitch wide and sits at the pad
edge of a GPIO slot, with the level shifters and the input block above it
(kuballast architecture, section The GPIO slot and its blocks).

Function
--------

.. list-table::
   :header-rows: 1

   * - PGATE
     - NGATE
     - PMOS
     - NMOS
     - PAD
   * - 1
     - 0
     - off
     - off
     - Z
   * - 1
     - 1
     - off
     - on
     - 0
   * - 0
     - 0
     - on
     - off
     - 1
   * - 0
     - 1
     - illegal
     - illegal
     - one rail, held by the interlock

Two gate drivers on IOVDD sit between the inputs and the output devices.
The PMOS gate is PGATE or NG, and the NMOS gate is NGATE and PG, so the PMOS
turns on only once the NMOS gate is low and the NMOS only once the PMOS gate
is high. The driver therefore breaks before it makes on every data edge.
The illegal input (PGATE low with NGATE high) makes the two gate drivers a
latch, which keeps one output device on and never both.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layers and place
   * - PAD
     - inout
     - Metal2 to TopMetal2 from x 5 to 75 um at the pad edge (y 0 to 3 um),
       as the kit's pad pin, and Metal2 at the core-side edge at x 43.96 to
       44.56 um for the input block
   * - PGATE
     - input
     - Metal2 at the core-side edge, x 56.19 to 56.49 um
   * - NGATE
     - input
     - Metal2 at the core-side edge, x 56.89 to 57.19 um
   * - IOVDD
     - power
     - the ring's IOVDD strips on Metal3 to TopMetal2, cut at the
       outline's top
   * - IOVSS
     - ground
     - the ring's two lower IOVSS strips on Metal3 to TopMetal2

Every supply strip is read from the kit's sg13g2_io LEF, is drawn over the
full width, and is joined to the layers above and below it by vias, so the
I/O ring stays continuous through a slot. PAD, PGATE and NGATE carry
antenna figures in the LEF view ``lef/kuio_drv_npbal.lef``. The PAD figure
is the island diffusion that the PAD metal touches (24.48 um²), not the
drains behind the bridges.

Layout
------

The outline is 80 by 114 um. Its height ``y_drv`` lies 5 um (the
``landing`` parameter) below the top of the upper IOVDD strip, so that the
level shifters above reach IOVDD through their own vias. From the pad edge
up, the block holds:

- the PAD bar with its via stack up to TopMetal2;
- the eight NMOS fingers under the lower IOVSS strip, inside a contacted P+
  guard ring;
- the gate drivers' NMOS under the upper IOVSS strip, in their own P+ ring;
- the eight PMOS fingers and the gate drivers' PMOS under the lower IOVDD
  strip, each group in an NWell with a contacted N+ ring;
- Metal2 lines that join NMOS finger i to PMOS finger i (net DRN_i) and the
  islands to PAD, and one PAD line to the core-side edge.

Each side of the block repeats the kit's edge strips that
``kuballast.kit.io_edges`` reads from the kit's I/O GDS: NWell 0.62 um past
the edge with an N+ guard tied to IOVDD, and pSD 0.18 um past it with a P+
guard tied to IOVSS. A neighbour's guards merge with them.

Output fingers and bridges
~~~~~~~~~~~~~~~~~~~~~~~~~~

A finger is one gate and its drain diffusion. Two fingers face one NWell
strip from either side. The strip holds an N+ tap for each finger, 0.62 um
inside its edge and strapped on Metal1 to that finger's drain, and one
island between the taps, wired to PAD. The bridge is the NWell under the
STI between a tap and the island. The drains themselves stay 0.62 um
outside the strip, because the kit's DRC refuses a drain diffusion across
the NWell edge (Design review, section The straddling drain fails NW.e1).
Each bridge well carries a ``kuio_nwbal`` text on the TEXT layer, the way
the kit marks its taps, for the project's NWell LVS. Neighbouring strips
share the fingers' sources.

Each PMOS drain is split the same way inside the PMOS well. The P+ island
at the place of the NMOS island is wired to PAD and forms the diode to
IOVDD. The PMOS drain reaches PAD only through DRN_i and the NMOS bridge
of finger i. No metal joins two DRN nets.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - NMOS fingers
     - 8 of sg13_hv_nmos, 6 by 0.45 um (48 um in all)
   * - PMOS fingers
     - 8 of sg13_hv_pmos, 14 by 0.45 um (112 um in all)
   * - Bridge
     - ``w`` 6 um (along the finger), ``l`` 1 um (the STI gap)
   * - Bridge resistance, ``rsh_nwell * l / w``
     - 166.7 Ohm at tt (1000 Ohm per square), 250 Ohm at ss (1500), 116.7
       Ohm at ff (700)

The library assumes ``rsh_nwell`` for each corner, because the kit
publishes no NWell sheet resistance, so every resistance above depends on
that assumption.

Netlists
--------

``cells/kuio_drv_npbal.cdl`` is the hand-written netlist. It holds the
eight finger pairs, one ``kuio_nwbal`` bridge for each NMOS finger (a
three-terminal resistor line with ``w`` and ``l``, the third terminal the
substrate) and the twelve gate-driver devices. The P+ island diodes are not
in it, because the kit's LVS deck extracts no diode from a P+ island in
NWell without the diode marker. ``models/kuio_nwbal.lib`` holds the
bridge's simulation model, a resistor of ``rsh_nwell * l / w`` with the
kit's NWell-to-substrate diode at each end. A deck that uses it must set
the parameter ``rsh_nwell`` and load the kit's ``cornerDIO.lib``.

Building
--------

``make`` draws the block after the row cells:

.. code-block:: sh

   python -m kuballast.blocks.driver

This writes ``build/gds/kuio_drv_npbal.gds`` and
``build/lef/kuio_drv_npbal.lef``. The kit's PCell library prints a warning
that the Python package psutil is missing each time it loads; the warning
does not affect the layout. Two builds give the same bytes.

The generator's parameters are the finger count, the NMOS and PMOS finger
widths, the gate length, the bridge's STI gap and the landing. It refuses
each of these with a message:

- a finger count that is odd, below 2, or too large for the pitch (ten
  fingers do not fit beside the gate drivers);
- a gate length below the kit's hv minimum (0.45 um);
- a finger width below 0.49 um, which a Via1 column needs, or one whose
  array and guard ring would reach past its Metal3 strip (14.5 um for the
  NMOS, 19.5 um for the PMOS);
- a bridge gap below the kit's Activ spacing;
- a landing that puts ``y_drv`` past the top of the IOVDD strip, into the
  gap between the two IOVDD strips, or so close above the gap that a strip
  piece under ``y_drv`` is thinner than its layer allows.

Slot join test cell
-------------------

``python -m kuballast.blocks.join`` places the driver between the kit's
sg13g2_IOPadOut16mA (left) and sg13g2_IOPadIOVdd (right), whose side edges
the kit draws differently, continues the ring's strips over the space
above the driver, and writes ``build/gds/kuio_drv_npbal_join.gds``. It also
writes the join's netlist ``build/cells/kuio_drv_npbal_join.cdl`` from the
instance lines in ``cells/kuio_drv_npbal_join.cdl``, every subcircuit they
reach in the kit's I/O SPICE netlist, and the driver's CDL. signoff lists
the join as a cell, so its drc checks both joins.

Drive and toggle rate
---------------------

The finger widths were chosen with a schematic-level probe,
``python -m kuballast.blocks.probe`` (``make probe``, part of ``make
check``). It converts the hand CDL to ngspice and simulates it with the
bridge model, in one deck with the kit's sg13g2_IOPadOut16mA from the kit's
I/O SPICE netlist. At tt it measures the DC current at PAD with PAD held at
the rail opposite to the one driven, and 0.4 V from the driven rail. At ss
and tt it searches, by bisection in ten steps between 10 MHz and 2 GHz, the
highest rate of a square wave on PGATE and NGATE (0.2 ns edges) at which PAD
swings from at most 10 % to at least 90 % of vddio into cpad in every half
period after the first two periods. It passes when the driver's current is
at least the kit cell's in both directions and the ss rate meets the
specification's row ``toggle_npbal``. In the run of ``make check`` that
landed the driver it gave:

.. list-table::
   :header-rows: 1

   * - Figure (probe)
     - kuio_drv_npbal
     - sg13g2_IOPadOut16mA
   * - tt sink, PAD at 3.3 V
     - 26.03 mA
     - 16.01 mA
   * - tt source, PAD at 0 V
     - 22.18 mA
     - 15.98 mA
   * - tt sink, PAD at 0.4 V
     - 7.74 mA
     - 6.70 mA
   * - tt source, PAD at 2.9 V
     - 5.60 mA
     - 5.52 mA
   * - toggle rate into 10 pF, ss
     - 130 MHz
     - 113 MHz
   * - toggle rate into 10 pF, tt
     - 203 MHz
     - 158 MHz

The driver's figures take ``rsh_nwell`` at 1000 Ohm per square (tt) and
1500 Ohm per square (ss). The kit cell's toggle rates are taken without its
``dantenna`` diodes (the clamp gate's and the pad's N+ diodes, under 1 % of
cpad), because with them ngspice stops with "Timestep too small" at the
diodes' internal node. With 12 um PMOS fingers the driver sourced 5.00 mA at
2.9 V, below the kit's 5.52 mA, so the fingers were widened to 14 um. The
probe is a schematic check of the sizing. The driver's benches on its own
extraction, against the locked rows, are still to come.

What signoff judges
-------------------

signoff's drc, lef and original pass on kuio_drv_npbal, and its drc passes
on the join. signoff holds no NWell bridge in a netlist that it compares or
simulates, so its lvs refuses the driver's schematic ("the schematic holds
ideal elements, which can't be drawn"). The driver's ``[[cell]]`` entry
names the project's own extraction by ``extracted``, so that no check ever
simulates Magic's netlist, in which each drain is joined to PAD through its
well and no ballast is left. The own extraction, the project's NWell LVS,
the ballast check and the driver's benches are still to be built; each
open item has its row on the pending list.
