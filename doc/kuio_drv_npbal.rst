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
       as the kit's pad pin, and Metal2 at the core-side edge at x 16.7 to
       17.3 um for kuio_inprot
   * - PGATE
     - input
     - Metal2 at the core-side edge, x 40.85 to 41.15 um, for kuio_ls_up_hi
   * - NGATE
     - input
     - Metal2 at the core-side edge, x 63.85 to 64.15 um, for kuio_ls_up
   * - IOVDD
     - power
     - the ring's IOVDD strips on Metal3 to TopMetal2, cut at the
       outline's top
   * - IOVSS
     - ground
     - the ring's two lower IOVSS strips on Metal3 to TopMetal2

Every supply strip is read from the kit's sg13g2_io LEF, is drawn over the
full width, and is joined to the layers above and below it by vias, so the
I/O ring stays continuous through a slot. The core-side pins lie at the x
places of the slot floorplan (Planned cells and parts, section Slot
floorplan), where the input block and the two level shifters meet them by
abutment. PAD, PGATE and NGATE carry antenna figures in the LEF view
``lef/kuio_drv_npbal.lef``. The PAD figure is the island diffusion that
the PAD metal touches (100.8 um², the four N+ and the four P+ islands), not
the drains behind the bridges.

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
  islands to PAD, and one PAD line to the core-side edge;
- PGATE and NGATE, which rise above the rings and jog to their pins.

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

Each P+ island is as wide as the stripe of the kit's sg13g2_DCPDiode
(1.26 um, read from the kit's GDS), and a contacted N+ ring tied to IOVDD
encloses it, as the kit's diode has one. The ring lies between the island
and the P+ drains beside it. It puts the diode's cathode next to the
island and collects the holes that a forward-biased island would inject
into a PMOS drain, which would otherwise feed finger i without bridge i. The
rings reach the PMOS guard ring on Metal1. The N+ islands in the bridge
wells are as wide as the P+ ones. No N+ diffusion on PAD lies in the
substrate, because it would form an unballasted NPN beside the ballasted
NMOS.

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
   * - Islands
     - 4 N+ of 1.26 by 6 um in the bridge wells, 4 P+ of 1.26 by 14 um in
       the PMOS well, each P+ one inside a 0.4 um N+ ring 0.36 um away
   * - Bridge resistance, ``rsh_nwell * l / w``
     - 166.7 Ohm at tt (1000 Ohm per square), 250 Ohm at ss (1500), 116.7
       Ohm at ff (700); section Ballast gives each finger's whole path

The library assumes ``rsh_nwell`` for each corner, because the kit
publishes no NWell sheet resistance, so every resistance above depends on
that assumption.

Pad diodes
~~~~~~~~~~

The P+ islands form the diode from PAD to IOVDD, and the NWell of the
bridge wells forms the diode from IOVSS to PAD, which conducts a negative
stress with no ballast in series. The table compares their junctions with
the kit's pad diodes, whose two stripes of 27.78 by 1.26 um
``kuballast.kit.diode_junction`` reads from the kit's GDS.

.. list-table::
   :header-rows: 1

   * - Diode
     - Junction
     - Area
     - Perimeter
   * - PAD to IOVDD, kuio_drv_npbal
     - 4 P+ islands in the PMOS well
     - 70.56 um²
     - 122.08 um
   * - PAD to IOVDD, sg13g2_DCPDiode
     - 2 P+ stripes in NWell
     - 70.01 um²
     - 116.16 um
   * - IOVSS to PAD, kuio_drv_npbal
     - 4 bridge wells (NWell to substrate), 5.18 by 7.24 um each
     - 150.01 um²
     - 99.36 um
   * - IOVSS to PAD, sg13g2_DCNDiode
     - 2 N+ stripes in the substrate
     - 70.01 um²
     - 116.16 um

The bridge wells' junction is NWell to substrate, not N+ to substrate as
in the kit's DCNDiode, so only the area and perimeter compare, not the
junction's doping. The hand netlist leaves the P+ island diodes out (section
Netlists), and the driver probe adds them (section Drive and toggle rate).

Rated current
~~~~~~~~~~~~~

The driver is rated for the DC current of the kit cell that it replaces:
16 mA, the ``drive_current`` of the kit's sg13g2_IOPadOut16mA, which
``kuballast.kit`` reads from the kit's typical sg13g2_io Liberty file.
This rates the conductors, not the drive. At ss the driver sources
13.10 mA with PAD at 0 V (datasheet, drive tables), so a static load of
16 mA can pull PAD out of its logic level. The generator sizes every
conductor of the output path from the rated current, at the densities of
the kit's technology LEF (1 mA per um of Metal1, 2 mA per um of Metal2,
0.4 mA per Via1 and Via2) and the SG13G2 Process Specification's 0.3 mA
per contact (section Maximum Current Densities):

