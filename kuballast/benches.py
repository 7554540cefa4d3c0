# Pad driver benches

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from kuballast import kit, spec
from kuballast.characterize import decks, grid

BENCH_DIR = Path("benches")
DRIVER_CDL = Path("cells/{cell}.cdl")
COMMAND = "python -m kuballast.benches"
DRIVER_PORTS = ("PAD", "PGATE", "NGATE", "IOVDD", "IOVSS")

# toggle search, all by count
LOWEST_HZ = 10e6
HIGHEST_HZ = 2e9
SEARCH_STEPS = 10
PERIODS = 7
SETTLING_PERIODS = 2
CHECKED_PERIODS = 4
STEPS_PER_PERIOD = 200

# zstate: the gate moves at MOVE_NS, and each current is the mean over the window's last part
ZSTATE_MOVE_NS = 10.0
ZSTATE_STOP_NS = 200.0
ZSTATE_MEAN_FROM_NS = 150.0
ZSTATE_STEP_NS = 0.5

# drive: PAD's distance from the driven rail for the second pair of currents
RAIL_OFFSET_V = 0.4

# the kit's output cells that the drive bench runs beside the driver, by figure prefix
KIT_IO_NETLIST = Path("libs.ref/sg13g2_io/spice/sg13g2_io.spi")
KIT_CELLS = (("kit16", "sg13g2_IOPadOut16mA"), ("kit30", "sg13g2_IOPadOut30mA"))
KIT_PORTS = ("vss", "vdd", "iovss", "iovdd", "c2p", "pad")

# Drop every dantenna diode of the kit's I/O netlist in the kit cells' transients:
# the clamp gate's antenna diode and the two N+ pad diodes of sg13g2_DCNDiode.
# With them ngspice stops with 'Timestep too small' at the diodes' internal node,
# at ss even with gmin=1e-9 and Gear. Their junctions hold under 0.07 pF at 0 V,
# under 1 % of cpad. The DC currents keep them.
DANTENNA = re.compile(r"^X\S*\s+\S+\s+\S+\s+dantenna\b.*\n?", re.IGNORECASE | re.MULTILINE)
DANTENNA_NOTE = ("the kit cells' toggle decks drop every dantenna diode of the kit's I/O netlist "
                 "(the clamp gate's and the pad's N+ ones, under 1 % of cpad), because with them "
                 "ngspice stops at the diodes' internal node on too short a time step; the DC currents keep them")

# figures of the toggle deck, each printed as "name = number"
TOGGLE_FIGURES = ("ref_mhz", "swing_pct", "high_pct", "low_pct", "rise_ns", "fall_ns", "delay_rise_ns",
                  "delay_fall_ns", "max_toggle_mhz", "max_swing_pct", "max_high_pct", "max_low_pct")

# the toggle deck writes PAD at the highest passing rate to this file in its run folder
TOGGLE_WAVE = "toggle_best.txt"

# PAD's edge times run between these shares of vddio
EDGE_LOW, EDGE_HIGH = 0.1, 0.9
DRIVE_POINTS = ("sink_ma", "source_ma", "sink_offset_ma", "source_offset_ma")


KIT_FIGURES = tuple(f"{prefix}_{name}" for prefix, _ in KIT_CELLS for name in DRIVE_POINTS + TOGGLE_FIGURES)
RATIO_FIGURES = tuple(f"ratio_{prefix}_{name[:-3]}" for prefix, _ in KIT_CELLS for name in DRIVE_POINTS)
ZSTATE_FIGURES = ("iovdd_ua", "iovdd_from_high_ua", "iovdd_from_low_ua", "pad_0v_ua", "pad_vddio_ua",
                  "open_high_v", "open_low_v")
BALLAST_FIGURES = ("least_ohm", "greatest_ohm")


class BenchError(Exception):
    pass


def say(line: str = "") -> None:
    print(line, flush=True)


@dataclass(frozen=True)
class Target:
    """A cell as a toggle deck drives it: its instance, supplies and data levels."""
    cell: str
    ports: tuple[str, ...]
    nodes: dict[str, str]
    supplies: tuple[tuple[str, str, str], ...]
    drive_one: str
    drive_zero: str
    inverting: bool


