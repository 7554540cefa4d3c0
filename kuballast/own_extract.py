# Own extraction of the NWell-ballasted drivers

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from kuballast import kit, nwell_lvs
from kuballast.blocks import probe

SCRIPT = Path("extract/kuio_capacitance.tcl")
MAGICRC = Path("libs.tech/magic/ihp-sg13g2.magicrc")
MARKER = nwell_lvs.BRIDGE
DONE = "kuio_capacitance: wrote"
FAILED = "kuio_capacitance: failed"
MAGIC_SECONDS = 900

# the block's substrate ties to IOVSS, so Magic's substrate node is IOVSS
SUBSTRATE = "IOVSS"

# the P+ islands are diodes from PAD into the IOVDD well
PAD = "PAD"
ISLAND_CATHODE = "IOVDD"

# Put labels on the kit's 5 nm grid. A label off that grid makes Magic
# rescale its whole internal grid, and it says so.
GRID = 5

# Bound the cut copy's total wiring capacitance against the uncut layout's.
# Cutting the wells only splits nodes. Each DRN_i becomes a net of its own,
# so its coupling to PAD and to the drain beside it counts, where the uncut
# run sees one node, and the PAD and drain metal over a cut well now faces
# the substrate. Neither takes capacitance away. Measured: 5.4 % more at
# eight fingers (4.6 % coupling, 0.8 % substrate) and 1.7 % at two. The
# bound leaves 1 % below for Magic's rounding and half again the
# eight-finger excess above.
RATIO = (0.99, 1.08)

MAGIC_NODE = re.compile(r'^(node|substrate) "([^"]+)"')
MAGIC_EQUIV = re.compile(r'^equiv "([^"]+)" "([^"]+)"')
VALUE = re.compile(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)([afpnu]?)", re.IGNORECASE)
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}

# Magic must extract no junction: the bridge model holds the bridge wells'
# and the island diodes hold the islands', so a junction diode from Magic
# would be counted twice.
JUNCTIONS = ("dantenna", "dpantenna", "ddnwpsub", "dpwdnw")


class ExtractError(Exception):
    pass


def say(line: str) -> None:
    print(f"own extract: {line}", flush=True)


def femto(farads: float) -> str:
    return f"{farads * 1e15:.2f} fF"


# LVS netlist

@dataclass
class Lvs:
    cell: str
    report: Path
    devices: Path
    count: int
    drains: list[str]


def read_lvs(report: Path, schematic: Path, cell: str, folder: Path) -> Lvs:
    """Write the matched devices and bridges under folder, and return the bridges' drain nets."""
    report = Path(report)
    if not report.is_file():
        raise ExtractError(f"the NWell LVS netlist {report} does not exist; run "
                           f"`python -m kuballast.nwell_lvs run {cell} --own` first")
    result = nwell_lvs.Result(cell=cell, matched=True, seconds=0.0, report=report)
    nwell_lvs.read_report(result)
    if result.problems:
        raise ExtractError(f"{report} does not pair {cell} with its schematic: " + "; ".join(result.problems[:3]))
    devices = Path(folder) / "devices.spice"
    count = nwell_lvs.write_own_netlist(result, devices, schematic)

    # take each bridge's end that is not PAD as a drain net
    drains = []
    for bridge in result.bridges:
        ends = {bridge.a, bridge.b}
        if PAD not in ends or len(ends) != 2:
            raise ExtractError(f"bridge {bridge.name} of {cell} runs from {bridge.a} to {bridge.b}, not from a drain "
                               f"net to {PAD}")
        drains += sorted(ends - {PAD})
    if not drains:
        raise ExtractError(f"{report} holds no {MARKER} bridge of {cell}")
    if len(set(drains)) != len(drains):
        raise ExtractError(f"two bridges of {cell} share a drain net: {' '.join(sorted(drains))}")
    return Lvs(cell, report, devices, count, sorted(drains, key=natural))


