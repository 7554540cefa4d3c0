Core block kuio_bank_core
=========================

kuio_bank_core is the core logic of the four-bit GPIO bank. It holds, for
each bit, an output register and an enable register, the predrivers that
turn them into the gate drives of the pad driver, and a two-flop
synchroniser for the received input. ORFS places and routes it from the kit's
sg13g2_stdcell cells and the library's row cells kuio_pre_nand2 and
kuio_pre_nor2, and the routed block is the ``[routed]`` block that signoff
checks with the library.

Function
--------

Both registers of a bit load from ``wdata`` at the rising edge of ``clk``,
the output register while ``out_we`` is high and the enable register while
``oe_we`` is high. Otherwise they hold. The RTL places the predrivers by
instance name, so that synthesis keeps them. kuio_pre_nand2 makes
PGATE = !(A & OE), a kit sg13g2_inv_1 makes !OE, and kuio_pre_nor2 makes
NGATE = !(A | !OE). A is the output register and OE the enable register.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 14 48

   * - OE
     - A
     - ``pgate``
     - ``ngate``
     - Pad driver
   * - 0
     - 0
     - 1
     - 0
     - Both devices off (Z)
   * - 0
     - 1
     - 1
     - 0
     - Both devices off (Z)
   * - 1
     - 0
     - 1
     - 1
     - NMOS on, pad driven low
   * - 1
     - 1
     - 0
     - 0
     - PMOS on, pad driven high

``rst_n`` clears every register asynchronously. The enable registers reset
to 0, so every pad stays in the Z state until the core has set its enable.

The received input ``rx`` passes through two flops to ``din``. A change of
``rx`` appears on ``din`` after exactly two rising clock edges. In the bank,
kuio_rxbuf_x4 will buffer ``rx`` before the first flop. That cell is not
drawn yet, so the RTL passes ``rx`` on a plain wire.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - Register clock, constrained to 10 ns
   * - ``rst_n``
     - input
     - Asynchronous reset, active low
   * - ``wdata[3:0]``
     - input
     - Write data of both register sets, one bit a GPIO bit
   * - ``out_we``
     - input
     - Loads ``wdata`` into the output registers
   * - ``oe_we``
     - input
     - Loads ``wdata`` into the enable registers
   * - ``rx[3:0]``
     - input
     - Received pad levels, asynchronous to ``clk``
   * - ``pgate[3:0]``
     - output
     - PMOS gate drive, driven by kuio_pre_nand2 with no buffer
   * - ``ngate[3:0]``
     - output
     - NMOS gate drive, driven by kuio_pre_nor2 with no buffer
   * - ``din[3:0]``
     - output
     - ``rx`` after the synchroniser

Building
--------

``make bank_core`` runs ``flow/bank_core/run.sh build/bank_core``. The
script empties the work folder and runs ORFS on the ihp-sg13g2 platform
with the configuration and constraints in ``flow/bank_core/``. It adds the
committed LEF and Liberty views of the row cells and the GDS just built in
``build/gds/``. It prints each stage as it starts, keeps the whole log in
``build/bank_core/flow.log``, and ends with the block's size and cell count.

The configuration makes the run repeatable and the layout clean:

- The router's seed is fixed (``OR_SEED = 1``). Runs on 4 and on 2 cores gave
  the same routed ODB and DEF byte for byte, and the same GDS geometry.
- Only the plain fill cells sg13g2_fill_1 and sg13g2_fill_2 fill the rows,
  because the kit's decap cells break the kit's rule M1.b.
- The row cells are marked dont-use, so synthesis and the resizer neither
  add nor swap them. Only the eight instances of the RTL remain.
- Only the inputs get port buffers, so that the predrivers drive ``pgate``
  and ``ngate`` themselves.
- The die is 150 x 150 um, because the platform's power ring needs a core
  of about 100 um.

Timing
------

