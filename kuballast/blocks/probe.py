# Pad driver sizing probe

from __future__ import annotations

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from kuballast import kit, spec
from kuballast.benches import strip_dantenna
from kuballast.characterize import decks, grid, ngspice
from kuballast.views import lef

DEFAULT_CDL = "cells/kuio_drv_npbal.cdl"
DEFAULT_GDS = "build/gds/kuio_drv_npbal.gds"
DEFAULT_WORK = "build/probe"
KIT_IO_NETLIST = Path("libs.ref/sg13g2_io/spice/sg13g2_io.spi")
KIT_CELL = "sg13g2_IOPadOut16mA"
TOGGLE_ROW = "toggle_npbal"

# the bridge library and the island diodes ask for this section at every corner

# The driver's P+ islands on PAD are diodes to the IOVDD well that its CDL
# leaves out, because LVS extracts none there. The probe measures them in the
# GDS and adds one kit diode each. The nets reach up to Metal3, where the
# IOVDD strips that tie the well carry their labels.
ISLAND_DIODE = "dpantenna"
WIRING = lef.CONDUCTORS + ("Via2", "Metal3")
LABEL_METALS = ("Metal2", "Metal3")

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
MOS_PARAMETERS = ("w", "l", "ng", "m")

# PAD's distance from the driven rail for the further current figures
RAIL_OFFSET_V = 0.4

# toggle search, all by count
LOWEST_HZ = 10e6
HIGHEST_HZ = 2e9
SEARCH_STEPS = 10
PERIODS = 6
SETTLING_PERIODS = 2
STEPS_PER_PERIOD = 200

# the kit cell's toggle bench drops its dantenna diodes as the drive bench does
DANTENNA_NOTE = "without its dantenna diodes, the clamp gate's and the pad's N+ ones, under 1 % of cpad"

NODE = re.compile(r"[\w<>\[\]!#.:/-]+")
ELEMENT = re.compile(r"[A-Za-z]\w*")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[afpnumkgt])?", re.IGNORECASE)


class ProbeError(Exception):
    pass


def say(line: str) -> None:
    print(line, flush=True)


# CDL to ngspice

def _logical_lines(text: str, where: str) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines or not lines[-1][1].strip() or lines[-1][1].startswith("*"):
                raise ProbeError(f"{where}:{number}: continuation line without a line to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {raw[1:]}")
        else:
            lines.append((number, raw))
    return lines


def _parameters(words: list[str], allowed, here: str) -> list[str]:
    seen = set()
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not NUMBER.fullmatch(value):
            raise ProbeError(f"{here}: '{word}' is not a parameter with a number")
        if allowed is not None and key.lower() not in allowed:
            raise ProbeError(f"{here}: parameter '{key}' is not one of {', '.join(allowed)}")
        if key.lower() in seen:
            raise ProbeError(f"{here}: parameter '{key}' is given twice")
        seen.add(key.lower())
    return words


def _mos(words: list[str], here: str) -> str:
    if len(words) < 6 or any("=" in word or not NODE.fullmatch(word) for word in words[1:6]):
        raise ProbeError(f"{here}: a MOS line needs four nodes and a model before its parameters")
    model = words[5]
    if model.lower() not in MOS_MODELS:
        raise ProbeError(f"{here}: model '{model}' is not one of the kit's {', '.join(MOS_MODELS)}")
    parameters = _parameters(words[6:], MOS_PARAMETERS, here)
    keys = {word.partition("=")[0].lower() for word in parameters}
    if not {"w", "l"} <= keys:
        raise ProbeError(f"{here}: a MOS line needs w and l")
    return " ".join([f"X{words[0]}", *words[1:5], model.lower(), *parameters])


def _instance(words: list[str], here: str) -> tuple[list[str], str, list[str]]:
    positional = [word for word in words[1:] if "=" not in word]
    if words[1:len(positional) + 1] != positional:
        raise ProbeError(f"{here}: parameters must follow the nodes and the cell")
    if len(positional) < 2 or not all(NODE.fullmatch(word) for word in positional):
        raise ProbeError(f"{here}: an instance line needs nodes and a cell")
    return positional[:-1], positional[-1], _parameters(words[len(positional) + 1:], None, here)