def natural(name: str) -> list:
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def metal_layers(lvs: db.LayoutVsSchematic, layout: db.Layout, top: db.Cell,
                 kit_name: str) -> list[tuple[str, db.Region]]:
    """The LVS netlist's layer of each drawn metal, lowest first.

    The runset's layers carry no names, so each is matched to the drawn metal
    that it equals. A metal that two layers equal is left out, because either
    could be a neighbour stacked on it.
    """
    layers = [lvs.layer_by_name(name) for name in lvs.layer_names()]
    found = []
    for metal in kit.METAL_LAYERS:
        index = layout.find_layer(*kit.layer(f"{metal}.drawing", kit_name))
        if index is None:
            continue
        drawn = db.Region(top.begin_shapes_rec(index)).merged()
        if drawn.is_empty():
            continue
        equal = [layer for layer in layers
                 if not layer.is_empty() and layer.bbox() == drawn.bbox() and (layer ^ drawn).is_empty()]
        if len(equal) == 1:
            found.append((metal, equal[0]))
    return found


def inside_point(region: db.Region) -> db.Point | None:
    """A point on the grid well inside the region, in its widest piece first."""
    pieces = [piece for polygon in region.each() for piece in polygon.decompose_trapezoids()]
    for piece in sorted(pieces, key=lambda piece: piece.area(), reverse=True):
        centre = piece.bbox().center()
        point = db.Point(round(centre.x / GRID) * GRID, round(centre.y / GRID) * GRID)
        if (db.Region(db.Box(point.x - GRID, point.y - GRID, point.x + GRID, point.y + GRID)) - region).is_empty():
            return point
    return None


def net_labels(lvs: Lvs, layout: db.Layout, top: db.Cell, kit_name: str) -> dict[str, tuple[str, db.Point]]:
    """A metal and a point for each schematic net, on that net's lowest metal."""
    database = db.LayoutVsSchematic()
    try:
        database.read(str(lvs.report))
    except RuntimeError as error:
        raise ExtractError(f"cannot read {lvs.report}: {error}") from None
    xref = database.xref()
    pair = nwell_lvs.top_pair(xref, lvs.cell)
    if pair is None:
        raise ExtractError(f"{lvs.report} pairs no layout circuit {lvs.cell}")
    names = nwell_lvs.schematic_names(xref, pair)
    metals = metal_layers(database, layout, top, kit_name)
    if not metals:
        raise ExtractError(f"no layer of {lvs.report} equals a drawn metal of {lvs.cell}, so no net can be labelled")

    # take the circuit from the netlist itself, because its nets give shapes
    circuit = database.netlist().circuit_by_name(lvs.cell)
    labels = {}
    for net in circuit.each_net():
        name = names.get(net.cluster_id)
        if name is None:
            continue
        for metal, layer in metals:
            point = inside_point(database.shapes_of_net(net, layer, True).merged())
            if point is not None:
                labels[name] = (metal, point)
                break
        else:
            raise ExtractError(f"net {name} of {lvs.cell} has no room for a label on "
                               f"{', '.join(metal for metal, _ in metals)}")
    return labels


# layout copies

def bridge_wells(layout: db.Layout, top: db.Cell, kit_name: str = kit.DEFAULT_KIT) -> tuple[db.Region, db.Region]:
    """The marked bridge wells as the LVS step finds them, and the N+ diffusions inside them."""
    def drawn(name: str) -> db.Region:
        index = layout.find_layer(*kit.layer(name, kit_name))
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    # find marked wells with two or more N+ diffusions
    index = layout.find_layer(*kit.layer("TEXT.drawing", kit_name))
    marks = db.Texts() if index is None else db.Texts(top.begin_shapes_rec(index)).with_text(MARKER, False)
    wells = drawn("NWell.drawing").merged()
    nplus = (drawn("Activ.drawing") + drawn("Activ.filler")) - (drawn("pSD.drawing") + drawn("nSD.block"))
    diffusion = (nplus & wells).merged()
    bridges = wells.interacting(marks).interacting(diffusion, 2)
    return bridges, diffusion & bridges


@dataclass
class Copy:
    path: Path
    wells: int
    diffusions: int