``make sta``, which ``make check`` runs right after the flow, times the
routed block with OpenSTA at every corner of the specification: tt, ss and
ff. ``python -m kuballast.sta`` reads the routed netlist ``6_final.v``, the
flow's parasitics ``6_final.spef`` and its constraints ``6_final.sdc``
(the 10 ns clock of ``flow/bank_core/constraint.sdc`` with the clock tree
propagated), with the kit's standard-cell Liberty file of the corner
(``sg13g2_stdcell_typ_1p20V_25C``, ``slow_1p08V_125C`` and
``fast_1p32V_m40C``) and the library's own ``lib/kuio_tt.lib``,
``kuio_ss.lib`` and ``kuio_ff.lib``. It prints the worst hold and the worst
setup slack of each corner with its endpoint, writes the five worst paths of
each path group to ``build/sta/bank_core/CORNER/paths.rpt``, and fails on a
negative slack. Recovery and removal checks of the asynchronous reset count
as setup and hold.

The run also fails when it cannot time the block as built:

- A Liberty file or the SPEF is missing, or a Liberty file was made at
  another supply or temperature than the corner.
- A cell of the netlist is in no Liberty file, which OpenSTA would time as a
  black box with a warning.
- A net of the netlist has no parasitics in the SPEF.
- A register has no clock or more than one, or the constraints hold a loop
  or a generated clock.
- OpenSTA stops, prints a warning or a line that the runner does not know,
  or times no hold or no setup path.
- Another number of endpoints than the four below is left untimed.

The constraints leave four endpoints untimed on purpose. They are the D
inputs of the synchronisers' first flops, which take ``rx`` asynchronously.
``make sta`` passes that count (``--untimed 4``), so a change of the
constraints or the netlist that leaves another endpoint untimed fails the
run.

The flow extracts its SPEF once, with the platform's single set of OpenRCX
rules, so the ss and ff runs use the same wiring resistance and capacitance
as tt, not the worst-case and best-case interconnect of those corners. On
this block the wiring hardly matters for hold: with no parasitics at all the
worst hold slack at ff is 0.127 ns instead of 0.128 ns, and at ss 0.300 ns
instead of 0.302 ns (OpenSTA on the same netlist without ``read_spef``, run
once and not in ``make check``).

The unit tests time two flip-flops that swap their values, alone and with a
kuio_pre_nand2 in one path (``tests/cases/sta/``). At tt the worst hold and
setup slacks lie within 1 ps of a hand calculation from the kit's tables of
sg13g2_dfrbpq_1. A hold or setup uncertainty 2 ps past the slack fails the
run and 2 ps inside it passes. A missing SPEF or Liberty file, a Liberty
file of another corner, one without the row cell, a SPEF without one net,
garbled constraints, constraints without a clock and one untimed endpoint
more or fewer than expected each fail it.

Testbench
---------

``make tb`` runs ``tb/run_bank_core.sh`` on the RTL, and ``make tb_routed``
runs the same testbench on the routed netlist ``6_final.v``. Icarus Verilog
compiles the testbench with the row cells' Verilog models and the kit's cell
models. The script fails on any compiler message about a file other than
the kit's, on a failed check, and when the testbench runs past its clock
limit (2,000 clocks, or ``KUIO_TB_CLOCK_LIMIT``).

The testbench runs the phases in the table in this order. It prints
``tb: <phase> checked`` as each phase passes, with the count of checks so
far.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Phase
     - What it checks
   * - reset state
     - The gate drives and ``din`` while reset is held and every input moves.
   * - decode of all OE and A combinations
     - Every pair of enable and data words, so that each bit sees all four OE
       and A states.
   * - register hold
     - Both registers hold while the strobes are low.
   * - synchroniser latency of two cycles
     - A change of ``rx`` reaches ``din`` after exactly two rising edges.
   * - asynchronous reset
     - A reset between clock edges turns both driver devices off and
       clears ``din`` at once.
   * - din after reset with rx low
     - ``din`` stays 0 for two clocks after reset while ``rx`` is held low.
   * - enable after reset without a data write
     - A bit enabled after reset, before any write of the output register,
       drives the pad low (``pgate`` and ``ngate`` both 1).
   * - register loads at the rising edge
     - ``wdata`` and the strobes change midway between the falling and the
       rising edge, and the registers take them at the rising edge.
   * - synchroniser loads at the rising edge
     - ``rx`` changes midway between the falling and the rising edge, and
       ``din`` follows two rising edges later.