def driver_target(cell: str, ports) -> Target:
    """Our driver: PGATE and NGATE move together, both at 0 V drive PAD to 1."""
    if sorted(ports) != sorted(DRIVER_PORTS):
        raise BenchError(f"{cell} has ports {' '.join(ports)}, a driver bench needs {' '.join(DRIVER_PORTS)}")
    nodes = {"PAD": "pad", "PGATE": "din", "NGATE": "din", "IOVDD": "iovdd", "IOVSS": "0"}
    return Target(cell, tuple(ports), nodes, (("viovdd", "iovdd", "{vddio}"),), "0", "{vddio}", True)


def kit_target(cell: str, ports) -> Target:
    """The kit's output cell: c2p at core level drives PAD to the same value."""
    if sorted(port.lower() for port in ports) != sorted(KIT_PORTS):
        raise BenchError(f"{cell} has ports {' '.join(ports)}, the bench expects {' '.join(KIT_PORTS)}")
    nodes = {"vss": "0", "vdd": "vcore", "iovss": "0", "iovdd": "iovdd", "c2p": "din", "pad": "pad"}
    nodes = {port: nodes[port.lower()] for port in ports}
    return Target(cell, tuple(ports), nodes, (("viovdd", "iovdd", "{vddio}"), ("vcore", "vcore", "{vdd}")),
                  "{vdd}", "0", False)


def instance(target: Target, name: str = "xdut") -> str:
    return f"{name} " + " ".join(target.nodes[port] for port in target.ports) + f" {target.cell}"


# toggle

# the toggle deck's control vectors besides its figures
KEPT = ("swing", "f", "t", "tstep", "tstop", "t_fall", "t_rise", "vio", "v10", "v50", "v90", "dmid", "top", "bottom", "p",
        "a", "b", "lo", "hi", "best", "failed", "best_top", "best_bottom", "k", "step_mhz", "step_high_pct",
        "step_low_pct")


def _levels(lines: list[str], indent: str) -> None:
    """Control lines that leave the worst high and low level of the checked periods in top and bottom."""
    lines += [f"{indent}let vio = v(iovdd)[0]",
              f"{indent}let top = vio",
              f"{indent}let bottom = 0",
              f"{indent}let p = {SETTLING_PERIODS}",
              f"{indent}repeat {CHECKED_PERIODS}",
              f"{indent}  let a = p * t",
              f"{indent}  let b = a + t",
              f"{indent}  meas tran level max v(pad) from=$&a to=$&b",
              f"{indent}  if level < top",
              f"{indent}    let top = level",
              f"{indent}  end",
              f"{indent}  let a = a + t / 2",
              f"{indent}  let b = a + t",
              f"{indent}  meas tran level min v(pad) from=$&a to=$&b",
              f"{indent}  if level > bottom",
              f"{indent}    let bottom = level",
              f"{indent}  end",
              f"{indent}  let p = p + 1",
              f"{indent}end",
              f"{indent}let top = top / vio",
              f"{indent}let bottom = bottom / vio"]


def _transient(lines: list[str], indent: str) -> None:
    lines += [f"{indent}let t = 1 / f",
              f"{indent}let tstep = t / {STEPS_PER_PERIOD}",
              f"{indent}let tstop = {PERIODS} * t",
              f"{indent}tran $&tstep $&tstop 0 $&tstep"]