- PAD from the pad bar to the islands carries the whole current, so the
  four island lines are 2 um wide each, 8 um in all;
- each DRN_i carries the current over the finger count, 2 mA, on a 1 um
  Metal2 line, through its contacts, its Via1 columns and the Metal1 on
  either side of them;
- each island's path to PAD carries the share of the two fingers that face
  it, 4 mA, through its contacts, its Via1 and its Metal2 line;
- each source carries the share of the fingers beside it, through the
  PCell's contacts and its Via1 and Via2 stack to the ring strip.

The PAD line to the core-side edge carries only the input block's current
and is exempt by name in the check. The generator writes, beside the GDS,
each line across which a net's current flows and each cut array on the
path, with its current (``build/gds/kuio_drv_npbal.lines.json``). ``make
electromigration`` (part of ``make check``) runs ``python -m
kuballast.electromigration`` on them. The check sums the net's metal across
each line on every layer, counts the cuts of each array, and fails where
either falls short. It also fails a line or array that is no true cut of its
net, and a PAD pin that no declared path ends in, so that no current
escapes the count.

In the run of ``make check`` that landed the driver repair, every item
passed, with these least margins:

.. list-table::
   :header-rows: 1

   * - Net
     - Least margin
     - Place
     - Size
     - Current
   * - PAD
     - 0.0 %
     - each island line above the pad bar (y 3.5 um)
     - 2.0 um of Metal2
     - 4 mA
   * - DRN0 to DRN7
     - 0.0 %
     - each DRN line between the arrays (y 45.985 um)
     - 1.0 um of Metal2
     - 2 mA
   * - IOVSS
     - 27.5 %
     - the contacts of each shared NMOS source (first at x 23.53 um)
     - 17 contacts
     - 4 mA
   * - IOVDD
     - 207.5 %
     - the contacts of each shared PMOS source (first at x 23.53 um)
     - 41 contacts
     - 4 mA

The Metal2 lines are drawn exactly at the width that the rated current
needs, so the block's least margin is 0.0 %. The largest rated current that
the outline carries is 20.4 mA. The PCell's 17 contacts on a shared NMOS
source bind it, and the generator refuses 20.41 mA with a message that
names them.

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

This also writes ``build/gds/kuio_drv_npbal.lines.json`` for the
conductor check.

The generator's parameters are the finger count, the NMOS and PMOS finger
widths, the gate length, the bridge's STI gap, the landing, the island
width and the rated current. It refuses each of these with a message:

- a finger count that is odd, below 2, or too large for the pitch (ten
  fingers do not fit beside the gate drivers);
- a gate length below the kit's hv minimum (0.45 um);
- a finger width below 0.49 um, which a Via1 column needs, or one whose
  array and guard ring would reach past its Metal3 strip (14.5 um for the
  NMOS, 18.76 um for the PMOS, whose gate bus rises over the island
  rings);
- a bridge gap below the kit's Activ spacing;
- a landing that puts ``y_drv`` past the top of the IOVDD strip, into the
  gap between the two IOVDD strips, or so close above the gap that a strip
  piece under ``y_drv`` is thinner than its layer allows;
- an island narrower than the kit's DCPDiode stripe;
- a rated current that is not positive, or that a conductor of the drawn
  outline cannot carry (above 20.4 mA with the default fingers).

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
I/O SPICE netlist. The hand CDL has no P+ island diodes, so the probe
measures each P+ island on PAD in the driver's GDS (``--gds``, by default
``build/gds/kuio_drv_npbal.gds``) and adds one of the kit's ``dpantenna``
diodes of the island's size from PAD to IOVDD. The bridge model's well
junction follows the drawn island width (its ``island`` parameter, 1.26 um
by default). At tt the probe measures the DC current at PAD with PAD held
at the rail opposite to the one driven, and 0.4 V from the driven rail. At
ss and tt it searches, by bisection in ten steps between 10 MHz and 2 GHz,
the highest rate of a square wave on PGATE and NGATE (0.2 ns edges) at
which PAD swings from at most 10 % to at least 90 % of vddio into cpad in
every half period after the first two periods. It passes when the driver's
current is at least the kit cell's in both directions and the ss rate meets
the specification's row ``toggle_npbal``.

The table gives the figures of the run of ``make check`` that landed the
first drawing (0.34 um islands, no island diodes in the deck) and of the
run that landed the driver repair (1.26 um islands, four island diodes of
70.56 um² in all).