The last two phases change their inputs midway between a falling and a
rising edge, 2.5 ns from each. A register that loads on the falling edge
then misses the change or takes it half a clock late. On the routed netlist
every change stays well clear of the rising edge. The last four phases catch
a register that resets to the wrong value or loads on the falling edge. The
first five phases alone let all four of these bugs pass.

The runs of ``tb/run_bank_core.sh`` on the RTL and on the routed netlist
(``make tb`` and ``make tb_routed`` in ``make check``) each end with
``tb: PASS 542 checks``, and the bench needs 580 clocks.

The unit tests apply nine deliberate bugs to a copy of the RTL, and the
testbench fails on each one. They are in ``tests/cases/bank_core/``. The unit
tests also run the testbench at a clock limit of 580, where it must pass, and
at 579, where it must stop.

Figures
-------

The flow run inside ``make check`` on 8 cores (``flow/bank_core/run.sh
build/bank_core``, 65 s), with the row cells that share their output and
fill their sources and drains with contacts, gave these figures. An earlier
run with the first layout of the row cells gave the same figures except one
more fill cell.
The run in ``make check`` after the row cells were rebuilt under Python
3.13, which moved one VDD strap of kuio_pre_nand2, gave the same figures in
56 s.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Die
     - 150 x 150 um
   * - Core area
     - 11,583 um²
   * - Cells, without fill
     - 54
   * - Fill cells
     - 2,884
   * - Utilisation
     - 10.2 %
   * - Row cells
     - 4 kuio_pre_nand2, 4 kuio_pre_nor2
   * - Kit cells
     - 16 sg13g2_dfrbpq_1, 8 sg13g2_mux2_1, 4 sg13g2_inv_1, 13 sg13g2_buf_1,
       5 sg13g2_buf_4
   * - Setup and hold TNS at the typical corner
     - 0 ns

signoff's routed check passed on this block in the same ``make check``
(both row cells used as drawn, 720 devices matched in LVS, no violation in
the kit's KLayout DRC). signoff notes that it does not check the block's
timing, antennas and density there. The flow's own antenna check, which now
reads the row cells' antenna figures from their LEF, found no net and no
pin violation after global and after detailed routing.

``make sta`` in the ``make check`` of the last fresh-clone ``.ci/run`` of
the fast-corner change timed the block at the three corners of the
specification:

.. list-table::
   :header-rows: 1
   :widths: 12 18 35 35

   * - Corner
     - Kit library
     - Worst hold slack
     - Worst setup slack
   * - tt
     - typ, 1.20 V, 25 C
     - 0.193 ns, ``g_bit[2].sync_q[1]`` D
     - 7.433 ns, ``g_bit[0].enable_q`` RESET_B (recovery)
   * - ss
     - slow, 1.08 V, 125 C
     - 0.302 ns, ``g_bit[2].sync_q[1]`` D
     - 7.136 ns, ``g_bit[0].enable_q`` RESET_B (recovery)
   * - ff
     - fast, 1.32 V, -40 C
     - 0.128 ns, ``g_bit[2].sync_q[1]`` D
     - 7.633 ns, ``g_bit[0].enable_q`` RESET_B (recovery)

The least hold slack is at ff, on the synchroniser's flop-to-flop path,
whose Q drives the next D with no gate between. The least setup slack is at
ss, on the reset's recovery check: ``rst_n`` arrives 2 ns into the cycle and
passes the input buffer and two buffers that placement added. An earlier probe at ss, on the block with the
first layout of the row cells, gave 7.12 ns and 0.30 ns.

Two probes on the block with the first layout of the row cells covered
antennas and density once, and neither runs in ``make check``:

- The kit's ``run_drc.py --antenna_only`` found no violation. The flow's own
  antenna repair found none either, but at that time it skipped the row
  cells' pins, whose LEF had no antenna figures.
- The kit's ``run_drc.py --density_only`` failed. Metal1 reaches 9.2 % and
  Metal2 to Metal5 19 to 23 % against a minimum of 35 %, Activ reaches 12.2 %
  against 35 % and GatPoly 11.6 % against 15 %. The flow's metal fill placed
  no Metal1 and no Activ or GatPoly fill, so the block needs the fill of the
  chip that it is placed in.
