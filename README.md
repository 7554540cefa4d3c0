# kuballast

kuballast is a cell library for the IHP SG13G2 process. It is planned to hold ballasted I/O driver blocks, the core-side row cells that drive them, and a four-bit bidirectional GPIO bank that uses every cell. Each cell is rebuilt from source on every run, and the command `signoff` judges the result.

Two row cells exist now, kuio_pre_nand2 and kuio_pre_nor2, and the bank's core logic kuio_bank_core, which ORFS places and routes with them. They predrive the gates of the output devices (PGATE and NGATE) and abut the kit's sg13g2_stdcell rows. Their transistor netlists are written by hand in CDL. lclayout generates the layout from that netlist, and a scripted klayout.db step completes it with implant fill, well extension, pin labels and the boundary. `kuballast.kit` reads the row geometry, the well and implant edges, the rule values, the layer numbers and the simulation models from the kit's files under `$PDK_ROOT`.

Each cell has a LEF view, a Liberty view at the tt, ss and ff corners of the specification, a Verilog model and a one-page datasheet in `doc/cells/`. The Liberty tables come from the project's own ngspice runs on the netlist that `signoff extract` writes from the layout.

The central pad driver kuio_drv_npbal is drawn too. It is an 80 x 114 um block at the pad edge of a GPIO slot, with eight NMOS and eight PMOS hv fingers, an NWell ballast bridge in series with each drain, P+ island diodes as large as the kit's pad diode, and IOVDD-level gate drivers that break before they make. Its output path is sized for the 16 mA DC current of the kit's sg13g2_IOPadOut16mA, from which its generator sizes every conductor. A klayout.db generator draws it with the kit's device PCells, and it has a LEF view. The project's own NWell LVS compares it with its CDL and writes its own netlist, which also holds the wiring capacitance that Magic extracts from a copy of the layout without the bridge wells, and a ballast check measures each finger's ballast at every corner. It has a three-state Liberty view at every corner and a Verilog model, both from ngspice runs on that own netlist, and two own checks stand in for signoff's logic and arcs checks, which cannot simulate its bridges. Its toggle, Z-state and drive benches run at every corner on that own netlist through the project's spec runner, beside the kit's sg13g2_IOPadOut16mA and sg13g2_IOPadOut30mA, and its datasheet gives their figures (Driver block kuio_drv_npbal, section Benches).

The other cells, benches, studies and bank parts of the plan are described in Planned cells and parts. The findings of the plan's review, and how each is covered, are in Design review.

## Requirements

You need the following on the machine:

- Debian with Python 3.13 (`python3.13` and `python3.13-venv`), or any Python 3.12 or later as `make PYTHON=...`
- the ihp-sg13g2 kit at `$PDK_ROOT`
- `signoff`, `ngspice`, `magic`, `netgen`, `klayout`, `yosys`, `openroad`, OpenSTA (`sta`), `iverilog` and `vvp` on `PATH`
- OpenROAD-flow-scripts at `$FLOW_HOME` (default `/opt/orfs/flow`)
- the Python package registry, the first time that `make` creates the virtual environment

`signoff` is a tool that the project needs and does not ship. It judges the built cells against the locked specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which names each open item with its reason.

The virtual environment pins klayout 0.29.12, because lclayout 0.0.18 stops under klayout 0.30.12 (Design review, section Measured facts that differ from the plan).

The generator refuses Python 3.11, because there lclayout's routing of one placement differs between builds of the interpreter (Design review, section Repeatable layout from lclayout). It runs lclayout with `PYTHONHASHSEED=0`, because lclayout iterates over sets of net names.

## Building

Build the library with:

```
make
```

This creates the virtual environment `.venv` with the pinned packages of `pyproject.toml` and then runs these steps:

1. It writes the lclayout technology file into `build/`, generates every row cell into `build/gds/` and writes the LEF views into `build/lef/`. The finishing step fills each source and drain with as many contacts as the kit's rules allow. Builds in different folders, under Python 3.12 or later, give byte-identical GDS files.
   It then draws kuio_drv_npbal (`python -m kuballast.blocks.driver`) with its LEF view, and the slot join test cell, which places the driver between two kit I/O cells (`python -m kuballast.blocks.join`).
