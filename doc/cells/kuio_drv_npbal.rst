kuio_drv_npbal
==============

kuio_drv_npbal is a pad-pitch block of kuballast (pad driver, NWell ballast
on both output devices). It sits at the pad edge of a GPIO slot and drives
PAD from the I/O supply IOVDD and its ground IOVSS. Its gate inputs PGATE
and NGATE swing between 0 V and vddio, because the slot's level shifters
drive them from the core. Eight sg13_hv_nmos and eight sg13_hv_pmos fingers
pair up on eight drain nets, and each drain net reaches PAD only through its
own NWell ballast bridge.

Driver block kuio_drv_npbal describes the design, its layout and its checks.
This page gives the figures that you need to use the driver, beside those of
the kit's sg13g2_IOPadOut16mA, which it replaces, and sg13g2_IOPadOut30mA.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Name
     - Direction
     - Description
   * - PAD
     - inout
     - Pad, driven to IOVDD or IOVSS, or left in Z
   * - PGATE
     - input
     - Gate of the output PMOS at vddio level, from kuio_ls_up_hi. Low turns the PMOS on
   * - NGATE
     - input
     - Gate of the output NMOS at vddio level, from kuio_ls_up. High turns the NMOS on
   * - IOVDD
     - power
     - I/O supply, 3.3 V at tt, 3 V at ss and 3.6 V at ff
   * - IOVSS
     - ground
     - I/O ground

The CDL marks PAD bidirectional, as the slot's net is. The Liberty view
gives it as a three-state output, because the driver only drives PAD or
leaves it in Z.

Function
--------

PAD follows ``PAD = !(PGATE&NGATE)`` and floats in Z while ``PGATE&!NGATE``,
in Liberty notation. In a GPIO slot the predrivers kuio_pre_nand2 and
kuio_pre_nor2 make the gate signals from the data input A and the output
enable OE, as ``PGATE = !(A&OE)`` and ``NGATE = !(A|!OE)``, and the level
shifters take them to vddio. The table gives every state of A and OE.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 14 14 14 14

   * - OE
     - A
     - PGATE
     - NGATE
     - PMOS
     - NMOS
     - PAD
   * - 0
     - 0
     - 1
     - 0
     - off
     - off
     - Z
   * - 0
     - 1
     - 1
     - 0
     - off
     - off
     - Z
   * - 1
     - 0
     - 1
     - 1
     - off
     - on
     - 0
   * - 1
     - 1
     - 0
     - 0
     - on
     - off
     - 1

PGATE low with NGATE high is illegal (the legal states are
``PGATE|!NGATE``), and the decode never makes it. Two gate drivers on IOVDD
interlock the output devices. The PMOS turns on only once the NMOS gate is
low, and the NMOS only once the PMOS gate is high, so the driver breaks
before it makes on every data edge. In the illegal state the gate drivers
form a latch that keeps one output device on and never both.

The pad is not fail-safe. The P+ islands on PAD form a diode to IOVDD, so
PAD above IOVDD forward-biases them, also while IOVDD is off. You must not
drive PAD above IOVDD.

Outline
-------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell
     - Width (µm)
     - Height (µm)
     - Area (µm²)
   * - kuio_drv_npbal
     - 80
     - 114
     - 9120
   * - sg13g2_IOPadOut16mA
     - 80
     - 180
     - 14400

Both outlines are the SIZE of the LEF views, and the driver's area agrees
with its Liberty cell. kuio_drv_npbal is as wide as sg13g2_IOPadOut16mA, one
pad pitch. sg13g2_IOPadOut16mA also holds its own level shifter and
predriver. In a GPIO slot the level shifters and the input block sit above
kuio_drv_npbal, so the two heights do not compare block for block.

Corners and rating
------------------