def toggle_control(reference_hz: float, edge_s: float, swing: float = spec.TOGGLE_SWING_FRACTION, inverting: bool = True,
                   lowest: float = LOWEST_HZ, highest: float = HIGHEST_HZ, steps: int = SEARCH_STEPS,
                   wave: str = TOGGLE_WAVE) -> list[str]:
    """The control block: figures at the reference rate, then a bisection for the highest rate."""
    if not 0 < swing < 1:
        raise BenchError(f"a swing of {swing:g} of vddio is not between 0 and 1")
    if not 0 < lowest < highest or steps < 1:
        raise BenchError(f"the search from {lowest:g} to {highest:g} Hz in {steps} steps is no range")
    if not lowest <= reference_hz <= highest:
        raise BenchError(f"the reference rate {reference_hz:g} Hz lies outside the search's "
                         f"{lowest:g} to {highest:g} Hz")
    away, back = ("rise", "fall") if inverting else ("fall", "rise")

    # keep every value that outlives an analysis in the const plot, because each
    # tran makes a new current plot and a vector made by let in the old one is lost
    lines = [".control", *(f"let {name} = 0" for name in KEPT + TOGGLE_FIGURES),
             f"let swing = {swing:g}", f"let f = {reference_hz:g}"]

    # measure each edge of the first checked period from just before its input ramp starts
    _transient(lines, "")
    lines += [f"let t_fall = ({SETTLING_PERIODS} + 0.5) * t - {edge_s:g}",
              f"let t_rise = ({SETTLING_PERIODS} + 1) * t - {edge_s:g}",
              "let vio = v(iovdd)[0]",
              f"let v10 = vio * {EDGE_LOW:g}",
              "let v50 = vio / 2",
              f"let v90 = vio * {EDGE_HIGH:g}",
              "let dmid = (vecmax(v(din)) + vecmin(v(din))) / 2",
              "meas tran rise_s trig v(pad) val=$&v10 td=$&t_rise rise=1 targ v(pad) val=$&v90 td=$&t_rise rise=1",
              "meas tran fall_s trig v(pad) val=$&v90 td=$&t_fall fall=1 targ v(pad) val=$&v10 td=$&t_fall fall=1",
              f"meas tran delay_rise_s trig v(din) val=$&dmid td=$&t_rise {back}=1 "
              "targ v(pad) val=$&v50 td=$&t_rise rise=1",
              f"meas tran delay_fall_s trig v(din) val=$&dmid td=$&t_fall {away}=1 "
              "targ v(pad) val=$&v50 td=$&t_fall fall=1"]
    _levels(lines, "")
    lines += ["let ref_mhz = f / 1e6",
              "let swing_pct = (top - bottom) * 100",
              "let high_pct = top * 100",
              "let low_pct = bottom * 100",
              "let rise_ns = rise_s * 1e9",
              "let fall_ns = fall_s * 1e9",
              "let delay_rise_ns = delay_rise_s * 1e9",
              "let delay_fall_ns = delay_fall_s * 1e9"]

    # bisect geometrically between the range's ends, a fixed count of steps
    lines += [f"let lo = {lowest:g}", f"let hi = {highest:g}",
              f"repeat {steps}",
              "  let k = k + 1",
              "  let f = sqrt(lo * hi)",
              "  alterparam freq = $&f",
              "  reset"]
    _transient(lines, "  ")
    _levels(lines, "  ")
    lines += ["  let step_mhz = f / 1e6",
              "  let step_high_pct = top * 100",
              "  let step_low_pct = bottom * 100",
              "  if top - bottom >= swing",
              "    let lo = f",
              "    let best = f",
              "    let best_top = top",
              "    let best_bottom = bottom",
              f"    wrdata {wave} v(din) v(pad)",
              f"    echo search step $&k of {steps}: $&step_mhz MHz, high $&step_high_pct %, low $&step_low_pct %, passes",
              "  else",
              "    let hi = f",
              "    let failed = 1",
              f"    echo search step $&k of {steps}: $&step_mhz MHz, high $&step_high_pct %, low $&step_low_pct %, fails",
              "  end",
              "end"]

    # print the figures, or an error where the search has no bracket
    lines += ["let max_toggle_mhz = best / 1e6",
              "let max_swing_pct = (best_top - best_bottom) * 100",
              "let max_high_pct = best_top * 100",
              "let max_low_pct = best_bottom * 100",
              "if best = 0",
              f'  echo "Error: toggle search: no rate from {lowest / 1e6:g} MHz up swung PAD by '
              f'{swing * 100:g} % of vddio"',
              "else",
              "  if failed = 0",
              f'    echo "Error: toggle search: every rate up to {highest / 1e6:g} MHz passed, '
              f'so the highest rate lies past the range"',
              "  else",
              *[f'    echo "{name} = $&{name}"' for name in TOGGLE_FIGURES],
              "  end",
              "end",
              ".endc"]
    return lines