.. list-table::
   :header-rows: 1

   * - Figure (probe)
     - kuio_drv_npbal, first drawing
     - kuio_drv_npbal, repair
     - sg13g2_IOPadOut16mA
   * - tt sink, PAD at 3.3 V
     - 26.03 mA
     - 26.03 mA
     - 16.01 mA
   * - tt source, PAD at 0 V
     - 22.18 mA
     - 22.18 mA
     - 15.98 mA
   * - tt sink, PAD at 0.4 V
     - 7.74 mA
     - 7.74 mA
     - 6.70 mA
   * - tt source, PAD at 2.9 V
     - 5.60 mA
     - 5.60 mA
     - 5.52 mA
   * - toggle rate into 10 pF, ss
     - 130 MHz
     - 130 MHz
     - 113 MHz
   * - toggle rate into 10 pF, tt
     - 203 MHz
     - 202 MHz
     - 158 MHz

An ngspice run of the four kit ``dpantenna`` diodes alone, made by hand
while the probe was changed and not part of ``make check``, gave 63 fF at 0
V and 36 fF at 3.3 V of reverse bias, under 1 % of cpad. That load moves the
tt rate by one step of the search.
The driver's figures take ``rsh_nwell`` at 1000 Ohm per square (tt) and
1500 Ohm per square (ss). The kit cell's toggle rates are taken without its
``dantenna`` diodes (the clamp gate's and the pad's N+ diodes, under 1 % of
cpad), because with them ngspice stops with "Timestep too small" at the
diodes' internal node. With 12 um PMOS fingers the driver sourced 5.00 mA at
2.9 V, below the kit's 5.52 mA, so the fingers were widened to 14 um. The
probe is a schematic check of the sizing. The driver's benches measure the
own netlist with its wiring capacitance against the locked rows (section
Benches).

NWell LVS and own netlist
-------------------------

The kit's LVS runset cannot see a bridge. Its derivations make every N+
diffusion in NWell a tap, and its connections join the NWell to each tap,
so on the drawn driver it joins every DRN_i to PAD through the bridge
wells. The project's runset ``lvs/kuio_ballast.lvs`` is the kit's top
deck with one step inserted after the kit's last derivation and before its
first connection (``lvs/kuio_nwbal_step.lvs``). The step takes each NWell
that carries a ``kuio_nwbal`` text and holds two or more N+ diffusions, cuts
one body for each tap and island that face each other inside it, removes the
well from the kit's ``nwell_drw`` and extracts each body as a ``kuio_nwbal``
resistor with its substrate terminal. ``w`` is the length over which tap and
island face each other and ``l`` the STI gap between them. The comparison
matches ``w`` and ``l`` within 1 nm and leaves the resistance out, because
the well's sheet resistance is the corner's ``rsh_nwell``. The kit's I/O
fillers and corner draw two N+ strips in a guard well too, and without the
text the step would take them for bridges.

The deck is generated from the kit's deck and reads the kit's rule-deck
files from ``$PDK_ROOT``. Do not edit it. After a kit update, regenerate and
commit it:

.. code-block:: sh

   python -m kuballast.nwell_lvs generate

``make nwell_lvs`` (part of ``make`` and so of ``make check``) compares the
driver with ``cells/kuio_drv_npbal.cdl`` and fails on a mismatch, naming
the unpaired nets and devices. It refuses a deck that differs from what the
kit's deck gives now. On a match it writes the own netlist
``build/own/kuio_drv_npbal.spice``, the path that the driver's ``extracted``
entry names. The own netlist holds the matched layout devices with the
schematic's port order, net names and device names, and one ``kuio_nwbal``
instance with its drawn ``w`` and ``l`` for each bridge. The own extraction
then adds the wiring capacitance and the island diodes to it (section Wiring
capacitance). A deck that uses it loads ``models/kuio_nwbal.lib``.

.. code-block:: sh

   python -m kuballast.nwell_lvs run kuio_drv_npbal --own

.. list-table:: NWell LVS of the drawn driver (fresh-clone CI run of the ballast change)
   :header-rows: 1

   * - Extracted
     - Count
     - Size
   * - ``kuio_nwbal``, DRN_i to PAD, bulk IOVSS
     - 8, one for each DRN_i
     - ``w`` 6 um, ``l`` 1 um
   * - sg13_hv_nmos
     - 14
     - the eight fingers and six gate-driver devices
   * - sg13_hv_pmos
     - 14
     - the eight fingers and six gate-driver devices

The comparison takes about 3 s.

Wiring capacitance
------------------