Every measured figure on this page is taken at the three corners of the
specification. IOVDD sits at vddio. The core supply vdd reaches only the kit
cells, whose data input c2p is at core level. Every bench loads PAD with
cpad. rsh_nwell is the sheet resistance of the NWell bridges. The kit
publishes none, so the library assumes the values in the table, and every
figure of the driver depends on that assumption.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 16 12 24

   * - Corner
     - Process
     - vdd (V)
     - vddio (V)
     - Temperature (°C)
     - cpad (pF)
     - rsh_nwell (Ohm per square)
   * - tt
     - tt
     - 1.2
     - 3.3
     - 25
     - 10
     - 1000
   * - ss
     - ss
     - 1.08
     - 3
     - 125
     - 10
     - 1500
   * - ff
     - ff
     - 1.32
     - 3.6
     - -40
     - 10
     - 700

Every conductor of the output path is sized for a DC current of 16 mA, the
drive_current of sg13g2_IOPadOut16mA in the kit's typical I/O Liberty file
(Driver block kuio_drv_npbal, section Rated current). This is a
current-density rating. The drive currents are in the tables below. The same
file rates sg13g2_IOPadOut30mA for 30 mA.

Drive and toggling beside the kit cells
---------------------------------------

The tables set kuio_drv_npbal beside sg13g2_IOPadOut16mA and
sg13g2_IOPadOut30mA at each corner. Each ratio is the driver's figure over
the kit cell's.

The drive currents are DC operating points. The sink current flows into PAD
while the cell drives 0, and the source current flows out of PAD while it
drives 1. PAD is held at the opposite rail, or 0.4 V from the driven rail.

The toggle figures come from one deck. PGATE and NGATE are driven together
by vddio-level pulses with 0.2 ns edges, and PAD carries cpad. At 50 MHz,
the rate of the row toggle_npbal, the deck takes PAD's high level (its
lowest peak) and low level (its highest trough) over periods 3 to 6 of a
7-period run, in % of vddio. The swing is the high level less the low level.
The rise and fall times run between 10 and 90 % of vddio. The delays run
from the gate edge at half its swing to PAD at 50 % of vddio. A bisection of
10 steps between 10 and 2000 MHz then finds the highest rate at which PAD
swings by at least 90 % of vddio, to within 0.52 %. PAD's swing and levels
at that rate close the toggle table.

The kit cells run the same deck with their core-level data input c2p in
place of the gates, so their delays include their own level shifter and
predriver. The driver's delays start at its vddio-level gate inputs, so the
two do not measure the same path. The kit cells' toggle decks leave out
every dantenna diode of the kit's I/O netlist (the clamp gate's and the
pad's N+ ones, under 1 % of cpad), because with them ngspice stops at the
diodes' internal node on too short a time step. Their DC currents keep the
diodes.

Figures at tt, IOVDD 3.3 V and 25 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Bench drive_npbal at tt (python -m kuballast.specrun kuio_drv_npbal)
   :header-rows: 1
   :widths: 28 16 18 9 18 9

   * - Current (mA)
     - kuio_drv_npbal
     - sg13g2_IOPadOut16mA
     - Ratio
     - sg13g2_IOPadOut30mA
     - Ratio
   * - Sink current, PAD at 3.3 V
     - 26.03
     - 16.01
     - 1.626
     - 30.02
     - 0.8673
   * - Source current, PAD at 0 V
     - 22.18
     - 15.98
     - 1.388
     - 29.97
     - 0.7401
   * - Sink current, PAD at 0.4 V
     - 7.736
     - 6.699
     - 1.155
     - 12.56
     - 0.6159
   * - Source current, PAD at 2.9 V
     - 5.596
     - 5.524
     - 1.013
     - 10.36
     - 0.5403