def write_copy(gds: Path, cell: str, labels: dict[str, tuple[str, db.Point]], target: Path, cut: bool,
               kit_name: str = kit.DEFAULT_KIT) -> Copy:
    """A flat copy of the cell with a label on every net, and with its bridge wells cut out if cut."""
    layout = kit.read_gds(gds, ExtractError)
    top = layout.cell(cell)
    if top is None:
        raise ExtractError(f"{gds} holds no cell {cell}")
    top.flatten(-1, True)
    wells, diffusions = bridge_wells(layout, top, kit_name)

    # Cut the wells out of every NWell layer that Magic reads, and keep their
    # N+ diffusions. Magic's tech file gives a diffusion no junction
    # capacitance, so an N+ diffusion left in the substrate adds none; it
    # still shields the metal above it, as the tap and the island do in the
    # silicon. Without them Magic counts Metal1 over each tap and island to
    # the substrate, 1.6 fF more on the driver, which no silicon has.
    if cut:
        if wells.is_empty():
            raise ExtractError(f"{gds}: no NWell of {cell} carries a {MARKER} text and holds two N+ diffusions, "
                               f"so there is no bridge well to cut")
        for name in ("NWell.drawing", "NWell.pin"):
            index = layout.find_layer(*kit.layer(name, kit_name))
            if index is None:
                continue
            shapes = top.shapes(index)
            kept = db.Region(shapes).merged() - wells
            shapes.clear()
            shapes.insert(kept)

    # label every net on its metal
    for name, (metal, point) in sorted(labels.items()):
        top.shapes(layout.layer(*kit.layer(f"{metal}.text", kit_name))).insert(db.Text(name, db.Trans(point)))

    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(target), options)
    return Copy(target, wells.count(), diffusions.count())


# Magic

@dataclass
class MagicRun:
    spice: Path
    ext: Path
    log: Path
    seconds: float
    warnings: list[str]


def run_magic(gds: Path, cell: str, folder: Path, script: Path = SCRIPT,
              kit_name: str = kit.DEFAULT_KIT) -> MagicRun:
    """Extract the capacitance of one flat cell with the kit's Magic tech file, in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice, ext, log = folder / f"{cell}.spice", folder / f"{cell}.ext", folder / "magic.log"
    for stale in (spice, ext, log):
        stale.unlink(missing_ok=True)
    rcfile = kit.kit_dir(kit_name) / MAGICRC
    for what, path in (("Magic startup file", rcfile), ("Magic script", Path(script)), ("layout", Path(gds))):
        if not path.is_file():
            raise ExtractError(f"the {what} {path} does not exist")

    # run in batch, with the inputs in the environment
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(Path(script).resolve())]
    env = dict(os.environ, PDK_ROOT=str(kit.kit_dir(kit_name).parent), KUIO_EXTRACT_GDS=str(Path(gds).resolve()),
               KUIO_EXTRACT_CELL=cell, KUIO_EXTRACT_SPICE=spice.name)
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=MAGIC_SECONDS)
    except FileNotFoundError:
        raise ExtractError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic took more than {MAGIC_SECONDS} s on {gds}") from None
    seconds = time.monotonic() - start
    output = done.stdout + done.stderr
    log.write_text(output)

    # judge by the script's own last words
    lines = output.splitlines()
    failed = [line for line in lines if line.startswith(FAILED)]
    if failed or done.returncode or not any(line.startswith(DONE) for line in lines):
        last = failed or [line for line in lines if line.strip()][-2:]
        raise ExtractError(f"Magic stopped on {gds} with status {done.returncode}: {' | '.join(last)}; see {log}")
    warnings = list(dict.fromkeys(line.strip() for line in lines if re.search(r"warning|error", line, re.I)))
    return MagicRun(spice, ext, log, seconds, warnings)


@dataclass
class Extraction:
    cell: str
    capacitors: list[tuple[str, str, float]]
    nodes: set[str]
    substrate: str
    joined: dict[str, str]


def farads(value: str) -> float | None:
    match = VALUE.fullmatch(value)
    return None if match is None else float(match.group(1)) * SCALE[match.group(2).lower()]


def read_magic(run: MagicRun, cell: str) -> Extraction:
    """Magic's capacitors and node names, and the labels that share a node."""
    for path in (run.ext, run.spice):
        if not path.is_file():
            raise ExtractError(f"Magic wrote no {path}; see {run.log}")

    # read the substrate and the labels joined on one node from the .ext file
    substrate, joined = None, {}
    for line in run.ext.read_text().splitlines():
        if (match := MAGIC_NODE.match(line)) and match[1] == "substrate":
            substrate = match[2]
        elif match := MAGIC_EQUIV.match(line):
            joined[match[2]] = match[1]
    if substrate is None:
        raise ExtractError(f"{run.ext} names no substrate node, so it is no whole Magic extraction")

    # read the capacitors and every node that the netlist names
    lines = []
    for line in run.spice.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    capacitors, nodes, opened, closed = [], set(), False, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            opened = words[1:2] == [cell]
            nodes.update(words[2:])
        elif head == ".ends":
            closed = opened
        elif head.startswith("c"):
            value = farads(words[3]) if len(words) >= 4 else None
            if value is None:
                raise ExtractError(f"{run.spice}: cannot read the capacitor line '{line}'")
            capacitors.append((words[1], words[2], value))
            nodes.update(words[1:3])
        elif head.startswith("d") or (head.startswith("x") and any(word.lower() in JUNCTIONS for word in words)):
            raise ExtractError(f"{run.spice}: Magic extracted a junction diode ('{line}'), which the own netlist "
                               f"would count twice")
        elif head.startswith("x"):
            nodes.update([word for word in words[1:] if "=" not in word][:-1])
    if not (opened and closed):
        raise ExtractError(f"{run.spice} holds no whole .subckt {cell}, so it is no Magic netlist of the cell")
    if not capacitors:
        raise ExtractError(f"{run.spice} holds no capacitor")
    return Extraction(cell, capacitors, nodes, substrate, joined)