``make own_extract`` (part of ``make``) adds the driver's wiring capacitance
and its P+ island diodes to the own netlist. Every extractor joins each
DRN_i to PAD through its bridge well, so Magic extracts a copy of the layout
in which every bridge well is cut out. The copy finds the wells as the LVS
step does. It keeps the N+ tap and island of each well, because the kit's
Magic tech file gives a diffusion no junction capacitance, and the
diffusion still shields the metal above it as it does in the silicon.
Before Magic reads the copy, every net gets a label with its schematic name
on its Metal1, at a point taken from the net's shapes in the NWell LVS
report. Magic runs in batch with the kit's tech file and
``extract/kuio_capacitance.tcl``. It extracts the capacitance to the
substrate and between nets, with no threshold and no resistance, and the
substrate node is IOVSS. Magic is used rather than klayout-pex because it is
the extractor behind signoff's own extraction of every other cell, so the
driver's capacitance is counted as the row cells' is. klayout-pex would
need an environment of its own (Python 3.12 and klayout 0.30.12, beside
lclayout's klayout 0.29.12), and its 2.5D engine gave 15 to 22 % less
capacitance than signoff's extraction on the row cells (Notes on the kit
and the tools, section klayout-pex).

.. code-block:: sh

   python -m kuballast.own_extract kuio_drv_npbal

The own netlist then holds the devices and bridges of the NWell LVS, one
capacitor for each pair of nets and one ``dpantenna`` diode from PAD to
IOVDD for each P+ island. Magic counts no junction of the islands, so the
diodes are not counted twice. The bridge wells' junction to the substrate
is in the ``kuio_nwbal`` model. A deck that uses the netlist loads
``models/kuio_nwbal.lib`` and the kit's ``cornerDIO.lib`` and sets
``rsh_nwell``. The copies and Magic's files are kept in
``build/extract/kuio_drv_npbal/``.

The command fails when the NWell LVS report or Magic's output is missing or
unreadable, when Magic's netlist holds a net without a schematic name, when
a labelled net is missing from it, and when Magic extracts a junction
diode. A missing label means that the copy still joins that drain to PAD or
to another drain, and the message names the net that it shares a node
with. The command also extracts the uncut layout in the same way, and fails
unless the cut copy's total wiring capacitance is 0.99 to 1.08 times the
uncut layout's. The cut copy counts more, because the uncut layout holds
each drain's coupling to PAD and to its neighbour inside one node.

.. list-table:: Wiring capacitance of the drawn driver (make own_extract in the fresh-clone CI run of the timing views)
   :header-rows: 1

   * - Figure
     - Value
   * - Cut copy, all nets
     - 509.90 fF in 92 capacitors
   * - Uncut layout, all nets
     - 484.02 fF, so a ratio of 1.054
   * - Cut copy with each DRN_i counted as PAD
     - 487.74 fF, a ratio of 1.008
   * - PAD
     - 149.67 fF
   * - Each DRN_i
     - 18.67 fF (DRN1 to DRN6) to 18.89 fF (DRN0)
   * - Island diodes
     - 4, each 14 by 1.26 um

Each Magic run takes about 3 s. Magic's tech file models no junction of a
well, so the metal over a cut well sees the substrate rather than the well,
which lies between DRN_i and PAD. This adds about 4 fF to the drains and
PAD.

Timing views
------------

``make`` characterises the driver on its own netlist at every corner of the
specification, together with the row cells (``python -m
kuballast.characterize``, Characterisation and views in the plan). The
netlist's path comes from the driver's ``extracted`` entry, as it does for
every tool that reads it. IOVDD sits at the corner's ``vddio``, PGATE and
NGATE are driven at IOVDD level by straight ramps between the 20 and 80 %
thresholds, and PAD carries 2, 10 or 20 pF. The grid is 3 input slews (0.1,
0.4 and 1.6 ns) by these 3 loads. Each input slew gets two decks, one of the
paired data edges and one of the moves into and out of Z, with one driver
instance for each load. Leakage and PAD's capacitance take one deck each.
The driver's decks use a ``reltol`` of 1e-3, ten times the row cells', which
moved its delays by under 0.05 %.

The driver's Liberty cell states the decode of the driver (Driver decode in
the plan):

.. list-table::
   :header-rows: 1

   * - Liberty entry
     - Value
     - Measured as
   * - PAD ``function``
     - ``!(PGATE&NGATE)``
     -
   * - PAD ``three_state``
     - ``PGATE&!NGATE``
     -
   * - combinational, from PGATE and from NGATE, negative_unate
     - ``cell_rise``, ``cell_fall`` and transitions
     - the data edge, with PGATE and NGATE driven by one ramp from 0,0 to
       1,1 and back, so the interlock's wait is in the delay
   * - three_state_enable from PGATE (negative_unate) and from NGATE
       (positive_unate)
     - ``cell_rise`` (Z to 1) and ``cell_fall`` (Z to 0) with transitions
     - one pin's move out of Z, with PAD starting at the other rail, where
       it floated since the move into Z
   * - three_state_disable from PGATE (positive_unate) and from NGATE
       (negative_unate)
     - ``cell_fall`` (1 to Z) and ``cell_rise`` (0 to Z) with transitions
     - from the input's 50 % point until the current that the driver
       drives into 10 kOhm to vddio/2 falls to half its driven value; the
       transition is the time in which that current falls from 80 to 20 %
   * - PGATE, NGATE capacitance
     - charge over the vddio swing
     - each pin's own moves into and out of Z
   * - PAD capacitance
     - charge over the vddio swing
     - a source ramps PAD from 0 to vddio and back with the driver in Z
   * - leakage_power
     - one value for each legal state
     - power from IOVDD and the inputs, PAD open
   * - internal_power from PGATE and from NGATE
     - half of the data edge's energy each
     - energy from IOVDD over the edge's window, less leakage and, on a
       rising PAD, the load's C V²