2. `signoff extract signoff/kuio.toml` writes the extracted netlists of the row cells, with wire and contact resistance, into `build/extracted/`. The driver is left out, because Magic joins each of its drains to PAD through the bridge well.
3. `python -m kuballast.nwell_lvs run kuio_drv_npbal --own` (`make nwell_lvs`) compares the driver with its CDL in `lvs/kuio_ballast.lvs`, the kit's KLayout LVS runset with a step that extracts each NWell bridge as a `kuio_nwbal` resistor, and fails on a mismatch. On a match it writes the driver's own netlist `build/own/kuio_drv_npbal.spice`, the file that the driver's `extracted` entry in `signoff/kuio.toml` names. The deck is generated from the kit's deck; after a kit update, run `python -m kuballast.nwell_lvs generate` and commit `lvs/kuio_ballast.lvs` (Driver block kuio_drv_npbal, section NWell LVS and own netlist).
4. `python -m kuballast.own_extract kuio_drv_npbal` (`make own_extract`) extracts the driver's wiring capacitance with Magic from a copy of its layout in which every bridge well is cut out, and adds it and the P+ island diodes to the own netlist. It writes its copies and Magic's files into `build/extract/` (Driver block kuio_drv_npbal, section Wiring capacitance).
5. `python -m kuballast.characterize` simulates every arc, input state and grid point of the row cells and of the driver in ngspice, one run folder and one ngspice process a worker, as many workers as cores, and writes one Liberty file for each corner of the specification (`build/lib/kuio_tt.lib`, `kuio_ss.lib` and `kuio_ff.lib`). It takes the driver's netlist from its `extracted` entry (Driver block kuio_drv_npbal, section Timing views).
6. `python -m kuballast.views.verilog` writes the Verilog models into `build/verilog/`, with path delays from the typical Liberty file.

The committed views live in `lef/`, `lib/` and `verilog/`. signoff compares each one with the view just built. `make views` copies fresh views over the committed ones, runs the driver's benches (`make spec`'s runner) and copies their figures to `doc/cells/kuio_drv_npbal_figures.csv`, and regenerates the datasheets from the committed files and the driver's toggle plot from the run's waveforms (`make datasheets` regenerates the pages alone).

lclayout routes each row cell from the placement committed beside its CDL (`cells/CELL.placement.json`). After you change a CDL, run `make placements CELLS=CELL` (or `make placements` for every row cell) and commit the placement with the CDL. The command ranks lclayout's narrowest placements by the gates that line up, then by the diffusion area on output nets, and keeps the first of them that lclayout can route. `make` refuses a placement that no longer fits its CDL and names that command. It also refuses, before lclayout runs, a transistor that lclayout would draw at another size: one narrower than the kit's least Activ width, wider than one finger in the row, or with a gate length other than the kit's least GatPoly width.

Each input pin of the LEF views carries `ANTENNAMODEL OXIDE1` and the gate area that its net reaches (`ANTENNAGATEAREA`), and each output pin the diffusion area of its net (`ANTENNADIFFAREA`), measured on the GDS, so that OpenROAD's antenna check and repair can use them.

`make bank_core` places and routes kuio_bank_core in `build/bank_core/` with the row cells as they are drawn now, and `make tb` and `make tb_routed` run its testbench on the RTL and on the routed netlist (Core block kuio_bank_core, sections Building and Testbench).

`make sta` times the routed kuio_bank_core with OpenSTA (`python -m kuballast.sta`) at every corner of the specification. It uses the flow's netlist, SPEF and constraints, the kit's standard-cell Liberty file of each corner and the library's own `lib/kuio_CORNER.lib`. It prints the worst hold and setup slack of each corner with its endpoint, and fails on a negative slack, on a missing or mismatched input, on a cell that no Liberty file holds, on any warning from OpenSTA and on another count of untimed endpoints than the four synchroniser inputs (Core block kuio_bank_core, section Timing). In the `make check` of the last fresh-clone `.ci/run` of the fast-corner change, the block met its 10 ns clock at all three corners:

| Corner | Worst hold slack | Worst setup slack |
|---|---|---|
| tt (1.20 V, 25 C) | 0.193 ns | 7.433 ns |
| ss (1.08 V, 125 C) | 0.302 ns | 7.136 ns |
| ff (1.32 V, -40 C) | 0.128 ns | 7.633 ns |