def schematic_capacitors(extraction: Extraction, labels) -> list[tuple[str, str, float]]:
    """Magic's capacitors on the schematic's nets, the substrate on IOVSS, one per pair of nets."""
    names = set(labels)
    if extraction.substrate in names and extraction.substrate != SUBSTRATE:
        raise ExtractError(f"Magic's substrate node is the net {extraction.substrate}, not {SUBSTRATE}")

    # refuse a net without a schematic name
    unknown = sorted(extraction.nodes - names - {extraction.substrate}, key=natural)
    if unknown:
        raise ExtractError(f"Magic's netlist has {len(unknown)} nets that map to no schematic net: "
                           f"{' '.join(unknown[:8])}")

    # refuse a label that shares its node with another
    missing = sorted(names - extraction.nodes - {extraction.substrate}, key=natural)
    if missing:
        shared = [f"{name} (on one node with {extraction.joined[name]})" if name in extraction.joined else name
                  for name in missing]
        raise ExtractError(f"{len(missing)} labelled nets are missing from Magic's netlist, so the copy joins "
                           f"each to another: {', '.join(shared)}")

    # sum the capacitors of each pair of nets, and drop those inside one
    pairs = {}
    for a, b, value in extraction.capacitors:
        a, b = (SUBSTRATE if node == extraction.substrate else node for node in (a, b))
        if a != b and value > 0:
            key = tuple(sorted((a, b), key=natural))
            pairs[key] = pairs.get(key, 0.0) + value
    return [(a, b, value) for (a, b), value in sorted(pairs.items(), key=lambda item: [natural(n) for n in item[0]])]


# figures

def total(capacitors) -> float:
    return sum(value for _, _, value in capacitors)


def net_totals(capacitors) -> dict[str, float]:
    totals = {}
    for a, b, value in capacitors:
        for node in (a, b):
            totals[node] = totals.get(node, 0.0) + value
    return totals


def folded(capacitors, drains) -> float:
    """Total capacitance with every drain net on PAD, as the uncut layout joins them."""
    on = lambda node: PAD if node in drains else node  # noqa: E731
    return sum(value for a, b, value in capacitors if on(a) != on(b))