def toggle_deck(target: Target, reference_hz: float, title: str, notes=(), head=(),
                edge_s: float = spec.TOGGLE_GATE_EDGE_S, **search) -> str:
    """A toggle deck in signoff's form: title, cell by name, supplies from the corner's parameters."""
    highest = search.get("highest", HIGHEST_HZ)
    if 1 / highest / 2 <= edge_s:
        raise BenchError(f"{highest / 1e6:g} MHz leaves no flat top between {edge_s * 1e9:g} ns edges")
    lines = [f"* {title}", *(f"* {note}" if note else "*" for note in notes), *head,
             f".param freq={reference_hz:g}", f".param edge={edge_s:g}", ".param period={1 / freq}",
             instance(target)]
    lines += [f"{name} {node} 0 {value}" for name, node, value in target.supplies]
    lines += [f"vdin din 0 pulse({target.drive_one} {target.drive_zero} {{period / 2 - edge / 2}} {{edge}} {{edge}} "
              "{period / 2 - edge} {period})",
              "cpad pad 0 {cpad}",
              f".option {grid.BLOCK_TRANSIENT_OPTIONS}"]
    lines += toggle_control(reference_hz, edge_s, inverting=target.inverting, **search)
    return "\n".join(lines + [".end"]) + "\n"


def toggle_notes(cell: str, reference_hz: float, row: str) -> list[str]:
    swing = spec.TOGGLE_SWING_FRACTION * 100
    low, high = EDGE_LOW * 100, EDGE_HIGH * 100
    return [f"Generated by '{COMMAND} write' from kuballast.spec and the specification's row {row};",
            "run that command after a change and commit the result.",
            "",
            f"PGATE and NGATE of {cell} move together between 0 V and vddio with",
            f"{spec.TOGGLE_GATE_EDGE_S * 1e9:g} ns edges, and PAD carries cpad. At {reference_hz / 1e6:g} MHz, the row's rate,",
            f"the deck measures PAD's swing over the checked periods, its {low:g} to {high:g} % rise and",
            "fall times and the delays from the gate edges at half their swing to PAD at half",
            f"of vddio. A geometric bisection of {SEARCH_STEPS} steps between {LOWEST_HZ / 1e6:g} and {HIGHEST_HZ / 1e6:g} MHz then",
            f"finds the highest rate at which PAD swings by {swing:g} % of vddio: its lowest peak less its",
            f"highest trough over periods {SETTLING_PERIODS + 1} to {SETTLING_PERIODS + CHECKED_PERIODS} of a "
            f"{PERIODS}-period run, {STEPS_PER_PERIOD} steps a period.",
            "A search that never passes, or never fails, prints an error."]


# zstate