.. list-table:: Bench toggle_npbal, and the kit cells' toggle runs of bench drive_npbal, at tt (python -m kuballast.specrun kuio_drv_npbal)
   :header-rows: 1
   :widths: 34 8 18 20 20

   * - Figure
     - Unit
     - kuio_drv_npbal
     - sg13g2_IOPadOut16mA
     - sg13g2_IOPadOut30mA
   * - PAD swing at 50 MHz
     - %
     - 100.0
     - 100.0
     - 100.0
   * - PAD high level at 50 MHz
     - %
     - 100.0
     - 100.0
     - 100.0
   * - PAD low level at 50 MHz
     - %
     - 0
     - 0
     - 0
   * - Rise time, 10 to 90 %
     - ns
     - 2.016
     - 2.370
     - 1.544
   * - Fall time, 90 to 10 %
     - ns
     - 1.553
     - 2.203
     - 1.597
   * - Delay, PAD rising
     - ns
     - 2.182
     - 2.451
     - 2.390
   * - Delay, PAD falling
     - ns
     - 1.869
     - 2.072
     - 2.004
   * - Highest toggle rate, row toggle_npbal
     - MHz
     - 169.5
     - 152.0
     - 208.5
   * - PAD swing at the highest rate
     - %
     - 90.18
     - 90.13
     - 90.23
   * - PAD high level at the highest rate
     - %
     - 91.77
     - 91.66
     - 90.83
   * - PAD low level at the highest rate
     - %
     - 1.592
     - 1.530
     - 0.5959

Figures at ss, IOVDD 3 V and 125 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Bench drive_npbal at ss (python -m kuballast.specrun kuio_drv_npbal)
   :header-rows: 1
   :widths: 28 16 18 9 18 9

   * - Current (mA)
     - kuio_drv_npbal
     - sg13g2_IOPadOut16mA
     - Ratio
     - sg13g2_IOPadOut30mA
     - Ratio
   * - Sink current, PAD at 3 V
     - 16.90
     - 9.466
     - 1.785
     - 17.75
     - 0.9519
   * - Source current, PAD at 0 V
     - 13.10
     - 9.442
     - 1.387
     - 17.70
     - 0.7399
   * - Sink current, PAD at 0.4 V
     - 5.012
     - 4.075
     - 1.230
     - 7.641
     - 0.6560
   * - Source current, PAD at 2.6 V
     - 3.550
     - 3.503
     - 1.013
     - 6.568
     - 0.5405

.. list-table:: Bench toggle_npbal, and the kit cells' toggle runs of bench drive_npbal, at ss (python -m kuballast.specrun kuio_drv_npbal)
   :header-rows: 1
   :widths: 34 8 18 20 20

   * - Figure
     - Unit
     - kuio_drv_npbal
     - sg13g2_IOPadOut16mA
     - sg13g2_IOPadOut30mA
   * - PAD swing at 50 MHz
     - %
     - 100.0
     - 100.0
     - 100.0
   * - PAD high level at 50 MHz
     - %
     - 100.0
     - 100.0
     - 100.0
   * - PAD low level at 50 MHz
     - %
     - 0
     - 0
     - 0
   * - Rise time, 10 to 90 %
     - ns
     - 3.133
     - 3.650
     - 2.337
   * - Fall time, 90 to 10 %
     - ns
     - 2.308
     - 3.459
     - 2.444
   * - Delay, PAD rising
     - ns
     - 3.329
     - 3.967
     - 3.817
   * - Delay, PAD falling
     - ns
     - 2.731
     - 3.693
     - 3.569
   * - Highest toggle rate, row toggle_npbal
     - MHz
     - 109.2
     - 100.5
     - 146.6
   * - PAD swing at the highest rate
     - %
     - 90.17
     - 90.10
     - 90.05
   * - PAD high level at the highest rate
     - %
     - 91.42
     - 93.31
     - 94.25
   * - PAD low level at the highest rate
     - %
     - 1.248
     - 3.211
     - 4.202

Figures at ff, IOVDD 3.6 V and -40 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Bench drive_npbal at ff (python -m kuballast.specrun kuio_drv_npbal)
   :header-rows: 1
   :widths: 28 16 18 9 18 9

   * - Current (mA)
     - kuio_drv_npbal
     - sg13g2_IOPadOut16mA
     - Ratio
     - sg13g2_IOPadOut30mA
     - Ratio
   * - Sink current, PAD at 3.6 V
     - 35.83
     - 24.26
     - 1.477
     - 45.49
     - 0.7876
   * - Source current, PAD at 0 V
     - 35.08
     - 25.08
     - 1.399
     - 47.03
     - 0.7459
   * - Sink current, PAD at 0.4 V
     - 10.87
     - 9.827
     - 1.106
     - 18.43
     - 0.5898
   * - Source current, PAD at 3.2 V
     - 8.196
     - 7.964
     - 1.029
     - 14.93
     - 0.5488