def check_ratio(cut: float, uncut: float, bound: tuple[float, float] = RATIO) -> float:
    """The cut copy's total over the uncut layout's, or fail outside the bound."""
    if uncut <= 0:
        raise ExtractError("Magic found no wiring capacitance on the uncut layout")
    ratio = cut / uncut
    if not bound[0] <= ratio <= bound[1]:
        raise ExtractError(f"the cut copy's wiring capacitance {femto(cut)} is {ratio:.4f} times the uncut "
                           f"layout's {femto(uncut)}, outside {bound[0]:g} to {bound[1]:g}")
    return ratio


# own netlist

def compose(lvs: Lvs, capacitors, gds: Path, wells: int) -> str:
    """The own netlist: the LVS's devices and bridges, then the wiring capacitors."""
    lines = lvs.devices.read_text().splitlines()
    opening = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", lvs.cell]]
    ending = [k for k, line in enumerate(lines) if line.split() == [".ends", lvs.cell]]
    if len(opening) != 1 or len(ending) != 1:
        raise ExtractError(f"{lvs.devices} holds no single .subckt {lvs.cell}")
    notes = (f"Written by `python -m kuballast.own_extract {lvs.cell}`, with the schematic's port order, net "
             f"names and device names. It holds the devices and NWell bridges of the matched NWell LVS "
             f"({lvs.report}), each bridge a {MARKER} instance with its drawn w and l whose model holds its "
             f"well junction; the wiring capacitance, to the substrate ({SUBSTRATE}) and between nets, that "
             f"Magic ({SCRIPT}, the kit's tech file) finds on a copy of {gds} with its {wells} bridge wells "
             f"cut out; and one island diode for each P+ island on {PAD}, which neither extraction holds. "
             f"It needs models/kuio_nwbal.lib, the kit's cornerDIO.lib and the corner's rsh_nwell.")
    header = [f"* {lvs.cell}: own extraction with wiring capacitance"]
    header += textwrap.wrap(notes, 96, initial_indent="* ", subsequent_indent="* ", break_on_hyphens=False)
    wiring = [f"* {len(capacitors)} wiring capacitors, {femto(total(capacitors))} in all"]
    wiring += [f"C{k} {a} {b} {value * 1e15:.6g}f" for k, (a, b, value) in enumerate(capacitors)]
    return "\n".join(header + lines[opening[0]:ending[0]] + [""] + wiring + lines[ending[0]:]) + "\n"


# command line

@dataclass
class Figures:
    cut: float
    uncut: float
    ratio: float
    folded: float
    pad: float
    drains: dict[str, float]
    seconds: dict[str, float]
    warnings: list[str]
    capacitors: int
    islands: int