`make electromigration` runs the conductor check (`python -m kuballast.electromigration`) on every driver. The generator writes, beside the driver's GDS, the lines across which each net of the output path carries its current and the contact and via arrays on the path, each with its share of the rated current. The check sums the net's metal across each line, counts each array's cuts, and fails below the kit's current densities, on a line or array that is not a true cut of its net, and on a PAD pin that no declared path reaches (Driver block kuio_drv_npbal, section Rated current).

`make ballast` measures each output finger's ballast in the driver's GDS (`python -m kuballast.ballast`): its NWell bridge at the corner's `rsh_nwell`, and its contacts, vias and metal to the PAD pin at the kit's typical values. It prints every finger, the least, the greatest and the spread at every corner, and fails when the spread passes the specification's row `ballast_spread_npbal` or when it measures fewer bridges than the layout has output NMOS fingers (Driver block kuio_drv_npbal, section Ballast).

`make padcap` compares the driver's PAD capacitance in each corner's Liberty with a hand sum of its wiring and junctions over the own netlist (`python -m kuballast.padcap`), and fails outside 0.8 to 1.4 times the sum. `make standins` runs the two checks that stand in for signoff's logic and arcs checks on the driver's own netlist at every corner (`python -m kuballast.standins`): every legal state and move against the Liberty's function and three_state, and every Liberty arc, pin capacitance, leakage state and energy at one grid point against a re-simulation (Driver block kuio_drv_npbal, section Stand-ins for logic and arcs).

`make spec` runs every bench of the NWell-ballasted drivers at every corner of the specification on their own netlists (`python -m kuballast.specrun kuio_drv_npbal`). The benches are those of `signoff/kuio.toml` that name the driver: the decks `benches/toggle_npbal.sp` and `benches/zstate_npbal.sp`, which `python -m kuballast.benches write` generates from the specification and `kuballast.spec`, the command bench `drive_npbal`, which writes its own decks with the kit's I/O netlist, and the ballast check. The runner supplies what signoff would (the kit's models at the corner, its temperature, vdd and parameters, and for a command bench signoff's `SIGNOFF_*` variables), and adds the bridge model that the own netlist needs. It prints a table of every figure, fails on a figure outside a row of the specification, on a missing or unreadable figure and on any ngspice error, and writes the figures to `build/spec/values.csv`. It also fails when they differ by more than 1 % from `doc/cells/kuio_drv_npbal_figures.csv`, the committed copy that the datasheet reads, which `make views` refreshes. signoff cannot simulate the driver's bridges, so this runner judges the rows `toggle_npbal`, `zstate_npbal` and `ballast_spread_npbal` for it (Driver block kuio_drv_npbal, section Benches). `python -m kuballast.benchcheck toggle` runs the toggle deck on two ideal switches and compares its figures with a hand calculation, and `python -m kuballast.benchcheck drive` compares one drive current with a DC sweep and a transient point. The unit tests run both.

`make probe` simulates the driver's hand CDL, with the P+ island diodes measured in its GDS, beside the kit's sg13g2_IOPadOut16mA in ngspice (`python -m kuballast.blocks.probe`). It fails unless the driver's PAD current at tt is at least the kit cell's in both directions and its toggle rate into cpad at ss meets the specification's row `toggle_npbal` (Driver block kuio_drv_npbal, section Drive and toggle rate).

Run the tests with:

```
make check
```

This rebuilds every cell and its views from source as `make` does, with the driver's NWell LVS and own extraction, runs the conductor check (`make electromigration`), the ballast check (`make ballast`), the PAD capacitance hand sum (`make padcap`), the driver's stand-ins (`make standins`) and its benches (`make spec`), places and routes kuio_bank_core, times it at every corner (`make sta`), runs the driver probe (`make probe`), runs the unit tests with pytest (one line a test), runs the core block's testbench on its RTL and its routed netlist, and runs `signoff run signoff/kuio.toml` whole. It fails unless the last line of signoff is SIGNOFF PASS or SIGNOFF OPEN.

CI runs `.ci/run`, which runs `make check` on a clean clone and prints `signoff/pending`.

## Repository layout