A floating PAD never moves on a capacitor alone, so the disable delay is
taken from the driver's current. Half its value, not a tenth, ends the
delay, because at 2 pF the block's own PAD capacitance takes a tenth of the
pull's current once the driver lets go. The cell is marked ``dont_use``, so
that synthesis never maps logic onto a pad driver. Its supplies are the
``pg_pin``\ s IOVDD and IOVSS, and the library maps IOVDD to the corner's
vddio.

``make verilog`` writes ``verilog/kuio_drv_npbal.v`` from the typical
Liberty file. PAD leaves a ``bufif0`` that the three_state condition turns
off. Each path from PGATE and from NGATE has the six delays (01, 10, 0z, z1,
1z, z0) at 0.4 ns and 10 pF. A move that a pin never causes alone (0 to Z
from PGATE, say) takes the other pin's arc. The LEF view gives PAD as
``OUTPUT TRISTATE``, because the block only drives PAD or leaves it in Z,
while the CDL marks it bidirectional, as the slot's net is.

.. list-table:: Driver timing at 0.4 ns input slew and 10 pF (fresh-clone CI run of the timing views)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - data edge, PAD rising, ns
     - 2.277
     - 3.411
     - 1.652
   * - data edge, PAD falling, ns
     - 1.943
     - 2.814
     - 1.484
   * - PAD rise, 20 to 80 %, ns
     - 1.326
     - 2.055
     - 0.912
   * - PAD fall, 80 to 20 %, ns
     - 1.025
     - 1.514
     - 0.776
   * - Z to 1 from PGATE, ns
     - 1.626
     - 2.427
     - 1.180
   * - Z to 0 from NGATE, ns
     - 1.295
     - 1.878
     - 0.983
   * - 1 to Z from PGATE, ns
     - 0.900
     - 1.225
     - 0.719
   * - 0 to Z from NGATE, ns
     - 0.844
     - 1.173
     - 0.667
   * - PGATE capacitance, fF
     - 33.1
     - 32.6
     - 33.7
   * - NGATE capacitance, fF
     - 30.3
     - 29.9
     - 30.9
   * - PAD capacitance with the driver off, fF
     - 535.4
     - 545.5
     - 519.5
   * - leakage in Z, pW
     - 24.9
     - 4839
     - 89.6

The data edge is slower than a move out of Z by the interlock's wait: 0.65
ns on the rising PAD at tt. The kit's typical Liberty gives sg13g2_IOPadOut16mA
a rising delay of 2.58 ns at 10 pF (Notes on the kit and the tools, section The kit's
I/O cells), but that delay starts at the kit cell's core-level input and
includes its level shifter, so the two figures do not measure the same path.

Stand-ins for logic and arcs
----------------------------

signoff simulates no netlist of the driver (section What signoff judges), so
``make standins`` (part of ``make check``) runs the project's own two
checks on the own netlist at tt, ss and ff. Each fails CI on a miss. Their
decks are written by ``kuballast.standins``, not by the characteriser.

.. code-block:: sh

   python -m kuballast.standins logic kuio_drv_npbal --liberty 'build/lib/kuio_{corner}.lib'
   python -m kuballast.standins arcs kuio_drv_npbal --liberty 'build/lib/kuio_{corner}.lib'

``logic`` walks all three legal states and all six moves between them. In
each state PAD is pulled through 10 kOhm to IOVDD for 40 ns and then to
IOVSS for 40 ns. A driven state must stay within 10 % of its rail under
both pulls, and a state in Z must follow each pull to within 10 % of that
rail, as the Liberty's function and three_state say. ``arcs`` re-simulates
every timing group at the middle of its indices (0.4 ns and 10 pF) and
holds each delay and transition within 5 % or 2 ps of its table. It holds
the capacitance of PGATE, NGATE and PAD (driver off), each leakage state and
each pin's rise plus fall energy at that point within a factor of 1.35 of
the Liberty, the bounds that signoff's arcs check sets. Its tests plant a
wrong table entry, a wrong function and a PGATE capacitance taken over vdd
instead of vddio (2.75 times too high), and each fails.

In the fresh-clone CI run of the timing views every figure passed. The
largest differences were 0.76 % on the Z to 0 delay and 1.1 ps on the
disable transitions.