def extract(cell: str, gds: Path, schematic: Path, report: Path, work: Path, target: Path,
            script: Path = SCRIPT, kit_name: str = kit.DEFAULT_KIT, tell=say) -> Figures:
    """Write the own netlist of one ballasted driver at target; return its figures."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)

    # take devices, bridges and net names from the NWell LVS
    lvs = read_lvs(report, schematic, cell, work)
    tell(f"wrote {lvs.devices} with {lvs.count} devices of {report}, "
         f"{len(lvs.drains)} bridges from {lvs.drains[0]} to {lvs.drains[-1]}")
    layout = kit.read_gds(gds, ExtractError)
    top = layout.cell(cell)
    if top is None:
        raise ExtractError(f"{gds} holds no cell {cell}")
    top.flatten(-1, True)
    labels = net_labels(lvs, layout, top, kit_name)
    metals = sorted({metal for metal, _ in labels.values()}, key=kit.METAL_LAYERS.index)
    tell(f"labelled {len(labels)} schematic nets on {', '.join(metals)}")

    # extract the cut copy and the uncut layout alike
    runs, extractions, wells = {}, {}, 0
    for name, cut in (("cut", True), ("uncut", False)):
        copy = write_copy(gds, cell, labels, work / f"{name}.gds", cut, kit_name)
        if cut:
            wells = copy.wells
            tell(f"cut {copy.wells} bridge wells out of {copy.path}, and kept their "
                 f"{copy.diffusions} N+ diffusions")
        runs[name] = run = run_magic(copy.path, cell, work / name, script, kit_name)
        extractions[name] = read_magic(run, cell)
        tell(f"Magic on the {name} copy: {len(extractions[name].capacitors)} capacitors in "
             f"{run.seconds:.1f} s, substrate {extractions[name].substrate}")
        for warning in run.warnings:
            tell(f"Magic warned on the {name} copy: {warning}")

    # rename the cut copy's capacitors and compare the totals
    capacitors = schematic_capacitors(extractions["cut"], labels)
    cut, uncut = total(capacitors), total(extractions["uncut"].capacitors)
    tell(f"wiring capacitance {femto(cut)} cut against {femto(uncut)} uncut")
    ratio = check_ratio(cut, uncut)
    together = folded(capacitors, lvs.drains)
    tell(f"ratio {ratio:.4f}, within {RATIO[0]:g} to {RATIO[1]:g}; with the drains on {PAD}, as the uncut "
         f"layout joins them, {femto(together)}, ratio {together / uncut:.4f}")
    totals = net_totals(capacitors)
    drains = {drain: totals.get(drain, 0.0) for drain in lvs.drains}
    least, greatest = min(drains, key=drains.get), max(drains, key=drains.get)
    tell(f"{PAD} {femto(totals.get(PAD, 0.0))}; drains least {least} {femto(drains[least])}, "
         f"greatest {greatest} {femto(drains[greatest])}")

    # merge the capacitors into the own netlist
    merged = work / "own.spice"
    merged.write_text(compose(lvs, capacitors, gds, wells))

    # Add one diode for each P+ island. Magic gives the islands no junction
    # capacitance: with their diffusion taken out of the driver, PAD's
    # capacitance to IOVDD rose by 2.4 fF of unshielded metal instead of
    # falling by a junction, so nothing is counted twice.
    islands = probe.pad_islands(gds, cell, kit_name)
    probe.add_islands(merged, cell, PAD, ISLAND_CATHODE, islands, probe.island_note(islands, gds))
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged.read_text())
    tell(f"wrote {target} with {lvs.count} devices, {len(capacitors)} capacitors and "
         f"{len(islands)} island diodes")
    return Figures(cut, uncut, ratio, together, totals.get(PAD, 0.0), drains,
                   {name: run.seconds for name, run in runs.items()},
                   [warning for run in runs.values() for warning in run.warnings], len(capacitors), len(islands))


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m kuballast.own_extract",
                                     description="Write a ballasted driver's own netlist with its wiring capacitance.")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, help="default build/gds/CELL.gds")
    parser.add_argument("--schematic", type=Path, help="default cells/CELL.cdl")
    parser.add_argument("--lvs", type=Path, help="the NWell LVS's folder, default build/lvs/CELL")
    parser.add_argument("--work", type=Path, help="default build/extract/CELL")
    parser.add_argument("--config", type=Path, default=nwell_lvs.CONFIG,
                        help="the configuration whose extracted entry names the own netlist")
    parser.add_argument("--script", type=Path, default=SCRIPT)
    args = parser.parse_args(argv)
    cell = args.cell
    gds = args.gds or Path("build/gds") / f"{cell}.gds"
    report = (args.lvs or Path("build/lvs") / cell) / f"{cell}.lvsdb"

    start = time.monotonic()
    target = None
    try:
        target = nwell_lvs.own_netlist_path(cell, args.config)
        say(f"extracting {cell} from {gds} and {report}")
        extract(cell, gds, args.schematic or Path("cells") / f"{cell}.cdl", report,
                args.work or Path("build/extract") / cell, target, args.script)
    except (ExtractError, nwell_lvs.LvsError, probe.ProbeError, kit.KitError) as error:
        print(f"own extract: {error}", file=sys.stderr)

        # remove the NWell LVS's netlist without capacitance, so that no tool reads it as the own netlist
        if target is not None and target.is_file():
            target.unlink()
            print(f"own extract: removed {target}, which lacks the wiring capacitance", file=sys.stderr)
        return 1
    say(f"done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