| Path | Contents |
|---|---|
| `kuballast/` | Python package: `kit.py` (paths and values read from the kit), `spec.py` (corners, supplies and limits), `rowcells/` (lclayout technology file, runner and GDS completion), `blocks/` (the driver generator, the slot floorplan table, the slot join cell and the driver's schematic probe), `electromigration.py` (the conductor check of the drivers' output path), `ballast.py` (the ballast check), `benches.py` (the drivers' bench decks and the drive bench), `specrun.py` (the spec runner of the NWell-ballasted drivers), `benchcheck.py` (second checks of the bench figures), `nwell_lvs.py` (the NWell LVS deck's generator and runner, and the own netlist writer), `characterize/` (ngspice decks, run pool and Liberty writer), `views/` (LEF and Verilog writers, Liberty reader), `datasheet.py`, `sta.py` and `sta.tcl` (OpenSTA of a routed block at each corner) |
| `cells/` | hand-written CDL, one file a cell, the committed placements, and `cells.toml` with each cell's function and nearest kit cell |
| `models/` | the NWell ballast bridge model `kuio_nwbal.lib` |
| `benches/` | the drivers' bench decks, written by `python -m kuballast.benches write` |
| `lvs/` | `kuio_ballast.lvs`, generated from the kit's LVS runset, and the bridge step `kuio_nwbal_step.lvs` that it includes |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog views |
| `signoff/` | `kuio.limits.toml` (the locked specification copy), `kuio.toml` (the signoff configuration) and `pending` (the open items) |
| `rtl/` | Verilog of the core block kuio_bank_core |
| `tb/` | the core block's testbench and the script that runs it in Icarus Verilog |
| `flow/bank_core/` | ORFS configuration, constraints and run script of kuio_bank_core |
| `tests/` | pytest tests, with `cases/` for the project's own inputs and `faults/` for the patches that signoff's faults check plants |
| `doc/` | datasheets (`doc/cells/`), the core block, the driver block, design review and planned cells |

`build/` holds every generated file and is not committed.

## Cells

| Cell | Function | Ports | Size | NMOS width | PMOS width |
|---|---|---|---|---|---|
| kuio_pre_nand2 | Y = !(A & B), drives PGATE | A B Y VDD VSS | 1.92 x 3.78 um (4 sites) | 0.95 um, in series | 1.2 um, in parallel |
| kuio_pre_nor2 | Y = !(A \| B), drives NGATE | A B Y VDD VSS | 1.92 x 3.78 um (4 sites) | 0.8 um, in parallel | 1.2 um, in series |

Both cells work on the core supply VDD with ground VSS. Each drives the wire to its GPIO slot and the input of a kuio_ls_up, so its transistors are wider than those of the kit's sg13g2_nand2_1 and sg13g2_nor2_1 (0.74 um NMOS and 1.12 um PMOS), in the same 7.26 um² outline. They are as wide as one finger can be in the row: the kit's pSD rules keep every gate 0.48 um from the rail edges and the NWell rules keep the NMOS 0.31 um below the well, which leaves at most 0.96 um for an NMOS and 1.24 um for a PMOS. The generator rejects a wider device.

## Timing and power views

The characteriser drives each input with a straight ramp whose 20 % and 80 % points lie one table slew apart, and loads the output with an ideal capacitor. The tables have 5 input slews (0.01, 0.05, 0.15, 0.5 and 1.5 ns) by 5 loads (1, 10, 20, 50 and 150 fF). Delays are taken at 50 % of the supply, and transitions between 20 % and 80 %.

| Figure | How it is measured |
|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition | at each grid point, in the side-input state with the greatest delay |
| rise_power, fall_power | energy drawn from VDD over the edge's window, less leakage and, on a rising output, the load's C V² |
| input capacitance | charge that the input source delivers over a whole edge, divided by the supply, as the mean over the grid with its range |
| leakage_power | power that every source delivers in the operating point of each input state |
| cell_leakage_power | the mean of the input states, as the kit's Liberty files give it |

Each output is checked against its function in every input state before a file is written. An ngspice run that fails, a measure that does not resolve and an output that does not settle within its 10 ns window each stop the characterisation with an error that names the run folder under `build/characterize/`.

The Verilog models take each path delay from the typical Liberty file at 50 ps input slew and 10 fF load, and the driver's at 0.4 ns and 10 pF.