.. list-table:: Bench toggle_npbal, and the kit cells' toggle runs of bench drive_npbal, at ff (python -m kuballast.specrun kuio_drv_npbal)
   :header-rows: 1
   :widths: 34 8 18 20 20

   * - Figure
     - Unit
     - kuio_drv_npbal
     - sg13g2_IOPadOut16mA
     - sg13g2_IOPadOut30mA
   * - PAD swing at 50 MHz
     - %
     - 100.0
     - 100.0
     - 100.0
   * - PAD high level at 50 MHz
     - %
     - 100.0
     - 100.0
     - 100.0
   * - PAD low level at 50 MHz
     - %
     - 0
     - 0
     - 0
   * - Rise time, 10 to 90 %
     - ns
     - 1.386
     - 1.667
     - 1.120
   * - Fall time, 90 to 10 %
     - ns
     - 1.163
     - 1.565
     - 1.157
   * - Delay, PAD rising
     - ns
     - 1.548
     - 1.744
     - 1.738
   * - Delay, PAD falling
     - ns
     - 1.416
     - 1.371
     - 1.330
   * - Highest toggle rate, row toggle_npbal
     - MHz
     - 243.5
     - 208.5
     - 265.9
   * - PAD swing at the highest rate
     - %
     - 90.13
     - 90.08
     - 90.17
   * - PAD high level at the highest rate
     - %
     - 92.55
     - 90.89
     - 90.17
   * - PAD low level at the highest rate
     - %
     - 2.414
     - 0.8079
     - 0

Z state
-------

While ``PGATE&!NGATE`` the driver leaves PAD in Z and draws almost no
current from IOVDD. The bench zstate_npbal starts four instances driven and
moves each into Z at 10 ns with one gate, PGATE up from PAD driven high or
NGATE down from PAD driven low. Two leave PAD open and give the IOVDD
current. The row zstate_npbal takes the larger magnitude of the two and
holds it to at most 10 uA. The other two hold PAD at 0 V after driving it
high, or at vddio after driving it low, and give the current into PAD.

Each current is the mean from 150 to 200 ns, and a drawn supply current and
a current into PAD count positive. The open PAD's level is taken 190 ns
after the move. The gate edge kicks the open PAD past its rail, and PAD then
discharges into IOVDD for far longer than the run, which can make a drawn
current negative.

.. list-table:: Bench zstate_npbal (python -m kuballast.specrun kuio_drv_npbal)
   :header-rows: 1
   :widths: 46 9 15 15 15

   * - Figure
     - Unit
     - tt
     - ss
     - ff
   * - IOVDD current in Z, row zstate_npbal
     - nA
     - 1.315
     - 19.73
     - 0.2265
   * - IOVDD current, into Z from PAD high
     - nA
     - -1.315
     - -19.73
     - -0.1194
   * - IOVDD current, into Z from PAD low
     - nA
     - 0.04834
     - -0.2917
     - 0.2265
   * - Current into PAD held at 0 V, after driving high
     - nA
     - -0.06328
     - -1.872
     - -0.2403
   * - Current into PAD held at vddio, after driving low
     - nA
     - 0.2151
     - 1.598
     - 0.2306
   * - Open PAD level, into Z from PAD high
     - V
     - 3.468
     - 3.125
     - 3.794
   * - Open PAD level, into Z from PAD low
     - V
     - -0.09189
     - -0.07779
     - -0.09755

Ballast
-------