``make padcap`` (part of ``make check``) compares PAD's capacitance in each
corner's Liberty with a hand sum over the own netlist (``python -m
kuballast.padcap``). The sum takes the wiring capacitors that leave the
group of PAD and the DRN_i nets, the ``dpantenna`` island junctions, the
two ``ddnwpsub`` junctions of each bridge and the drain junctions of the
output devices (the kit's JUNCAP2 parameters), each at zero bias times the
mean of the depletion formula over the vddio swing. It leaves out the
output devices' gate overlap to their held gates, and it fails unless the
Liberty value is 0.8 to 1.4 times the sum, which catches a factor of 2.

.. list-table:: PAD capacitance hand sum, in fF (fresh-clone CI run of the timing views)
   :header-rows: 1

   * - Term
     - tt
     - ss
     - ff
   * - wiring, 39 capacitors
     - 255.0
     - 255.0
     - 255.0
   * - bridge wells, 16 junctions
     - 159.9
     - 162.8
     - 157.3
   * - output drains, 8 NMOS and 8 PMOS
     - 40.4
     - 44.4
     - 36.6
   * - P+ islands, 4
     - 44.6
     - 45.4
     - 43.9
   * - hand sum
     - 499.9
     - 507.6
     - 492.8
   * - Liberty
     - 535.4
     - 545.5
     - 519.5
   * - ratio
     - 1.071
     - 1.075
     - 1.054

The gap is the gate overlap that the sum leaves out. A hand run of one
NMOS and one PMOS finger with their gates held, not part of ``make check``,
gave about 36 fF of it over the sixteen fingers.

Ballast
-------

``make ballast`` (part of ``make check``) measures each output finger's
ballast in the drawn GDS (``python -m kuballast.ballast``). It is the
resistance from the finger's drain diffusion to the PAD pin with that finger
alone conducting, as when one finger triggers first under stress. The model
is named beside every figure. It is the sum of:

- the bridge, ``rsh_nwell * l / w``;
- the drain's, the tap's and the island's contacts, and the island's Via1
  array, each in parallel;
- the Metal1 strap from drain to tap, and the PAD Metal2 line from the
  island's Via1 array straight to the PAD pin, counted in squares.

Contacts, vias and metal take the kit's typical values (the kit's typical
interconnect technology file, CONDUCTOR and VIA entries: 17 Ohm a contact,
9 Ohm a Via1, 0.110 Ohm per square of Metal1 and 0.088 of Metal2) at every
corner. Only ``rsh_nwell`` changes with the corner, so the spread is
largest at ff. The check counts the output NMOS devices of the layout
independently of the markers and fails unless it measured one bridge for
each, so a bridge well that lost its text fails instead of dropping out.
It fails when the spread (greatest - least) / least passes the
specification's row ``ballast_spread_npbal`` at any corner.

.. list-table:: Ballast of each finger (make ballast, fresh-clone CI run of the ballast change)
   :header-rows: 1

   * - Corner
     - ``rsh_nwell``
     - Each of the 8 fingers
     - Spread
   * - tt
     - 1000 Ohm per square
     - 169.94 Ohm
     - 0.0 %
   * - ss
     - 1500 Ohm per square
     - 253.28 Ohm
     - 0.0 %
   * - ff
     - 700 Ohm per square
     - 119.94 Ohm
     - 0.0 %

Each finger's 3.28 Ohm beside its bridge is 1 Ohm of drain contacts (17),
1 Ohm of tap contacts (17), 0.33 Ohm of island contacts (51), 0.21 Ohm of
Via1 (42), 0.03 Ohm of Metal1 strap (0.23 squares) and 0.70 Ohm of Metal2
(8 squares from the island to the pad bar). The four wells are drawn alike
and mirrored fingers face each island from either side, so every finger's
path has the same parts. The library's assumed ``rsh_nwell`` sets 97 to 98 %
of each figure.

``l / w`` counts 0.1667 squares for the drawn bridge. A two-dimensional
Laplace solve of the STI gap, with the well running 0.62 um past both ends
of tap and island as drawn, gives 0.1557 squares (the test
``test_laplace_solve_of_the_drawn_bridge``), so the model reads the bridge
about 7 % high. The well's depth is not modelled either.

Benches
-------