def zstate_deck(target: Target, title: str, notes=()) -> str:
    """Three instances moved from a driven state into Z: PAD open, held at 0 V, held at vddio."""
    move, stop = ZSTATE_MOVE_NS, ZSTATE_STOP_NS
    edge = spec.TOGGLE_GATE_EDGE_S * 1e9
    lines = [f"* {title}", *(f"* {note}" if note else "*" for note in notes)]

    # start driven and move one gate into Z: PGATE up from driven 1, NGATE down from driven 0
    cases = (("high", "PGATE", "0", "0", None), ("low", "NGATE", "{vddio}", "{vddio}", None),
             ("hold0", "PGATE", "0", "0", "0"), ("holdvddio", "NGATE", "{vddio}", "{vddio}", "{vddio}"))
    for tag, moved, pgate, ngate, held in cases:
        nodes = {"PAD": f"pad_{tag}", "PGATE": f"pg_{tag}", "NGATE": f"ng_{tag}", "IOVDD": f"io_{tag}",
                 "IOVSS": "0"}
        lines.append(f"x{tag} " + " ".join(nodes[port] for port in target.ports) + f" {target.cell}")
        lines.append(f"vio_{tag} io_{tag} 0 {{vddio}}")
        for pin, start in (("PGATE", pgate), ("NGATE", ngate)):
            node = nodes[pin]
            if pin == moved:
                end = "{vddio}" if start == "0" else "0"
                lines.append(f"v{node} {node} 0 pwl(0 {start} {move:g}n {start} {move + edge:g}n {end})")
            else:
                lines.append(f"v{node} {node} 0 {start}")
        if held is not None:
            lines.append(f"vpad_{tag} pad_{tag} 0 {held}")
    lines += [f".option {grid.BLOCK_TRANSIENT_OPTIONS}", ".control",
              f"tran {ZSTATE_STEP_NS / 100:g}n {stop:g}n 0 {ZSTATE_STEP_NS:g}n"]

    # take each current as its mean after the move has settled; a drawn supply current is positive
    window = f"from={ZSTATE_MEAN_FROM_NS:g}n to={stop:g}n"
    lines += [f"meas tran i_high avg i(vio_high) {window}",
              f"meas tran i_low avg i(vio_low) {window}",
              f"meas tran i_hold0 avg i(vpad_hold0) {window}",
              f"meas tran i_holdvddio avg i(vpad_holdvddio) {window}",
              f"meas tran v_high find v(pad_high) at={stop:g}n",
              f"meas tran v_low find v(pad_low) at={stop:g}n",
              "let iovdd_from_high_ua = -i_high * 1e6",
              "let iovdd_from_low_ua = -i_low * 1e6",
              "let iovdd_ua = abs(iovdd_from_high_ua)",
              "if abs(iovdd_from_low_ua) > iovdd_ua",
              "  let iovdd_ua = abs(iovdd_from_low_ua)",
              "end",
              "let pad_0v_ua = -i_hold0 * 1e6",
              "let pad_vddio_ua = -i_holdvddio * 1e6",
              "let open_high_v = v_high",
              "let open_low_v = v_low"]
    lines += [f'echo "{name} = $&{name}"' for name in ZSTATE_FIGURES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"



def zstate_notes(cell: str, row: str) -> list[str]:
    return [f"Generated by '{COMMAND} write' from the specification's row {row};",
            "run that command after a change and commit the result.",
            "",
            f"Four instances of {cell} start driven and move into Z at {ZSTATE_MOVE_NS:g} ns, one gate each:",
            "PGATE up from PAD driven high, or NGATE down from PAD driven low. Two leave",
            "PAD open and give the IOVDD current, the larger magnitude of the two under the row's",
            "name: the gate edge kicks the open PAD past a rail, and PAD then discharges into",
            "IOVDD for far longer than the run, which can make the drawn current negative.",
            "One holds PAD at 0 V after driving it high, one at vddio after driving it low,",
            "and each gives the current into PAD. Every current is the mean from",
            f"{ZSTATE_MEAN_FROM_NS:g} to {ZSTATE_STOP_NS:g} ns, a drawn supply current and a current into PAD positive."]


def variant(cell: str) -> str:
    """The suffix of a driver's rows and benches: npbal for kuio_drv_npbal."""
    prefix = "kuio_drv_"
    if not cell.startswith(prefix) or len(cell) == len(prefix):
        raise BenchError(f"{cell} is no driver of this library, whose names start with {prefix}")
    return cell[len(prefix):]


def expected_figures(bench: str, cell: str) -> tuple[str, ...]:
    """The figures that a bench of a driver prints besides its rows' figures."""
    kind = bench.partition("_")[0]
    if kind == "ballast":
        return tuple(f"{variant(cell)}_{name}" for name in BALLAST_FIGURES)
    return {"toggle": TOGGLE_FIGURES, "zstate": ZSTATE_FIGURES,
            "drive": DRIVE_POINTS + KIT_FIGURES + RATIO_FIGURES}.get(kind, ())


# committed decks

@dataclass(frozen=True)
class Deck:
    path: Path
    text: str


def driver_decks(cell: str, variant: str, limits: spec.Spec, cdl: Path | None = None) -> list[Deck]:
    """The toggle and zstate decks of a driver, from the specification's rows of its variant."""
    cdl = Path(cdl or str(DRIVER_CDL).format(cell=cell))
    try:
        ports = decks.subckt_ports(cdl, cell)
    except decks.DeckError as error:
        raise BenchError(str(error)) from None
    target = driver_target(cell, ports)
    toggle_row, zstate_row = limits.limit(f"toggle_{variant}"), limits.limit(f"zstate_{variant}")
    if toggle_row.min is None:
        raise BenchError(f"{limits.path}: {toggle_row.name} has no min, the rate that the toggle deck measures at")
    reference = toggle_row.min * 1e6
    toggle_name, zstate_name = toggle_row.figure.split(".")[0], zstate_row.figure.split(".")[0]
    return [
        Deck(BENCH_DIR / f"{toggle_name}.sp",
             toggle_deck(target, reference, f"{toggle_name}: {cell} toggling PAD into cpad",
                         toggle_notes(cell, reference, toggle_row.name))),
        Deck(BENCH_DIR / f"{zstate_name}.sp",
             zstate_deck(target, f"{zstate_name}: {cell} in Z, IOVDD current and PAD currents",
                         zstate_notes(cell, zstate_row.name))),
    ]


DRIVERS = (("kuio_drv_npbal", "npbal"),)


def all_decks(limits: spec.Spec) -> list[Deck]:
    return [deck for cell, variant in DRIVERS for deck in driver_decks(cell, variant, limits)]


def write(limits: spec.Spec, check: bool) -> int:
    stale = []
    for deck in all_decks(limits):
        if check:
            if not deck.path.is_file() or deck.path.read_text() != deck.text:
                stale.append(str(deck.path))
            continue
        deck.path.parent.mkdir(parents=True, exist_ok=True)
        deck.path.write_text(deck.text)
        say(f"wrote {deck.path}")
    if stale:
        print(f"benches: {', '.join(stale)} differ from what '{COMMAND} write' gives; run it and commit them",
              file=sys.stderr)
        return 1
    if check:
        say("benches: every deck equals what the generator gives")
    return 0


# drive, a command bench

def strip_dantenna(text: str) -> tuple[str, int]:
    kept, dropped = DANTENNA.subn("", text)
    return "* sg13g2_io without its dantenna diodes\n" + kept, dropped


@dataclass(frozen=True)
class Environment:
    corner: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vddio: float


def environment(values=None) -> Environment:
    """signoff's variables of a command bench; a missing or garbled one fails."""
    values = os.environ if values is None else values

    def need(name: str) -> str:
        value = values.get(name)
        if not value:
            raise BenchError(f"${name} is not set; this command runs as a bench of signoff or kuballast.specrun")
        return value

    def number(name: str) -> float:
        text = need(name)
        try:
            return float(text)
        except ValueError:
            raise BenchError(f"${name} is '{text}', not a number") from None

    paths = {name: Path(need(name)) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise BenchError(f"${name} names {paths[name]}, which does not exist")
    return Environment(need("SIGNOFF_CORNER"), paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"],
                       paths["SIGNOFF_DIR"], number("SIGNOFF_VDD"), number("SIGNOFF_VDDIO"))


# the node of each data level in the drive deck
SUPPLY_NODES = {"0": "0", "{vddio}": "one", "{vdd}": "vcore"}


def drive_deck(ours: Target, kits: list[tuple[str, Target]], env: Environment, io_netlist: Path) -> tuple[str, list[str]]:
    """DC currents of every cell: PAD at the opposite rail and RAIL_OFFSET_V from the driven rail."""
    lines = [f"* drive: PAD currents of {ours.cell} beside the kit's output cells at {env.corner}",
             f".include {env.header}", f".include {env.netlist}", f".include {io_netlist}",
             "vio iovdd 0 {vddio}", "vcore vcore 0 {vdd}", "vone one 0 {vddio}"]
    points = (("sink_ma", 0, "{vddio}"), ("source_ma", 1, "0"),
              ("sink_offset_ma", 0, f"{RAIL_OFFSET_V:g}"), ("source_offset_ma", 1, f"{{vddio - {RAIL_OFFSET_V:g}}}"))
    measures = []
    for prefix, target in [("", ours), *kits]:
        for k, (name, drive, pad) in enumerate(points):
            tag = f"{prefix or 'dut'}_{k}"
            data = SUPPLY_NODES[target.drive_one if drive else target.drive_zero]
            nodes = dict(target.nodes, **{port: data for port, node in target.nodes.items() if node == "din"})
            nodes.update({port: f"pad_{tag}" for port, node in target.nodes.items() if node == "pad"})
            lines.append(f"x{tag} " + " ".join(nodes[port] for port in target.ports) + f" {target.cell}")
            lines.append(f"vpad_{tag} pad_{tag} 0 {pad}")

            # count a sunk current into PAD and a sourced one out of it, both positive
            sign = "" if drive else "-"
            figure = f"{prefix}_{name}" if prefix else name
            measures.append((figure, f"{sign}i(vpad_{tag}) * 1e3"))
    lines += [".control", "op", *(f"let {name} = {expression}" for name, expression in measures)]
    names = [name for name, _ in measures]
    lines += [f'echo "{name} = $&{name}"' for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"can't evaluate|undefined parameter|unable to open|is not available|"
                   r"warning from checkvalid|ic on non-existent node|^warning: (upper|lower) limit", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def simulation_errors(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def printed_figures(text: str, names, where: str) -> dict[str, float]:
    """The named figures of a run's output; a missing, repeated or unreadable one fails."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match is None or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{where}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{where}: {name} is '{value}', not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: printed no {', '.join(missing)}")
    return found


def run_ngspice(deck: str, folder: Path, name: str, names, init_dir: Path | None = None) -> dict[str, float]:
    """Run one deck in the folder, with the start-up file of init_dir or of the caller's environment."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if init_dir is not None:
        env["SPICE_USERINIT_DIR"] = str(Path(init_dir).resolve())
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=env)
    text = result.stdout + result.stderr
    log = folder / f"{name}.log"
    log.write_text(text)
    errors = simulation_errors(text)
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice " + (f"exited with {result.returncode}" if result.returncode else "")
                         + ("; " if result.returncode and errors else "") + "; ".join(errors[:3]) + f" ({log})")
    return printed_figures(result.stdout, names, str(log))


def drive(cell: str, env: Environment, kit_name: str = kit.DEFAULT_KIT, report=say) -> dict[str, float]:
    """Currents of the driver and the kit's cells, their ratios, and the kit cells' toggle figures."""
    io_netlist = kit.kit_dir(kit_name) / KIT_IO_NETLIST
    if not io_netlist.is_file():
        raise BenchError(f"{io_netlist} does not exist")
    try:
        ours = driver_target(cell, decks.subckt_ports(env.netlist, cell))
        kits = [(prefix, kit_target(name, decks.subckt_ports(io_netlist, name))) for prefix, name in KIT_CELLS]
    except decks.DeckError as error:
        raise BenchError(str(error)) from None
    env.folder.mkdir(parents=True, exist_ok=True)

    # take every DC current in one deck
    deck, names = drive_deck(ours, kits, env, io_netlist)
    figures = run_ngspice(deck, env.folder, "drive", names)
    report(f"drive: ran the DC currents of {cell} and {', '.join(name for _, name in KIT_CELLS)} at {env.corner}")
    for prefix, _ in kits:
        for point in DRIVE_POINTS:
            kit_value = figures[f"{prefix}_{point}"]
            if kit_value <= 0:
                raise BenchError(f"drive: {prefix}_{point} is {kit_value:g} mA, so the kit cell drives the "
                                 f"wrong way and no ratio is taken")
            figures[f"ratio_{prefix}_{point[:-3]}"] = figures[point] / kit_value

    # toggle the kit cells without their dantenna diodes, with the driver's toggle deck
    stripped, dropped = strip_dantenna(io_netlist.read_text())
    stripped_path = env.folder / "sg13g2_io_no_dantenna.spi"
    stripped_path.write_text(stripped)
    report(f"drive: note: {DANTENNA_NOTE} ({dropped} lines dropped, {stripped_path})")
    limits = spec.load()
    reference = limits.limit(f"toggle_{variant(cell)}").min * 1e6
    for prefix, target in kits:
        head = [f".include {env.header}", f".include {stripped_path}"]
        deck = toggle_deck(target, reference, f"{target.cell} toggling PAD into cpad at {env.corner}",
                           [DANTENNA_NOTE], head, wave=f"toggle_{prefix}_best.txt")
        found = run_ngspice(deck, env.folder, f"toggle_{prefix}", TOGGLE_FIGURES)
        report(f"drive: toggled {target.cell} at {env.corner}, highest rate {found['max_toggle_mhz']:.4g} MHz")
        figures.update({f"{prefix}_{name}": value for name, value in found.items()})
    return figures


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the pad drivers' bench decks, or run the "
                                                               "drive bench as a command bench.")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write", help="write benches/*.sp from the specification")
    writer.add_argument("--check", action="store_true", help="compare the committed decks instead of writing")
    writer.add_argument("--limits", default=spec.DEFAULT_PATH, help="specification")
    driving = commands.add_parser("drive", help="the drive bench, with signoff's SIGNOFF_* variables set")
    driving.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        if args.command == "write":
            return write(spec.load(args.limits), args.check)
        figures = drive(args.cell, environment())
    except (BenchError, spec.SpecError, kit.KitError, OSError) as error:
        print(f"Error: {args.command}: {error}", file=sys.stderr)
        return 1
    say(f"note: {DANTENNA_NOTE}")
    for name, value in figures.items():
        say(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