def convert(text: str, where: str, known: dict[str, int] | None = None) -> tuple[str, list[str]]:
    """ngspice text of a CDL netlist and its cells; known gives the port counts of cells it uses but lacks."""
    lines, defined, used, cell = [], {}, [], None
    for number, line in _logical_lines(text, where):
        here = f"{where}:{number}"
        words = line.split()

        # keep blank lines and comments, drop the pin directions
        if not words:
            lines.append("")
            continue
        if line.startswith("*"):
            if words[0].upper() != "*.PININFO":
                lines.append(line.rstrip())
            continue

        # convert one statement
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise ProbeError(f"{here}: .SUBCKT inside .SUBCKT {cell}")
            if len(words) < 2 or not all("=" not in word and NODE.fullmatch(word) for word in words[1:]):
                raise ProbeError(f"{here}: a .SUBCKT line needs a name and plain ports")
            cell = words[1]
            defined[cell.lower()] = len(words) - 2
            lines.append(" ".join([".subckt", *words[1:]]))
        elif keyword == ".ends":
            if cell is None:
                raise ProbeError(f"{here}: .ENDS without .SUBCKT")
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != cell.lower()):
                raise ProbeError(f"{here}: .ENDS does not close .SUBCKT {cell}")
            lines.append(f".ends {cell}")
            cell = None
        elif keyword[0] in "mxr" and ELEMENT.fullmatch(words[0]):
            if cell is None:
                raise ProbeError(f"{here}: {words[0]} is outside a .SUBCKT")
            if keyword[0] == "m":
                lines.append(_mos(words, here))
                continue

            # take a resistor line that names a cell as an instance of it, as LVS writes the bridges
            nodes, target, parameters = _instance(words, here)
            name = words[0] if keyword[0] == "x" else f"X{words[0]}"
            lines.append(" ".join([name, *nodes, target, *parameters]))
            used.append((here, words[0], len(nodes), target))
        else:
            raise ProbeError(f"{here}: cannot convert '{line.strip()}'")

    # check the netlist is closed and every instance has its cell and ports
    if cell is not None:
        raise ProbeError(f"{where}: .SUBCKT {cell} has no .ENDS")
    if not defined:
        raise ProbeError(f"{where}: no .SUBCKT")
    cells = {**{name.lower(): count for name, count in (known or {}).items()}, **defined}
    for here, element, count, target in used:
        if target.lower() not in cells:
            raise ProbeError(f"{here}: {element} names '{target}', which is neither defined nor a known cell")
        if cells[target.lower()] != count:
            raise ProbeError(f"{here}: {element} has {count} nodes, {target} has {cells[target.lower()]} ports")
    return "\n".join(lines) + "\n", [line.split()[1] for line in lines if line.startswith(".subckt ")]


def _read(path: Path, what: str) -> str:
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ProbeError(f"{path}: no such {what}") from None
    except OSError as error:
        raise ProbeError(f"{path}: cannot read {what} ({error.strerror})") from None


def library_cells(path: Path) -> dict[str, int]:
    """Port count of each subcircuit in a model library."""
    found = re.findall(r"^\.subckt\s+(\S+)((?:\s+[^\s=]+(?=\s|$))*)", _read(path, "model library"),
                       re.IGNORECASE | re.MULTILINE)
    return {name: len(ports.split()) for name, ports in found}