The benches measure the driver the way the specification states its rows,
on the own netlist with its wiring capacitance, at every corner of the
specification, and with PAD loaded by ``cpad``. They are entries of
``signoff/kuio.toml`` that name the driver, written once in signoff's form,
so that signoff can run the same benches on kuio_drv_plain and
kuio_drv_rpbal. signoff cannot simulate this driver's bridges, so the
project's spec runner runs them here.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Bench
     - Kind
     - What it measures
   * - ``toggle_npbal``
     - deck
     - PGATE and NGATE move together between 0 V and vddio with the 0.2 ns
       edges of ``kuballast.spec``. At the row's 50 MHz the deck measures
       PAD's swing, its 10 to 90 % rise and fall times and the delays from
       the gate edges to PAD at half of vddio. A geometric bisection of 10
       steps between 10 and 2000 MHz then finds the highest rate at which
       PAD swings by 90 % of vddio, its lowest peak less its highest trough
       over periods 3 to 6 of a 7-period run (row ``toggle_npbal``). A
       search that never passes, or never fails, prints an error.
   * - ``zstate_npbal``
     - deck
     - Four instances start driven and move into Z at 10 ns, PGATE up from
       PAD driven high or NGATE down from PAD driven low. With PAD open it
       gives the IOVDD current (row ``zstate_npbal``). With PAD held at
       0 V after driving it high, and at vddio after driving it low, it
       gives the current into PAD. Each current is the mean from 150 to
       200 ns.
   * - ``drive_npbal``
     - command
     - ``python -m kuballast.benches drive kuio_drv_npbal`` writes one DC
       deck with the driver and the kit's sg13g2_IOPadOut16mA and
       sg13g2_IOPadOut30mA from the kit's I/O SPICE netlist. It gives the
       current into PAD held at the opposite rail and 0.4 V from the driven
       rail, for each cell, and the driver's ratio to each kit cell. It
       then runs the toggle deck on each kit cell.
   * - ``ballast``
     - command
     - the ballast check at the corner (section Ballast), with the least
       and the greatest finger

``python -m kuballast.benches write`` writes the two decks from the
specification's rows and ``kuballast.spec``, and ``make spec`` fails when a
committed deck differs from what it writes. The drive bench is a command,
because signoff supplies kit cells from the standard-cell library alone and
would drop the kit's I/O cells from a plain deck. The kit cells' toggle
decks leave out every ``dantenna`` diode of the kit's I/O netlist (the
clamp gate's and the pad's N+ diodes, under 1 % of cpad), because with them
ngspice stops at the diodes' internal node. The bench prints this in its
output, and its DC currents keep the diodes. The kit cells take c2p at core
level, so their delays include their own level shifter and predriver, while
the driver's start at its IOVDD-level gate inputs.

The open PAD of the Z-state bench is kicked past a rail by the gate edge
(to 3.47 V at tt with vddio at 3.3 V) and then discharges into IOVDD for far
longer than the run, which makes the IOVDD current negative at ss. The
row's figure is therefore the larger magnitude of the two IOVDD currents,
which can only be stricter than the drawn current.

Spec runner
~~~~~~~~~~~

``make spec`` (part of ``make check``) runs every bench that names the
driver at every corner, one run folder and one ngspice thread a run, as
many runs at once as the machine has cores:

.. code-block:: sh

   python -m kuballast.benches write --check
   python -m kuballast.specrun kuio_drv_npbal --committed doc/cells/kuio_drv_npbal_figures.csv

The runner gives each run what signoff would give it: the kit's model
libraries at the corner's process, resistor and capacitor corners, its
temperature, ``vdd`` and the corner's parameters, and the netlist that the
driver's ``extracted`` entry names. It adds ``models/kuio_nwbal.lib``,
which the own netlist needs and signoff never loads. A deck loses its
title, comments and ``.end``, and its own ``.include`` files are read in.
The corner's parameters follow the deck's body once more, as in signoff, so
that they win over a deck's own defaults. A
command bench gets ``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``, ``SIGNOFF_DIR``
and the ``SIGNOFF_CORNER`` variables with the runner's own files and
values, so one bench serves both runners unchanged.

The runner reads every ``name = number`` line of a run. It fails on a figure
outside a row of the specification, on a figure of a row or of the bench's
list that is missing or holds no number, on a measure that failed, on any
ngspice error and on a command that exits with an error. A figure below
zero meets a row's lone maximum only by its sign, so it fails too, as in
signoff. The runner prints a table of every figure and writes
``build/spec/values.csv``. With ``--committed`` it also fails when a figure
differs by more than 1 % (or 0.001 in its unit near zero) from the
committed copy that the datasheet reads. ``make views`` refreshes that
copy.

Second checks
~~~~~~~~~~~~~

signoff re-simulates none of these figures, so each kind is compared once
with a hand calculation or a second simulation in the unit tests
(``python -m kuballast.benchcheck`` runs them alone):

- the toggle deck runs on a driver of two ideal switches, with R_up and
  R_down unequal and in both orders, into cpad. A square wave of rate f
  settles between V_hi = V (1 - e^-a) / (1 - e^-(a+b)) and
  V_lo = V_hi e^-b, with a = 1 / (2 f R_up C) and b = 1 / (2 f R_down C).
  With equal switches the swing is V tanh(1 / (4 f R C)), so 90 % holds up
  to f = 1 / (4 R C artanh 0.9). The highest rate, the swing and both
  levels at that rate, the 10 to 90 % times R C ln 9 and the delays
  R C ln 2 of each edge are compared with the deck's figures. The same figures compared with the switches swapped, or
  with the capacitance doubled, must miss.