Each finger's ballast is the resistance from its drain to PAD with that
finger alone conducting, as when one finger triggers first under stress. The
bench ballast measures it in the drawn layout as ``rsh_nwell * l / w`` for
each bridge, plus the contacts, vias and metal on the path at the kit's
typical values (Driver block kuio_drv_npbal, section Ballast). The bridge
takes the corner's rsh_nwell, which the library assumes, so the table names
it beside each figure. The spread is ``(greatest - least) / least`` over the
eight fingers, and the row ballast_spread_npbal holds it to at most 5 %.

.. list-table:: Bench ballast (python -m kuballast.specrun kuio_drv_npbal)
   :header-rows: 1
   :widths: 12 28 20 20 20

   * - Corner
     - rsh_nwell (Ohm per square)
     - Least (Ohm)
     - Greatest (Ohm)
     - Spread (%)
   * - tt
     - 1000
     - 169.9
     - 169.9
     - 0
   * - ss
     - 1500
     - 253.3
     - 253.3
     - 0
   * - ff
     - 700
     - 119.9
     - 119.9
     - 0

Timing views
------------

kuballast.characterize characterises the driver on the same own netlist at
every corner, and the Liberty files hold it as the cell kuio_drv_npbal
(Driver block kuio_drv_npbal, section Timing views). The table reads them at
an input slew of 0.4 ns and a load of 10 pF, by bilinear interpolation
between the table entries. A data edge moves PGATE and NGATE together, so
the arcs from PGATE and NGATE carry the same figures. Delay runs from 50 %
of the input swing to 50 % of PAD's, and transition from 20 to 80 %.

A floating PAD would not move, so a disable delay ends when the current that
the driver drives into 10 kOhm to half of vddio falls to 50 % of its driven
value. Internal energy is the sum of both pins' rise_power and fall_power,
the energy of one rising and one falling data edge without the energy that
charges the load. Leakage is the power from IOVDD and the inputs with PAD
open, in each legal state.

.. list-table:: Liberty cell kuio_drv_npbal (python -m kuballast.characterize)
   :header-rows: 1
   :widths: 46 9 15 15 15

   * - Figure
     - Unit
     - tt
     - ss
     - ff
   * - Delay, data edge, PAD rising
     - ns
     - 2.277
     - 3.411
     - 1.652
   * - Delay, data edge, PAD falling
     - ns
     - 1.943
     - 2.814
     - 1.484
   * - Transition, data edge, PAD rising
     - ns
     - 1.326
     - 2.055
     - 0.9116
   * - Transition, data edge, PAD falling
     - ns
     - 1.025
     - 1.514
     - 0.7757
   * - Enable from PGATE, Z to 1
     - ns
     - 1.626
     - 2.427
     - 1.180
   * - Enable from NGATE, Z to 0
     - ns
     - 1.295
     - 1.878
     - 0.9831
   * - Disable from PGATE, 1 to Z
     - ns
     - 0.9002
     - 1.225
     - 0.7190
   * - Disable from NGATE, 0 to Z
     - ns
     - 0.8437
     - 1.173
     - 0.6673
   * - Internal energy, one rising and one falling edge
     - pJ
     - 15.14
     - 12.26
     - 18.55
   * - Input capacitance, PGATE
     - fF
     - 33.10
     - 32.59
     - 33.71
   * - Input capacitance, NGATE
     - fF
     - 30.35
     - 29.90
     - 30.87
   * - PAD capacitance, driver in Z
     - fF
     - 535.4
     - 545.5
     - 519.5
   * - Leakage, PAD driven 1 (!PGATE&!NGATE)
     - pW
     - 32.80
     - 5579
     - 166.3
   * - Leakage, PAD in Z (PGATE&!NGATE)
     - pW
     - 24.95
     - 4839
     - 89.62
   * - Leakage, PAD driven 0 (PGATE&NGATE)
     - pW
     - 88.18
     - 6154
     - 760.7

PAD at the highest toggle rate
------------------------------