def convert_file(cdl: Path, target: Path, known: dict[str, int] | None = None) -> str:
    """Write the ngspice netlist of a CDL file and name its driver cell."""
    cdl = Path(cdl)
    text, defined = convert(_read(cdl, "CDL netlist"), str(cdl), known)
    if cdl.stem in defined:
        cell = cdl.stem
    elif len(defined) == 1:
        cell = defined[0]
    else:
        raise ProbeError(f"{cdl}: defines {', '.join(defined)} and none is named {cdl.stem}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return cell


# P+ island diodes

@dataclass(frozen=True)
class Island:
    """A P+ island on PAD in an IOVDD well, in um: its centre, its long side w and its short side l."""
    x: float
    y: float
    w: float
    l: float


def _layout(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    path = Path(gds)
    layout = kit.read_gds(path, ProbeError)
    top = layout.cell(cell)
    if top is None:
        raise ProbeError(f"{path}: holds no cell {cell}")
    return layout, top


def pad_islands(gds: Path, cell: str, kit_name: str = kit.DEFAULT_KIT) -> tuple[Island, ...]:
    """The P+ diffusions that PAD reaches through the wiring and that lie in an NWell tied to IOVDD."""
    layout, top = _layout(gds, cell)
    netlist, layers = lef.conductor_nets(layout, top, WIRING)
    um = layout.dbu

    def drawn(name: str) -> db.Region:
        index = layout.find_layer(*kit.layer(f"{name}.drawing", kit_name))
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    def diffusion(net_name: str) -> db.Region:
        nets = {}
        for metal in LABEL_METALS:
            index = layout.find_layer(*kit.layer(f"{metal}.text", kit_name))
            if index is None:
                continue
            for text in db.Texts(top.begin_shapes_rec(index)).each():
                if text.string != net_name:
                    continue
                net = netlist.probe_net(layers[metal], text.position())
                if net is None:
                    raise ProbeError(f"{gds}: label {net_name} at ({text.x * um:g}, {text.y * um:g}) um "
                                     f"has no {metal} under it")
                nets[net.cluster_id] = net
        if not nets:
            raise ProbeError(f"{gds}: {cell} has no {net_name} label on {' or '.join(LABEL_METALS)}")
        region = db.Region()
        for net in nets.values():
            region += netlist.shapes_of_net(net, layers["diffusion"], True)
        return region.merged()

    # take the N+ diffusions on IOVDD as the well ties
    implant, wells = drawn("pSD"), drawn("NWell")
    ties = diffusion("IOVDD") - implant

    # keep each P+ piece on PAD, and refuse one that straddles an edge or has no tied well
    islands = []
    for piece in diffusion("PAD").each():
        region, box = db.Region(piece), piece.bbox()
        where = f"{gds}: the PAD diffusion at ({box.center().x * um:g}, {box.center().y * um:g}) um"
        if (region & implant).is_empty():
            continue
        if not (region - implant).is_empty():
            raise ProbeError(f"{where} lies partly in pSD, so it is neither P+ nor N+")
        if not (region - wells).is_empty():
            raise ProbeError(f"{where} is P+ outside an NWell or across a well edge, so it is no island diode")
        if (ties & wells.interacting(region)).is_empty():
            raise ProbeError(f"{where} is P+ in an NWell that no N+ diffusion ties to IOVDD")
        if not piece.is_box():
            raise ProbeError(f"{where} is P+ but not a rectangle, so it has no w and l")
        short, long = sorted((box.width(), box.height()))
        islands.append(Island(box.center().x * um, box.center().y * um, long * um, short * um))
    if not islands:
        raise ProbeError(f"{gds}: {cell} has no P+ island on PAD in an IOVDD well")
    return tuple(sorted(islands, key=lambda island: (island.x, island.y)))


def island_note(islands, gds: Path) -> str:
    area = sum(island.w * island.l for island in islands)
    return (f"{len(islands)} {ISLAND_DIODE} P+ island diodes from PAD to IOVDD, "
            f"{area:.4g} um2 in all, measured in {gds}")


def add_islands(netlist: Path, cell: str, anode: str, cathode: str, islands, note: str) -> None:
    """Write one island diode for each island into the cell of a converted netlist, before its .ends."""
    lines = Path(netlist).read_text().splitlines()
    end = f".ends {cell}"
    if lines.count(end) != 1:
        raise ProbeError(f"{netlist}: expected one '{end}' line, found {lines.count(end)}")

    # follow the kit's pad diodes, whose l is the short side
    diodes = [f"XDISLAND{k} {anode} {cathode} {ISLAND_DIODE} w={island.w:.6g}u l={island.l:.6g}u"
              for k, island in enumerate(islands)]
    at = lines.index(end)
    lines[at:at] = ["", f"* {cell} {note}", *diodes]
    Path(netlist).write_text("\n".join(lines) + "\n")


# Drivers and benches

@dataclass(frozen=True)
class Driver:
    """A pad driver as the benches see it: its ports, supplies and inputs."""
    cell: str
    ports: tuple[str, ...]
    pad: str
    supplies: tuple[tuple[str, str], ...]
    inputs: tuple[tuple[str, str, str], ...]
    note: str = ""

    def supply_volts(self, corner: spec.Corner) -> dict[str, float]:
        return {port: _level(name, corner) for port, name in self.supplies}

    def input_volts(self, drive: int, corner: spec.Corner) -> dict[str, float]:
        return {port: _level(levels[drive], corner) for port, *levels in self.inputs}


def _level(name: str, corner: spec.Corner) -> float:
    return {"0": 0.0, "vdd": corner.vdd, "vddio": corner.vddio}[name]


def _roles(cell: str, ports, expected) -> tuple[str, ...]:
    if sorted(ports) != sorted(expected):
        raise ProbeError(f"{cell} has ports {' '.join(ports)}, the probe expects {' '.join(expected)}")
    return tuple(ports)


def block_driver(cell: str, ports) -> Driver:
    """Our driver: PGATE and NGATE at vddio drive 0, both at 0 V drive 1."""
    ports = _roles(cell, ports, ("PAD", "PGATE", "NGATE", "IOVDD", "IOVSS"))
    return Driver(cell, ports, "PAD", (("IOVDD", "vddio"), ("IOVSS", "0")),
                  (("PGATE", "vddio", "0"), ("NGATE", "vddio", "0")))


def kit_driver(ports) -> Driver:
    """The kit's output cell: c2p at core level drives PAD to the same value."""
    ports = _roles(KIT_CELL, ports, ("vss", "vdd", "iovss", "iovdd", "c2p", "pad"))
    return Driver(KIT_CELL, ports, "pad", (("iovdd", "vddio"), ("iovss", "0"), ("vdd", "vdd"), ("vss", "0")),
                  (("c2p", "0", "vdd"),))


@dataclass(frozen=True)
class Bench:
    """The kit's models and the netlists that a probe deck includes."""
    models: kit.SpiceModels
    diodes: Path
    netlists: tuple[Path, ...]


def _header(title: str, corner: spec.Corner, bench: Bench, notes=()) -> list[str]:
    lines = decks.header(title, corner, bench.netlists[0], bench.models)
    lines[1:1] = [f"* {note}" for note in notes]
    lines += [f".lib {bench.diodes} {kit.DIODE_SECTION}", f".param rsh_nwell={corner.rsh_nwell:g}"]
    lines += [f".include {Path(netlist).resolve()}" for netlist in bench.netlists[1:]]
    return lines


def _place(driver: Driver, tag: str, inputs: dict[str, str], corner: spec.Corner) -> list[str]:
    lines = [f"x{tag} " + " ".join(f"{tag}_{port.lower()}" for port in driver.ports) + f" {driver.cell}"]
    for port, volts in driver.supply_volts(corner).items():
        lines.append(f"v{tag}_{port.lower()} {tag}_{port.lower()} 0 {volts:g}")
    for port, source in inputs.items():
        lines.append(f"v{tag}_{port.lower()} {tag}_{port.lower()} 0 {source}")
    return lines


def _finish(lines: list[str], names) -> str:
    lines += [f'echo "{decks.MARK} {name} $&{name}"' for name in names]
    lines += [f"echo {decks.MARK} end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(run: ngspice.Run) -> ngspice.Result:
    """Run one deck; the runner fails an aborted analysis even where its measures resolved."""
    return ngspice.run_one(run)


# PAD currents

@dataclass(frozen=True)
class Point:
    """A state of the current bench: sink or source, the driven value and PAD's voltage."""
    label: str
    drive: int
    pad_v: float


def current_points(corner: spec.Corner) -> tuple[Point, ...]:
    """PAD held at the opposite rail, then RAIL_OFFSET_V from the driven rail; the first two are pass marks."""
    return (Point("sink", 0, corner.vddio), Point("source", 1, 0.0),
            Point("sink", 0, RAIL_OFFSET_V), Point("source", 1, corner.vddio - RAIL_OFFSET_V))


def current_deck(drivers: list[Driver], corner: spec.Corner, bench: Bench) -> tuple[str, tuple[str, ...]]:
    cells = ", ".join(driver.cell for driver in drivers)
    notes = ["Each driver and state has its own supplies, inputs and PAD source."]
    notes += [f"{driver.cell} {driver.note}" for driver in drivers if driver.note]
    lines = _header(f"PAD currents of {cells} at {corner.name}", corner, bench, notes)

    # give each driver and state its own instance
    measures = []
    for d, driver in enumerate(drivers):
        for k, point in enumerate(current_points(corner)):
            tag = f"d{d}p{k}"
            inputs = {port: f"{volts:g}" for port, volts in driver.input_volts(point.drive, corner).items()}
            lines += _place(driver, tag, inputs, corner)
            source = f"v{tag}_{driver.pad.lower()}"
            lines.append(f"{source} {tag}_{driver.pad.lower()} 0 {point.pad_v:g}")

            # count sinking as current into PAD and sourcing as current out of it
            sign = "-" if point.label == "sink" else ""
            measures.append((f"i_{tag}", f"{sign}i({source})"))

    lines += [".control", "op", *(f"let {name} = {expression}" for name, expression in measures)]
    names = tuple(name for name, _ in measures)
    return _finish(lines, names), names


def currents(drivers: list[Driver], corner: spec.Corner, bench: Bench, folder: Path,
             report=say) -> dict[str, tuple[float, ...]]:
    """Amperes of each driver at each current point, keyed by cell."""
    deck, names = current_deck(drivers, corner, bench)
    result = simulate(ngspice.Run(f"currents at {corner.name}", Path(folder), deck,
                                  decks.spiceinit(bench.models), names))
    report(f"  ran the {corner.name} currents in {result.seconds:.1f} s")
    points = current_points(corner)
    return {driver.cell: tuple(result.values[f"i_d{d}p{k}"] for k in range(len(points)))
            for d, driver in enumerate(drivers)}


# Toggle rate

@dataclass(frozen=True)
class Swing:
    """PAD's worst half periods at one toggle rate, as fractions of vddio."""
    hertz: float
    high: float
    low: float

    @property
    def passes(self) -> bool:
        return self.high >= spec.TOGGLE_SWING_FRACTION and self.low <= 1 - spec.TOGGLE_SWING_FRACTION


def checked_halves() -> range:
    return range(2 * SETTLING_PERIODS, 2 * PERIODS)


def stop_time(hertz: float) -> float:
    return (PERIODS + 1) / hertz


def toggle_deck(driver: Driver, corner: spec.Corner, bench: Bench, hertz: float) -> tuple[str, tuple[str, ...]]:
    period = 1 / hertz
    edge = spec.TOGGLE_GATE_EDGE_S
    if period / 2 <= edge:
        raise ProbeError(f"{hertz / 1e6:g} MHz leaves no flat top between {edge * 1e9:g} ns edges")
    notes = [f"{driver.cell} {driver.note}"] if driver.note else []
    lines = _header(f"{driver.cell} toggling at {hertz / 1e6:.6g} MHz into cpad at {corner.name}",
                    corner, bench, notes)

    # drive 1 in the first half of each period and 0 in the second, with edge centres on the half periods
    high, low = driver.input_volts(1, corner), driver.input_volts(0, corner)
    inputs = {port: f"pulse({high[port]:g} {low[port]:g} {period / 2 - edge / 2:.9g} {edge:g} {edge:g} "
                    f"{period / 2 - edge:.9g} {period:.9g})" for port in high}
    lines += _place(driver, "t", inputs, corner)
    pad = f"t_{driver.pad.lower()}"
    lines += [f"cpad {pad} 0 {corner.cpad:g}", f".option {grid.TRANSIENT_OPTIONS}"]

    # take each half period's extreme over it and the next half, because PAD lags the inputs
    measures = []
    for j in checked_halves():
        start = j * period / 2
        kind, name = ("max", f"top{j}") if j % 2 == 0 else ("min", f"bottom{j}")
        measures.append((name, f"meas tran {name} {kind} v({pad}) from={start:.9g} to={start + period:.9g}"))

    # run a fixed count of periods at a fixed count of steps each
    step = period / STEPS_PER_PERIOD
    lines += [".control", f"tran {step:.9g} {stop_time(hertz):.9g} 0 {step:.9g}"]
    lines += [measure for _, measure in measures]

    # keep the last time point too, to show the transient covered every checked half period
    lines.append("let reached = time[length(time) - 1]")
    names = tuple(name for name, _ in measures) + ("reached",)
    return _finish(lines, names), names


def swing(values: dict[str, float], vddio: float, hertz: float) -> Swing:
    """The lowest peak and the highest trough of the checked half periods."""
    tops = [values[f"top{j}"] for j in checked_halves() if j % 2 == 0]
    bottoms = [values[f"bottom{j}"] for j in checked_halves() if j % 2 == 1]
    return Swing(hertz, min(tops) / vddio, max(bottoms) / vddio)


def search(judge, lowest: float = LOWEST_HZ, highest: float = HIGHEST_HZ,
           steps: int = SEARCH_STEPS) -> Swing | None:
    """Highest passing rate of a geometric bisection; None if no step passed."""
    best = None
    for step in range(1, steps + 1):
        hertz = math.sqrt(lowest * highest)
        found = judge(step, hertz)
        if found.passes:
            best, lowest = found, hertz
        else:
            highest = hertz
    return best


def toggle_rate(driver: Driver, corner: spec.Corner, bench: Bench, folder: Path, report=say) -> Swing | None:
    init = decks.spiceinit(bench.models)

    def judge(step: int, hertz: float) -> Swing:
        deck, names = toggle_deck(driver, corner, bench, hertz)
        run = ngspice.Run(f"{corner.name} {driver.cell} at {hertz / 1e6:.1f} MHz",
                          Path(folder) / f"step{step:02d}", deck, init, names)
        result = simulate(run)
        if result.values["reached"] < (PERIODS + 0.5) / hertz:
            raise ngspice.SimulationError(f"{run.name} ({run.folder}): the transient stopped at "
                                          f"{result.values['reached']:g} s")
        found = swing(result.values, corner.vddio, hertz)
        report(f"  {corner.name} {driver.cell} step {step}/{SEARCH_STEPS}, {hertz / 1e6:.1f} MHz: "
               f"high {found.high * 100:.1f} %, low {found.low * 100:.1f} %, "
               f"{'passes' if found.passes else 'fails'} ({result.seconds:.1f} s)")
        return found

    return search(judge)


# Probe

@dataclass(frozen=True)
class Findings:
    block: str
    tt: spec.Corner
    ss: spec.Corner
    currents: dict[str, tuple[float, ...]]
    rates: dict[tuple[str, str], Swing | None]
    notes: dict[str, str]
    islands: str = ""


def run(cdl: Path, gds: Path, work: Path, limits: spec.Spec, kit_name: str = kit.DEFAULT_KIT,
        report=say) -> Findings:
    work = Path(work)
    tt, ss = limits.corner("tt"), limits.corner("ss")

    # find the kit's models and cells
    models = kit.spice_models(kit_name)
    diodes = kit.diode_library(models)
    io_netlist = kit.kit_dir(kit_name) / KIT_IO_NETLIST
    io_text = _read(io_netlist, "kit I/O netlist")

    # convert the CDL and strip the kit's cell for the transient
    block_netlist = work / f"{Path(cdl).stem}.spice"
    cell = convert_file(cdl, block_netlist, library_cells(kit.BRIDGE_MODEL))
    report(f"probe: converted {cdl} to {block_netlist}")
    block = block_driver(cell, decks.subckt_ports(block_netlist, cell))
    theirs = kit_driver(decks.subckt_ports(io_netlist, KIT_CELL))
    stripped_text, dropped = strip_dantenna(io_text)
    stripped = work / "sg13g2_io_no_dantenna.spi"
    stripped.write_text(stripped_text)
    report(f"probe: the kit's toggle bench uses {stripped}, {dropped} dantenna lines dropped")
    theirs_toggling = replace(theirs, note=DANTENNA_NOTE)

    # add the P+ island diodes that the CDL leaves out
    islands = pad_islands(gds, cell, kit_name)
    added = island_note(islands, gds)
    block = replace(block, note=f"with {added}")
    cathode = next(port for port, level in block.supplies if level == "vddio")
    add_islands(block_netlist, cell, block.pad, cathode, islands, block.note)
    report(f"probe: {cell} gains {added}")

    # run the currents and the four searches side by side, one folder each
    ours = Bench(models, diodes, (block_netlist, kit.BRIDGE_MODEL))
    kits = Bench(models, diodes, (stripped,))
    both = Bench(models, diodes, (block_netlist, kit.BRIDGE_MODEL, io_netlist))
    searches = {(corner.name, driver.cell): (driver, corner, bench)
                for driver, bench in ((block, ours), (theirs_toggling, kits)) for corner in (ss, tt)}
    jobs = min(1 + len(searches), ngspice.workers())
    report(f"probe: running the currents and {len(searches)} toggle searches on {jobs} workers")
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = pool.submit(currents, [block, theirs], tt, both, work / "currents_tt", report)
        futures = {key: pool.submit(toggle_rate, driver, corner, bench,
                                    work / f"toggle_{corner.name}_{driver.cell}", report)
                   for key, (driver, corner, bench) in searches.items()}
        found = {}
        for key, future in [("currents", pending), *futures.items()]:
            try:
                found[key] = future.result()
            except (ProbeError, ngspice.SimulationError) as error:
                failures.append(str(error))
    if failures:
        raise ProbeError("; ".join(failures))

    rates = {key: found[key] for key in searches}
    return Findings(block.cell, tt, ss, found["currents"], rates, {KIT_CELL: DANTENNA_NOTE}, added)


def _rate(found: Swing | None) -> str:
    if found is None:
        return f"none (no step from {LOWEST_HZ / 1e6:g} MHz up passed)"
    return f"{found.hertz / 1e6:.0f} MHz"


def figure_lines(findings: Findings, minimum_mhz: float) -> list[str]:
    lines = []
    block, tt = findings.block, findings.tt
    for k, point in enumerate(current_points(tt)):
        further = " (further figure, not a pass mark)" if k >= 2 else ""
        lines.append(f"probe: tt {point.label} PAD={point.pad_v:g} V {block} "
                     f"{findings.currents[block][k] * 1e3:.2f} mA, "
                     f"{KIT_CELL} {findings.currents[KIT_CELL][k] * 1e3:.2f} mA{further}")
    for (corner, cell), found in findings.rates.items():
        if cell == block and corner == "ss":
            tail = f" (spec min {minimum_mhz:g})"
        elif cell in findings.notes:
            tail = f" ({findings.notes[cell]})"
        else:
            tail = ""
        lines.append(f"probe: {corner} toggle {cell} {_rate(found)}{tail}")
    lines.append(f"probe: {block} figures take rsh_nwell {findings.tt.rsh_nwell:g} ohm/sq at tt and "
                 f"{findings.ss.rsh_nwell:g} ohm/sq at ss, the library's own assumption")
    if findings.islands:
        lines.append(f"probe: {block} figures include {findings.islands}")
    return lines


def verdict(findings: Findings, minimum_mhz: float) -> list[str]:
    """Reasons to fail; none means pass."""
    reasons = []
    block, points = findings.block, current_points(findings.tt)

    # demand the kit's current in both directions at the opposite rail
    for k in (0, 1):
        ours, theirs = findings.currents[block][k], findings.currents[KIT_CELL][k]
        if ours < theirs:
            reasons.append(f"tt {points[k].label} {block} {ours * 1e3:.2f} mA is below "
                           f"{KIT_CELL} {theirs * 1e3:.2f} mA")

    # demand a passing step from every search, and the spec row's rate at ss
    for (corner, cell), found in findings.rates.items():
        if found is None:
            reasons.append(f"{corner} toggle search of {cell} never passed")
    found = findings.rates.get(("ss", block))
    if found is not None and found.hertz < minimum_mhz * 1e6:
        reasons.append(f"ss toggle {block} {found.hertz / 1e6:.0f} MHz is below {minimum_mhz:g} MHz")
    return reasons


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m kuballast.blocks.probe",
                                     description="Probe the pad driver's sizing against the kit's output cell.")
    parser.add_argument("--cdl", default=DEFAULT_CDL, help="driver netlist")
    parser.add_argument("--gds", default=DEFAULT_GDS, help="driver layout, for its P+ islands on PAD")
    parser.add_argument("--work", default=DEFAULT_WORK, help="run folders")
    parser.add_argument("--limits", default=spec.DEFAULT_PATH, help="specification with the corners")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        limits = spec.load(args.limits)
        minimum_mhz = limits.limit(TOGGLE_ROW).min
        if minimum_mhz is None:
            raise ProbeError(f"{args.limits}: {TOGGLE_ROW} has no min")
        findings = run(Path(args.cdl), Path(args.gds), Path(args.work), limits)
    except (ProbeError, spec.SpecError, kit.KitError, decks.DeckError, ngspice.SimulationError) as error:
        print(f"probe: FAIL {error}", flush=True)
        return 1

    # report every figure, then the verdict
    for line in figure_lines(findings, minimum_mhz):
        print(line, flush=True)
    reasons = verdict(findings, minimum_mhz)
    print(f"probe: ran in {time.monotonic() - start:.1f} s", flush=True)
    if reasons:
        print("probe: FAIL " + "; ".join(reasons), flush=True)
        return 1
    print("probe: PASS", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