- the drive bench's sink current at tt, with PAD at vddio, is compared with
  a DC sweep of PAD to vddio and with a transient point 190 ns after PAD
  reaches vddio.
- a search whose highest rate lies past 2000 MHz (1 Ohm switches) and one
  that never reaches 90 % (100 kOhm) each fail with the deck's error.

Planted faults
--------------

Three faults are planted in a copy of the project by signoff's faults check.
Each patch changes the generator. Each entry's build redraws the GDS and
remakes the NWell LVS report and the own extraction, so that no netlist of
the clean layout is left in the copy. A layout that the NWell LVS refuses
is left without an own netlist.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - One finger's bridge is 0.3 um short
     - ``tests/faults/short_bridge.patch``
     - the ballast check, with a spread near 42 % at each corner
   * - The first P+ island is wired to its PMOS drain, which joins PAD to DRN0
     - ``tests/faults/pmos_island_to_drain.patch``
     - the NWell LVS, which extracts bridge 0 from PAD to PAD
   * - PGATE and NGATE are swapped at the driver, in the generator's pins
       and in the CDL alike
     - ``tests/faults/swap_gates.patch``
     - the logic stand-in, which finds PAD driven where Z is due

The swapped driver still matches its patched CDL in the NWell LVS, and its
data states still drive PAD, because 0,0 and 1,1 read the same either way.
The Z input PGATE=1 NGATE=0 reaches the gate drivers as their illegal state,
whose interlock then holds PAD at the rail that it last drove, with one
output device on and never both. No crowbar current flows, so the Z-state
IOVDD current with PAD open stays small (0.6 nA at tt, 2.6 nA at ss and
0.5 nA at ff in a separate transient, not part of CI, run while the fault
was written), and the row ``zstate_npbal`` cannot catch the fault. PAD held
at the opposite rail draws the driver's full current instead (22.2 mA at
tt), which the Z-state bench's PAD currents would show, but no row bounds
them. The logic
stand-in pulls PAD to each rail through 10 kOhm in every state and reads it
as driven high (3.300 V pulled up, 3.278 V pulled down at tt) or low where
Z is due, at every corner, so the fault's command is the logic stand-in.

What signoff judges
-------------------

signoff's drc, lef, original and rebuilt pass on kuio_drv_npbal, and its drc
passes on the join. Its liberty check passes on the driver's Liberty but
for one item at each corner (below). signoff holds no NWell bridge in a
netlist that it compares or simulates. Its lvs refuses the driver's
schematic ("the schematic holds ideal elements, which can't be drawn"), and
its pex, logic and arcs cannot read the own netlist ("XRB0 has 3 nodes, and
kuio_nwbal is not defined"). The ``ballast`` bench, which names the driver,
stops at the same words. The driver's ``[[cell]]`` entry names the own
netlist by ``extracted``, so that no check ever simulates Magic's netlist,
in which each drain is joined to PAD through its well and no ballast is
left. These items are ``tool:`` rows on the pending list, and the NWell LVS,
the own extraction's comparison with Magic, the ballast check, the two
stand-ins and the spec runner in ``make check`` stand in for them.
signoff's faults check catches all three planted faults.

signoff also refuses the ``toggle_npbal`` and ``zstate_npbal`` decks before
any run, with "the deck of bench toggle_npbal never uses {vdd}, which this
row or its corners set (where the circuit has no such supply, say so in the
row's reason)". The driver has no core supply, and the locked rows give no
reason. With a {vdd} source added to a scratch copy of the deck, ``signoff
sim`` stopped at "XRB0 has 3 nodes, and kuio_nwbal is not defined", as
everywhere else on this driver. Both rows are ``tool:`` rows, and the spec
runner judges them.

The entry also gives signoff the ``bias`` (IOVDD at vddio), the ``levels``
(PGATE and NGATE driven at vddio, PAD's swing within 10 % of each rail) and
the ``vectors`` (both paired data edges and every move into and out of Z)
that it would need to simulate this driver, so the same entry serves
kuio_drv_plain and kuio_drv_rpbal, which signoff does simulate.

signoff's liberty check judges the senses of the arcs from the moves of the
function alone, where PGATE and NGATE never move together, and not from the
cell's vectors. It then fails the combinational arcs with "PGATE-PAD is
combinational negative_unate, and by the function PAD rises as PGATE
falls", though that agrees with the arc. This item is a ``tool:`` row too,
and the arcs stand-in measures each paired edge in the sense that the arc
states (Design review, section signoff's vector mode). Each open item has
its row on the pending list.