The plot shows PAD at each corner at the highest rate that passed the search
of the bench toggle_npbal, over the checked periods 3 to 6. Time is counted
in periods of that rate and PAD in % of vddio. At that rate the lowest peak
lies at least 90 % of vddio above the highest trough. The dashed lines mark
10 and 90 % of vddio, between which the edge times run. The plot is drawn
from the waveforms of the same run of ``python -m kuballast.specrun
kuio_drv_npbal`` as the figures (section How this page is made).

.. image:: kuio_drv_npbal_toggle.svg
   :alt: PAD of kuio_drv_npbal against time at the highest toggle rate at tt, ss and ff

Who judges the figures
----------------------

signoff cannot simulate this driver, because it holds no NWell bridge in a
netlist that it compares or simulates. signoff's lvs, pex, logic and arcs
items of the driver and every specification row of the driver are therefore
open items on the pending list. The table names the project's check that
stands in for each.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Pending item
     - Stand-in
   * - ``kuio:lvs:kuio_drv_npbal``
     - the NWell LVS of kuballast.nwell_lvs (make nwell_lvs)
   * - ``kuio:pex:kuio_drv_npbal``
     - the own extraction of kuballast.own_extract (make own_extract)
   * - ``kuio:logic:kuio_drv_npbal/*``
     - the logic stand-in of kuballast.standins (make standins)
   * - ``kuio:arcs:kuio_drv_npbal/*``
     - the arcs stand-in of kuballast.standins (make standins)
   * - ``kuio:spec:toggle_npbal``
     - the runner's bench toggle_npbal (make spec)
   * - ``kuio:spec:zstate_npbal``
     - the runner's bench zstate_npbal (make spec)
   * - ``kuio:spec:ballast_spread_npbal``
     - the ballast check (make ballast) and the runner's bench ballast (make spec)

signoff simulates none of the figures on this page. Every bench figure was
judged by the project's runner ``python -m kuballast.specrun
kuio_drv_npbal`` (make spec) on the own netlist
``build/own/kuio_drv_npbal.spice`` at every corner, with the bridge model at
the corner's rsh_nwell. The runner holds each row's figure to its limit,
fails on a miss or on a figure that a run did not print, and writes only the
figures that passed. The command that makes this page holds the rows again
and refuses a figures file that lacks a figure. The Liberty figures come
from kuballast.characterize on the same netlist.

How this page is made
---------------------

This page is generated, and you must not edit it, because the next run
overwrites it. Change the inputs instead, and run the command again.

::

   .venv/bin/python -m kuballast.datasheet kuio_drv_npbal

The command reads these files:

- ``lib/kuio_tt.lib``, kuballast's Liberty file at tt
- ``lib/kuio_ss.lib``, kuballast's Liberty file at ss
- ``lib/kuio_ff.lib``, kuballast's Liberty file at ff
- ``cells/cells.toml``, for the description, function, three-state condition, legal states and nearest kit cell
- ``cells/kuio_drv_npbal.cdl``, for the ports, fingers and bridges
- ``lef/kuio_drv_npbal.lef``, for the outline
- ``signoff/kuio.limits.toml``, for the corners and rows
- ``signoff/kuio.toml``, for the own netlist
- ``signoff/pending``, for the open items
- ``doc/cells/kuio_drv_npbal_figures.csv``, for the bench figures, a copy of ``build/spec/values.csv`` from ``python -m kuballast.specrun kuio_drv_npbal``
- ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef``, the kit's I/O LEF, for the kit cell's outline
- ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib``, the kit's typical I/O Liberty file, for the rated currents

The waveforms are build output and are not committed, so the command draws
the plot only when you give them. After ``python -m kuballast.specrun
kuio_drv_npbal`` has run, this command writes the page and
kuio_drv_npbal_toggle.svg:

::

   .venv/bin/python -m kuballast.datasheet kuio_drv_npbal --waves 'build/spec/toggle_npbal/{corner}/toggle_best.txt'

It reads ``build/spec/toggle_npbal/{corner}/toggle_best.txt`` at each corner
besides the files above. Each holds PAD at the highest passing rate as
ngspice's wrdata writes it, and it must come from the same run as the
figures file. The text of the page does not depend on the waveforms.
