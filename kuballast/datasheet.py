# Cell datasheets

from __future__ import annotations

import argparse
import bisect
import math
import os
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path
from xml.sax.saxutils import escape

from kuballast import benches, kit, nwell_lvs, spec, specrun
from kuballast.characterize import cells, function, grid, liberty
from kuballast.characterize.cells import GROUND, POWER
from kuballast.views import libtables

COMMAND = ".venv/bin/python -m kuballast.datasheet"
DEFAULTS = {"lib": "lib", "table": "cells/cells.toml", "cdl": "cells", "limits": spec.DEFAULT_PATH}
PLOT_CORNER = "tt"

# the kit's units and thresholds must be those of the project's files for the figures to compare
KIT_ATTRIBUTES = {
    "time_unit": "1ns",
    "leakage_power_unit": "1pW",
    "capacitive_load_unit": "1,pf",
    **{f"input_threshold_pct_{edge}": grid.DELAY_PCT for edge in ("rise", "fall")},
    **{f"output_threshold_pct_{edge}": grid.DELAY_PCT for edge in ("rise", "fall")},
    **{f"slew_lower_threshold_pct_{edge}": grid.SLEW_LOWER_PCT for edge in ("rise", "fall")},
    **{f"slew_upper_threshold_pct_{edge}": grid.SLEW_UPPER_PCT for edge in ("rise", "fall")},
}

# plot size and margins, in SVG user units
WIDTH, HEIGHT = 640, 400
LEFT, RIGHT, TOP, BOTTOM = 70, 20, 40, 60
RISE_COLOUR, FALL_COLOUR = "#1f5f9f", "#b03a2e"


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    name: str
    description: str
    functions: dict[str, str]
    kit_cell: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]


@dataclass
class Side:
    """One cell, ours or the kit's, at every corner."""
    name: str
    paths: dict[str, Path]
    cells: dict[str, libtables.CellData]
    rows: dict[str, list[tuple[str, str, float]]]


@dataclass(frozen=True)
class Curve:
    label: str
    loads: tuple[float, ...]
    delays: tuple[float, ...]
    colour: str
    dashed: bool


def number(value: float) -> str:
    """Four significant digits, with trailing zeros kept."""
    if value == 0:
        return "0"
    rounded = float(f"{value:.4g}")
    decimals = max(0, 3 - math.floor(math.log10(abs(rounded))))
    text = f"{rounded:.{decimals}f}"
    return "0" if float(text) == 0 else text


def setting(value: float) -> str:
    return f"{value:g}"


def paragraph(text: str) -> list[str]:
    return textwrap.wrap(text, 76, break_long_words=False, break_on_hyphens=False) + [""]


def read_entry(table_path: Path, cdl_folder: Path, name: str) -> Entry:
    try:
        entry = cells.read_entry(name, table_path, Path(cdl_folder) / f"{name}.cdl")
    except cells.CellError as error:
        raise DatasheetError(str(error)) from None
    functions = {output: function.to_liberty(node) for output, node in entry.functions.items()}
    return Entry(name, entry.description, functions, entry.kit_cell, entry.inputs, entry.outputs)


def truth_table(text: str, inputs: tuple[str, ...]) -> list[tuple[dict[str, int], int]]:
    node = function.parse(text)
    return [(state, function.evaluate(node, state)) for state in function.states(list(inputs))]


def check_cell(cell: libtables.CellData, entry: Entry, where: Path) -> None:
    # demand the pins of the CDL
    if sorted(cell.directions) != sorted(entry.inputs + entry.outputs):
        raise DatasheetError(f"{where}: pins {sorted(cell.directions)} of {cell.name} differ from "
                             f"the ports {sorted(entry.inputs + entry.outputs)} of {entry.name}")
    for output, text in entry.functions.items():
        if output not in cell.functions:
            raise DatasheetError(f"{where}: output {output} of {cell.name} has no function")
        if truth_table(cell.functions[output], entry.inputs) != truth_table(text, entry.inputs):
            raise DatasheetError(f"{where}: {cell.name} has {output} = {cell.functions[output]}, which differs "
                                 f"from {output} = {text} of {entry.name} in the cell table")
    if not cell.leakage_states:
        raise DatasheetError(f"{where}: {cell.name} has no leakage states")


def check_conditions(library: libtables.LibraryData, corner: spec.Corner, where: Path) -> None:
    if (library.voltage, library.temperature) != (corner.vdd, corner.temp):
        raise DatasheetError(f"{where} is for {library.voltage:g} V and {library.temperature:g} C, "
                             f"but corner {corner.name} is {corner.vdd:g} V and {corner.temp:g} C")


def load_ours(path: Path, corner: spec.Corner) -> libtables.LibraryData:
    library = libtables.load(path)
    if library.name != path.stem:
        raise DatasheetError(f"{path} holds library {library.name}, expected {path.stem}")
    check_conditions(library, corner, path)
    return library


def load_kit(path: Path) -> libtables.LibraryData:
    library = libtables.load(path)

    # check the units and thresholds
    text = path.read_text()
    for key, expected in KIT_ATTRIBUTES.items():
        if not libtables.header_matches(text, key, expected):
            raise DatasheetError(f"{path}: {key} is missing or differs from {expected}, "
                                 f"which the project's files use")
    return library


def kit_source(path: Path) -> str:
    root = os.environ.get("PDK_ROOT", "")
    if root and path.is_relative_to(root):
        return f"$PDK_ROOT/{path.relative_to(root).as_posix()}"
    return path.as_posix()


def at_reference(cell: libtables.CellData, key: tuple[str, str], name: str, where: Path,
                 load: float = grid.REFERENCE_LOAD_PF) -> float:
    """A table's value at the reference slew and, unless given, the reference load."""
    tables = cell.power if name.endswith("_power") else cell.timing
    if name not in tables.get(key, {}):
        raise DatasheetError(f"{where}: {cell.name} has no {name} table for {key[0]} to {key[1]}")
    return libtables.lookup(tables[key][name], grid.REFERENCE_SLEW_NS, load)


def figures(cell: libtables.CellData, entry: Entry, where: Path) -> list[tuple[str, str, float]]:
    """Rows of label, unit and value, in the page's units."""
    arcs = [(related, output) for output in entry.outputs for related in entry.inputs]
    rows = []

    # read delay and transition at the reference point
    for kind, names in (("Delay", ("cell_rise", "cell_fall")), ("Transition", ("rise_transition", "fall_transition"))):
        for key in arcs:
            for name, edge in zip(names, ("rising", "falling")):
                rows.append((f"{kind}, {key[0]} to {key[1]}, {edge} output", "ps",
                             1000 * at_reference(cell, key, name, where)))

    # add the energy of one rising and one falling output
    for key in arcs:
        energy = sum(at_reference(cell, key, name, where) for name in ("rise_power", "fall_power"))
        rows.append((f"Internal energy, {key[0]} to {key[1]}", "fJ", 1000 * energy))

    # add pin capacitance and leakage
    for pin in entry.inputs:
        if pin not in cell.capacitance:
            raise DatasheetError(f"{where}: input {pin} of {cell.name} has no capacitance")
        rows.append((f"Input capacitance, {pin}", "fF", 1000 * cell.capacitance[pin]))
    states = list(cell.leakage_states.values())
    rows.append(("Leakage, mean of the states", "pW", sum(states) / len(states)))
    rows.append(("Leakage, greatest state", "pW", max(states)))
    return rows


def ticks(top: float) -> list[float]:
    # pick a round step that gives at most six intervals
    power = 10 ** math.floor(math.log10(top))
    step = next(factor * power for factor in (0.1, 0.2, 0.25, 0.5, 1, 2, 2.5, 5, 10) if top / (factor * power) <= 6)
    return [round(count * step, 9) for count in range(math.ceil(top / step - 1e-9) + 1)]


def svg(title: str, curves: list[Curve]) -> str:
    if min(min(c.delays) for c in curves) < 0 or max(max(c.delays) for c in curves) <= 0:
        raise DatasheetError(f"{title}: the delays must be positive to be plotted")
    x_ticks = ticks(max(max(c.loads) for c in curves))
    y_ticks = ticks(max(max(c.delays) for c in curves))
    inner_width, inner_height = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    def x(load: float) -> str:
        return f"{LEFT + inner_width * load / x_ticks[-1]:.2f}"

    def y(delay: float) -> str:
        return f"{TOP + inner_height * (1 - delay / y_ticks[-1]):.2f}"

    lines = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
        f'viewBox="0 0 {WIDTH} {HEIGHT}" font-family="sans-serif" font-size="12">',
        f'<rect x="0" y="0" width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
        f'<text x="{WIDTH / 2:.2f}" y="22" text-anchor="middle" font-size="14">{escape(title)}</text>',
    ]

    # draw the grid and tick labels
    for value in x_ticks:
        lines.append(f'<line x1="{x(value)}" y1="{y(0)}" x2="{x(value)}" y2="{y(y_ticks[-1])}" stroke="#dddddd"/>')
        lines.append(f'<text x="{x(value)}" y="{TOP + inner_height + 18}" text-anchor="middle">{value:g}</text>')
    for value in y_ticks:
        lines.append(f'<line x1="{x(0)}" y1="{y(value)}" x2="{x(x_ticks[-1])}" y2="{y(value)}" stroke="#dddddd"/>')
        lines.append(f'<text x="{LEFT - 8}" y="{float(y(value)) + 4:.2f}" text-anchor="end">{value:g}</text>')

    # draw the axes and their labels
    lines.append(f'<rect x="{LEFT}" y="{TOP}" width="{inner_width}" height="{inner_height}" '
                 f'fill="none" stroke="black"/>')
    lines.append(f'<text x="{LEFT + inner_width / 2:.2f}" y="{HEIGHT - 18}" text-anchor="middle">'
                 f'Output load (fF)</text>')
    lines.append(f'<text x="18" y="{TOP + inner_height / 2:.2f}" text-anchor="middle" '
                 f'transform="rotate(-90 18 {TOP + inner_height / 2:.2f})">Delay (ps)</text>')

    # draw each curve, with points on the solid ones
    for curve in curves:
        points = " ".join(f"{x(load)},{y(delay)}" for load, delay in zip(curve.loads, curve.delays))
        dash = ' stroke-dasharray="6 4"' if curve.dashed else ""
        lines.append(f'<polyline points="{points}" fill="none" stroke="{curve.colour}" stroke-width="2"{dash}/>')
        if not curve.dashed:
            lines += [f'<circle cx="{x(load)}" cy="{y(delay)}" r="3" fill="{curve.colour}"/>'
                      for load, delay in zip(curve.loads, curve.delays)]

    # draw the legend in the empty upper left corner
    left, top = LEFT + 12, TOP + 12
    width = 24 + 7 * max(len(curve.label) for curve in curves)
    lines.append(f'<rect x="{left}" y="{top}" width="{width}" height="{18 * len(curves) + 8}" '
                 f'fill="white" stroke="#999999"/>')
    for position, curve in enumerate(curves):
        row = top + 16 + 18 * position
        dash = ' stroke-dasharray="6 4"' if curve.dashed else ""
        lines.append(f'<line x1="{left + 8}" y1="{row - 4}" x2="{left + 38}" y2="{row - 4}" '
                     f'stroke="{curve.colour}" stroke-width="2"{dash}/>')
        lines.append(f'<text x="{left + 46}" y="{row}">{escape(curve.label)}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def heading(text: str, underline: str) -> list[str]:
    return [text, underline * len(text), ""]


def list_table(header: list[str], rows: list[list[str]], widths: list[int], title: str = "") -> list[str]:
    lines = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1",
             f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines + [""]


def join(words: list[str]) -> str:
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def page(entry: Entry, corners: list[spec.Corner], ours: Side, kits: Side, sources: dict, command: str) -> str:
    name, kit_name = entry.name, entry.kit_cell
    first = corners[0].name
    supplies = join([f"{setting(c.vdd)} V at {c.name}" for c in corners])
    lines = heading(name, "=")

    # describe the design
    functions = join([f"``{o} = {entry.functions[o]}``" for o in entry.outputs])
    lines += paragraph(f"{name} is a row cell of kuballast ({entry.description}). Its output is {functions}. "
                       f"You place it in the rows of the kit's sg13g2_stdcell library, which it abuts, and it "
                       f"works on the core supply VDD with ground VSS. Its nearest kit cell is {kit_name}, and "
                       f"this page sets the two side by side.")

    # list the ports
    lines += heading("Ports", "-")
    rows = [[p, "input", "Logic input"] for p in entry.inputs]
    rows += [[p, "output", f"Output, ``{p} = {entry.functions[p]}``"] for p in entry.outputs]
    rows += [[POWER, "power", f"Core supply, {supplies}"], [GROUND, "ground", "Ground"]]
    lines += list_table(["Name", "Direction", "Description"], rows, [15, 15, 70])

    # give the function as a truth table
    lines += heading("Function", "-")
    lines += paragraph(f"The output follows {functions}, in Liberty notation. The truth table gives every "
                       f"input state.")
    columns = [truth_table(entry.functions[o], entry.inputs) for o in entry.outputs]
    rows = [[str(outcomes[0][0][p]) for p in entry.inputs] + [str(value) for _, value in outcomes]
            for outcomes in zip(*columns)]
    lines += list_table(list(entry.inputs + entry.outputs), rows, [10] * len(entry.inputs + entry.outputs))

    # compare the areas
    lines += heading("Area", "-")
    area, kit_area = ours.cells[first].area, kits.cells[first].area
    lines += paragraph(f"{name} takes {number(area)} µm² and {kit_name} takes {number(kit_area)} µm². Both "
                       f"figures are the area attribute of the Liberty files.")

    # compare the figures at each corner
    lines += heading(f"Figures beside {kit_name}", "-")
    lines += paragraph(f"The tables give the figures of {name} beside those of {kit_name} at each corner of "
                       f"the specification. Each timing and energy figure is read from the Liberty tables at "
                       f"an input slew of {setting(1000 * grid.REFERENCE_SLEW_NS)} ps and an output load of "
                       f"{setting(1000 * grid.REFERENCE_LOAD_PF)} fF, by bilinear interpolation between the "
                       f"table entries, as a timing tool reads them. Delay runs from {grid.DELAY_PCT} % of the "
                       f"input swing to {grid.DELAY_PCT} % of the output swing. Transition is the time that "
                       f"the output takes from {grid.SLEW_LOWER_PCT} % to {grid.SLEW_UPPER_PCT} % of its swing.")
    lines += paragraph("Internal energy is the sum of the arc's rise_power and fall_power tables. It is the "
                       "energy that the cell takes for one rising and one falling output, without the energy "
                       "that charges the load.")
    lines += paragraph("Leakage is given in two ways. The mean of the states is the mean leakage over the "
                       "input states, and both the kit's and kuballast's Liberty files give it as "
                       "cell_leakage_power. The greatest state is the leakage of the worst input state, which "
                       "you can read from the leakage_power group of that state.")
    for corner in corners:
        lines += heading(f"Figures at {corner.name}, {setting(corner.vdd)} V and {setting(corner.temp)} °C", "~")
        rows = [[label, unit, number(value), number(kit_value)]
                for (label, unit, value), (_, _, kit_value) in zip(ours.rows[corner.name], kits.rows[corner.name])]
        lines += list_table(["Figure", "Unit", name, kit_name], rows, [46, 10, 22, 22])

    # show the plot
    related, output = entry.inputs[0], entry.outputs[0]
    lines += heading("Delay against load", "-")
    lines += paragraph(f"The plot shows the delay from {related} to {output} at {PLOT_CORNER} with an input "
                       f"slew of {setting(1000 * grid.REFERENCE_SLEW_NS)} ps, over the loads of the "
                       f"characterisation grid from {setting(1000 * grid.LOADS_PF[0])} fF to "
                       f"{setting(1000 * grid.LOADS_PF[-1])} fF. The solid lines with points are {name} at the "
                       f"grid's loads. The dashed lines are {kit_name}, interpolated at the same loads.")
    lines += [f".. image:: {name}_delay.svg",
              f"   :alt: Delay of {name} and {kit_name} from {related} to {output} against output load "
              f"at {PLOT_CORNER}", ""]

    # name the command and inputs
    lines += heading("How this page is made", "-")
    lines += paragraph("This page is generated, and you must not edit it, because the next run overwrites "
                       "it. Change the inputs instead, and run the command again.")
    lines += ["::", "", f"   {command}", ""]
    lines += paragraph("The command reads these files:")
    lines += [f"- ``{path}``, {about}" for path, about in sources.items()]
    return "\n".join(lines) + "\n"


def build_rows(names: list[str], lib: Path, table_path: Path, cdl: Path, limits_path: Path,
               options: str) -> dict[str, str]:
    """Text of every row cell's page and plot, by file name."""

    # read the cells' entries and the corners
    entries = [read_entry(table_path, cdl, name) for name in names]
    limits = spec.load(limits_path)
    plot_corner = limits.corner(PLOT_CORNER)

    # read our libraries, then the kit's
    our_paths = {c.name: Path(lib) / f"{liberty.library_name(c)}.lib" for c in limits.corners}
    ours = {c.name: load_ours(our_paths[c.name], c) for c in limits.corners}
    kit_paths = {c.name: kit.stdcell_liberty(c.process, c.vdd, c.temp) for c in limits.corners}
    kits = {}
    for corner in limits.corners:
        kits[corner.name] = load_kit(kit_paths[corner.name])
        check_conditions(kits[corner.name], corner, kit_paths[corner.name])

    files = {}
    for entry in entries:
        sides = (Side(entry.name, our_paths, {}, {}), Side(entry.kit_cell, kit_paths, {}, {}))

        # pick the cell from each library and read its figures
        for corner in limits.corners:
            for side, library in zip(sides, (ours, kits)):
                cell = libtables.cell(library[corner.name], side.name)
                check_cell(cell, entry, side.paths[corner.name])
                side.cells[corner.name] = cell
                side.rows[corner.name] = figures(cell, entry, side.paths[corner.name])

        # draw delay against load at the plot corner
        key = (entry.inputs[0], entry.outputs[0])
        loads = tuple(1000 * load for load in grid.LOADS_PF)
        curves = []
        for side, dashed in zip(sides, (False, True)):
            cell, where = side.cells[plot_corner.name], side.paths[plot_corner.name]
            for name, edge, colour in (("cell_rise", "rising", RISE_COLOUR), ("cell_fall", "falling", FALL_COLOUR)):
                delays = tuple(1000 * at_reference(cell, key, name, where, load) for load in grid.LOADS_PF)
                curves.append(Curve(f"{side.name}, {edge} output", loads, delays, colour, dashed))
        title = (f"{entry.name}, {key[0]} to {key[1]} at {plot_corner.name}, "
                 f"{setting(1000 * grid.REFERENCE_SLEW_NS)} ps input slew")
        files[f"{entry.name}_delay.svg"] = svg(title, curves)

        # write the page
        sources = {
            **{our_paths[c.name].as_posix(): f"kuballast's Liberty file at {c.name}" for c in limits.corners},
            Path(table_path).as_posix(): "for the description, function and nearest kit cell",
            (Path(cdl) / f"{entry.name}.cdl").as_posix(): "for the ports",
            Path(limits_path).as_posix(): "for the corners",
            **{kit_source(kit_paths[c.name]): f"the kit's Liberty file at {c.name}" for c in limits.corners},
        }
        command = f"{COMMAND} {entry.name}{options}"
        files[f"{entry.name}.rst"] = page(entry, limits.corners, *sides, sources, command)
    return files


# pad drivers

DRIVER_DEFAULTS = {"lef": "lef", "figures": "doc/cells/{cell}_figures.csv", "config": str(nwell_lvs.CONFIG),
                   "pending": "signoff/pending"}
WAVES_FILE = benches.TOGGLE_WAVE

# the least distance between two kept points of a plotted trace, in SVG user units
SVG_STEP = 1.0
CORNER_COLOURS = ("#1f5f9f", "#b03a2e", "#2e7d32")
THRESHOLD_COLOUR = "#555555"

# the slot's decode of data A and enable OE into the gate signals, with the predriver of each
DECODE_INPUTS = ("OE", "A")
DECODE = {"PGATE": ("!(A&OE)", "kuio_pre_nand2"), "NGATE": ("!(A|!OE)", "kuio_pre_nor2")}
SIGNAL_ROLES = {
    "PAD": "Pad, driven to IOVDD or IOVSS, or left in Z",
    "PGATE": "Gate of the output PMOS at vddio level, from kuio_ls_up_hi. Low turns the PMOS on",
    "NGATE": "Gate of the output NMOS at vddio level, from kuio_ls_up. High turns the NMOS on",
}

# the checks that stand in for signoff's items of the driver, by pending item
STAND_INS = (
    ("lvs:{cell}", "the NWell LVS of kuballast.nwell_lvs (make nwell_lvs)"),
    ("pex:{cell}", "the own extraction of kuballast.own_extract (make own_extract)"),
    ("logic:{cell}/*", "the logic stand-in of kuballast.standins (make standins)"),
    ("arcs:{cell}/*", "the arcs stand-in of kuballast.standins (make standins)"),
    ("spec:toggle_{variant}", "the runner's bench toggle_{variant} (make spec)"),
    ("spec:zstate_{variant}", "the runner's bench zstate_{variant} (make spec)"),
    ("spec:ballast_spread_{variant}", "the ballast check (make ballast) and the runner's bench ballast (make spec)"),
)

# the bench figures that the page shows, in its order; the runner may print more
TOGGLE_SHOWN = ("swing_pct", "high_pct", "low_pct", "rise_ns", "fall_ns", "delay_rise_ns", "delay_fall_ns",
                "max_toggle_mhz", "max_swing_pct", "max_high_pct", "max_low_pct")
ZSTATE_SHOWN = ("iovdd_ua", "iovdd_from_high_ua", "iovdd_from_low_ua", "pad_0v_ua", "pad_vddio_ua", "open_high_v",
                "open_low_v")

# toggle plot size and margins, with the legend in the top margin
TOGGLE_WIDTH, TOGGLE_HEIGHT = 640, 420
TOGGLE_LEFT, TOGGLE_RIGHT, TOGGLE_TOP, TOGGLE_BOTTOM = 70, 20, 64, 56

NUMBER_WORDS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten", "eleven",
                "twelve")


@dataclass(frozen=True)
class Fingers:
    bridges: int
    nmos_model: str
    pmos_model: str


@dataclass(frozen=True)
class DriverBenches:
    """The benches of a driver and the rows that they answer, as the specification names them."""
    variant: str
    toggle: str
    zstate: str
    drive: str
    ballast: str
    toggle_row: spec.Limit
    zstate_row: spec.Limit
    ballast_row: spec.Limit


@dataclass(frozen=True)
class Trace:
    label: str
    colour: str
    periods: tuple[float, ...]
    percent: tuple[float, ...]


def in_words(count: int) -> str:
    return NUMBER_WORDS[count] if count < len(NUMBER_WORDS) else str(count)


def is_driver(table: dict, name: str) -> bool:
    entry = table.get(name)
    return isinstance(entry, dict) and "three_state" in entry


def output_fingers(path: Path, cell: str) -> Fingers:
    """The bridges of a driver's CDL and the finger pair behind each."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    bridge_model = kit.BRIDGE_MODEL.stem

    # cut out the cell's body
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise DatasheetError(f"{path}: no .SUBCKT {cell} with its .ENDS")
    lines = [line.split() for line in match.group(0).splitlines()[1:-1] if line.strip() and line[0] not in "*+"]

    # find the bridges to PAD, then the devices whose drains they take
    drains = [words[1] for words in lines if len(words) > 4 and words[4] == bridge_model and words[2] == "PAD"]
    if not drains:
        raise DatasheetError(f"{path}: {cell} holds no {bridge_model} bridge to PAD")
    models = {"nmos": set(), "pmos": set()}
    counts = {"nmos": 0, "pmos": 0}
    for words in lines:
        if words[0][:1].upper() != "M" or len(words) < 6 or words[1] not in drains:
            continue
        kind = next((kind for kind in models if kind in words[5].lower()), None)
        if kind is None:
            raise DatasheetError(f"{path}: {words[0]} on {words[1]} is neither NMOS nor PMOS ({words[5]})")
        models[kind].add(words[5])
        counts[kind] += 1
    paired = counts["nmos"] == counts["pmos"] == len(drains)
    if not paired or any(len(found) != 1 for found in models.values()):
        raise DatasheetError(f"{path}: {cell} has {len(drains)} bridges, {counts['nmos']} NMOS and {counts['pmos']} "
                             f"PMOS fingers on their drains, but the page needs one NMOS and one PMOS finger of "
                             f"one model each behind every bridge")
    return Fingers(len(drains), models["nmos"].pop(), models["pmos"].pop())


def pending_items(path: Path) -> set[str]:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the pending list ({error.strerror})") from None
    return {line.split()[0] for line in text.splitlines() if line.strip()}


def driver_benches(limits: spec.Spec, cell: str) -> DriverBenches:
    try:
        variant = benches.variant(cell)
    except benches.BenchError as error:
        raise DatasheetError(str(error)) from None
    rows = [limits.limit(f"{kind}_{variant}") for kind in ("toggle", "zstate", "ballast_spread")]
    for row, bound in zip(rows, ("min", "max", "max")):
        if getattr(row, bound) is None:
            raise DatasheetError(f"{limits.path}: row {row.name} has no {bound}, which the page states")
    toggle, zstate, ballast = (row.figure.partition(".")[0] for row in rows)
    return DriverBenches(variant, toggle, zstate, f"drive_{variant}", ballast, *rows)


def needed_figures(found: DriverBenches) -> dict[str, tuple[str, ...]]:
    """Every figure that the page reads, by bench."""
    toggle = ("ref_mhz", *TOGGLE_SHOWN)
    kits = [prefix for prefix, _ in benches.KIT_CELLS]
    return {
        found.toggle: toggle,
        found.zstate: ZSTATE_SHOWN,
        found.drive: (*benches.DRIVE_POINTS,
                      *(f"{prefix}_{name}" for prefix in kits for name in benches.DRIVE_POINTS + toggle),
                      *(f"ratio_{prefix}_{name[:-3]}" for prefix in kits for name in benches.DRIVE_POINTS)),
        found.ballast: (found.ballast_row.figure.partition(".")[2],
                        *(f"{found.variant}_{name}" for name in benches.BALLAST_FIGURES)),
    }


def read_figures(path: Path, found: DriverBenches, corners: list[spec.Corner]) -> dict[tuple[str, str, str], float]:
    """The bench figures of a driver at every corner; a missing, failing or inconsistent one fails."""
    values = specrun.read_values(path)
    for (bench, corner, figure), value in values.items():
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {bench}.{figure} at {corner} is {value:g}, not a finite number")

    # demand every corner, then every figure
    for corner in corners:
        if not any(key[1] == corner.name for key in values):
            raise DatasheetError(f"{path} holds no figures at {corner.name}")
    missing = [f"{bench}.{figure} at {corner.name}" for corner in corners
               for bench, names in needed_figures(found).items() for figure in names
               if (bench, corner.name, figure) not in values]
    if missing:
        raise DatasheetError(f"{path} lacks {len(missing)} figures: {', '.join(missing[:6])}"
                             + (" and more" if len(missing) > 6 else ""))

    for corner in corners:
        def value(bench: str, figure: str) -> float:
            return values[(bench, corner.name, figure)]

        # hold each row's figure to its limit, as the runner did
        for row in (found.toggle_row, found.zstate_row, found.ballast_row):
            bench, _, figure = row.figure.partition(".")
            reason = specrun.judge_value(value(bench, figure), row)
            if reason:
                raise DatasheetError(f"{path}: {bench}.{figure} at {corner.name} misses row {row.name} "
                                     f"({reason}), and the page states only figures that meet their rows")

        # check the reference rate and the ratios against the figures beside them
        reference = found.toggle_row.min
        for bench, figure in ((found.toggle, "ref_mhz"),
                              *((found.drive, f"{prefix}_ref_mhz") for prefix, _ in benches.KIT_CELLS)):
            if abs(value(bench, figure) - reference) > 1e-6 * reference:
                raise DatasheetError(f"{path}: {bench}.{figure} at {corner.name} is {value(bench, figure):g}, "
                                     f"not the rate {reference:g} of row {found.toggle_row.name}")
        for prefix, _ in benches.KIT_CELLS:
            for point in benches.DRIVE_POINTS:
                ratio = value(found.drive, f"ratio_{prefix}_{point[:-3]}")
                kit_value = value(found.drive, f"{prefix}_{point}")
                ours = value(found.drive, point)
                if kit_value <= 0 or abs(ratio * kit_value - ours) > 1e-4 * abs(ours):
                    raise DatasheetError(f"{path}: {found.drive}.ratio_{prefix}_{point[:-3]} at {corner.name} is "
                                         f"{ratio:g}, not {point} over {prefix}_{point}")
    return values


def check_driver_cell(cell: libtables.CellData, block: cells.BlockSpec, where: Path) -> None:
    # demand the pins, supplies, function and three-state condition of the cell table
    expected = {**{pin: "input" for pin in block.inputs}, **{pin: "output" for pin in block.outputs}}
    if cell.directions != expected:
        raise DatasheetError(f"{where}: pins {cell.directions} of {cell.name} differ from {expected} of the "
                             f"cell table and CDL")
    if sorted(cell.pg_pins) != sorted((block.power, block.ground)):
        raise DatasheetError(f"{where}: {cell.name} has supply pins {list(cell.pg_pins)}, not {block.power} "
                             f"and {block.ground}")
    for output in block.outputs:
        for kind, ours, theirs in (("function", block.functions, cell.functions),
                                   ("three_state", block.three_state, cell.three_state)):
            if output not in theirs:
                raise DatasheetError(f"{where}: output {output} of {cell.name} has no {kind}")
            text = function.to_liberty(ours[output])
            if truth_table(theirs[output], block.inputs) != truth_table(text, block.inputs):
                raise DatasheetError(f"{where}: {cell.name} has {kind} {output} = {theirs[output]}, which differs "
                                     f"from {text} in the cell table")

    # take the outline's area from the LEF view
    if abs(cell.area - block.area_um2) > 1e-6 * block.area_um2:
        raise DatasheetError(f"{where}: {cell.name} has an area of {cell.area:g} µm², but its LEF outline "
                             f"takes {block.area_um2:g} µm²")


def check_supply_level(path: Path, block: cells.BlockSpec, corner: spec.Corner) -> None:
    level = getattr(corner, block.level)
    match = re.search(rf"^\s*voltage_map\s*\(\s*{re.escape(block.power)}\s*,\s*([^)\s]+)\s*\)\s*;",
                      path.read_text(), re.MULTILINE)
    if match is None:
        raise DatasheetError(f"{path} maps no voltage to {block.power}")
    try:
        mapped = float(match.group(1))
    except ValueError:
        raise DatasheetError(f"{path}: voltage_map of {block.power} is '{match.group(1)}', not a number") from None
    if mapped != level:
        raise DatasheetError(f"{path} maps {block.power} to {mapped:g} V, but {block.level} at {corner.name} "
                             f"is {level:g} V")


def at_block_reference(tables: dict, name: str, where: str) -> float:
    if name not in tables:
        raise DatasheetError(f"{where} has no {name} table")
    return libtables.lookup(tables[name], grid.BLOCK_REFERENCE_SLEW_NS, grid.BLOCK_REFERENCE_LOAD_PF)


def paired_arcs(cell: libtables.CellData, block: cells.BlockSpec, where: Path) -> list[tuple[str, ...]]:
    """The pins whose data-edge arcs are reported together: all at once when their tables agree."""
    output = block.outputs[0]
    keys = [(pin, output) for pin in block.together]
    for key in keys:
        if key not in cell.timing:
            raise DatasheetError(f"{where}: {cell.name} has no combinational arc from {key[0]} to {key[1]}")
    if all(cell.timing[key] == cell.timing[keys[0]] for key in keys):
        return [tuple(block.together)]
    return [(pin,) for pin in block.together]


def liberty_figures(cell: libtables.CellData, block: cells.BlockSpec, groups: list[tuple[str, ...]],
                    where: Path) -> list[tuple[str, str, float]]:
    """Rows of label, unit and value of the driver's Liberty cell at the reference point."""
    output = block.outputs[0]
    rows = []

    # read the data edge of each group of pins
    for pins in groups:
        source = "" if len(groups) == 1 else f" from {pins[0]}"
        tables = cell.timing[(pins[0], output)]
        label = f"{cell.name} {pins[0]} to {output}"
        for kind, names in (("Delay", ("cell_rise", "cell_fall")),
                            ("Transition", ("rise_transition", "fall_transition"))):
            for name, edge in zip(names, ("rising", "falling")):
                rows.append((f"{kind}, data edge{source}, {output} {edge}", "ns",
                             at_block_reference(tables, name, f"{where}: {label}")))

    # read each move into and out of Z
    moves = {("enable", "cell_rise"): "Z to 1", ("enable", "cell_fall"): "Z to 0",
             ("disable", "cell_fall"): "1 to Z", ("disable", "cell_rise"): "0 to Z"}
    for kind in ("enable", "disable"):
        found = 0
        for pin in block.inputs:
            tables = cell.tristate_timing.get((pin, output, f"three_state_{kind}"), {})
            for name in ("cell_rise", "cell_fall"):
                if name in tables:
                    found += 1
                    rows.append((f"{kind.capitalize()} from {pin}, {moves[(kind, name)]}", "ns",
                                 at_block_reference(tables, name, f"{where}: {cell.name} {pin} {kind}")))
        if not found:
            raise DatasheetError(f"{where}: {cell.name} has no three_state_{kind} arc to {output}")

    # add the energy of both pins' halves of one rising and one falling edge
    energy = 0.0
    for pin in block.together:
        key = (pin, output)
        if key not in cell.power:
            raise DatasheetError(f"{where}: {cell.name} has no internal_power from {pin}")
        energy += sum(at_block_reference(cell.power[key], name, f"{where}: {cell.name} {pin} internal_power")
                      for name in ("rise_power", "fall_power"))
    rows.append(("Internal energy, one rising and one falling edge", "pJ", energy))

    # add the pin capacitances and the leakage of each legal state
    for pin in block.inputs:
        if pin not in cell.capacitance:
            raise DatasheetError(f"{where}: input {pin} of {cell.name} has no capacitance")
        rows.append((f"Input capacitance, {pin}", "fF", 1000 * cell.capacitance[pin]))
    if output not in cell.capacitance:
        raise DatasheetError(f"{where}: output {output} of {cell.name} has no capacitance")
    rows.append((f"{output} capacitance, driver in Z", "fF", 1000 * cell.capacitance[output]))
    for state in block.legal_states():
        when = function.when(state)
        if when not in cell.leakage_states:
            raise DatasheetError(f"{where}: {cell.name} has no leakage_power when {when}")
        rows.append((f"Leakage, {output} {pad_state(block, state)} ({when})", "pW", cell.leakage_states[when]))
    return rows


def pad_state(block: cells.BlockSpec, state: dict[str, int]) -> str:
    output = block.outputs[0]
    if block.floats(output, state):
        return "in Z"
    return f"driven {function.evaluate(block.functions[output], state)}"


def decode_rows(block: cells.BlockSpec) -> list[list[str]]:
    """The slot's data and enable through the gate signals to the output devices and PAD."""
    output = block.outputs[0]
    if sorted(DECODE) != sorted(block.inputs):
        raise DatasheetError(f"{block.name} has inputs {list(block.inputs)}, and the slot's decode drives "
                             f"{sorted(DECODE)}")
    nodes = {pin: function.parse(text) for pin, (text, _) in DECODE.items()}
    rows = []
    for enables in function.states(list(DECODE_INPUTS)):
        gates = {pin: function.evaluate(node, enables) for pin, node in nodes.items()}
        if not function.evaluate(block.legal, gates):
            raise DatasheetError(f"the slot's decode makes the illegal state {function.when(gates)} of {block.name}")

        # demand that PAD follows A while OE is high and floats while it is low
        floating = block.floats(output, gates)
        value = None if floating else function.evaluate(block.functions[output], gates)
        if (floating, value) != ((False, enables["A"]) if enables["OE"] else (True, None)):
            raise DatasheetError(f"{block.name} gives {output} = {'Z' if floating else value} at OE={enables['OE']} "
                                 f"and A={enables['A']}, where the slot needs "
                                 f"{enables['A'] if enables['OE'] else 'Z'}")
        devices = ["on" if value == 1 else "off", "on" if value == 0 else "off"]
        rows.append([str(enables[pin]) for pin in DECODE_INPUTS] + [str(gates[pin]) for pin in block.inputs]
                    + devices + ["Z" if floating else str(value)])
    return rows


def read_waves(path: Path) -> tuple[list[float], list[float]]:
    """Time and PAD of an ngspice wrdata file of v(din) and v(pad); a garbled file fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the waveforms ({error.strerror})") from None
    times, pads = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise DatasheetError(f"{path}:{number}: expected 4 columns (time, v(din), time, v(pad)), "
                                 f"found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{line.strip()}' is not 4 numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}:{number}: '{line.strip()}' is not 4 finite numbers")
        if values[0] != values[2]:
            raise DatasheetError(f"{path}:{number}: the two time columns differ")
        if times and values[0] < times[-1]:
            raise DatasheetError(f"{path}:{number}: time runs backwards")
        times.append(values[0])
        pads.append(values[3])
    if len(times) < 2:
        raise DatasheetError(f"{path} holds {len(times)} time points, too few for a waveform")
    return times, pads


def window_trace(times: list[float], pads: list[float], period: float, vddio: float, label: str,
                 colour: str) -> Trace:
    """PAD over the checked periods, in periods and in % of vddio, cut by interpolation at both ends."""
    first, last = benches.SETTLING_PERIODS, benches.SETTLING_PERIODS + benches.CHECKED_PERIODS

    def at(point: float) -> float:
        k = min(max(bisect.bisect_left(times, point * period), 1), len(times) - 1)
        t0, t1 = times[k - 1], times[k]
        share = 0.0 if t1 == t0 else (point * period - t0) / (t1 - t0)
        return pads[k - 1] + (pads[k] - pads[k - 1]) * share

    inside = [(t / period, pad) for t, pad in zip(times, pads) if first < t / period < last]
    points = [(float(first), at(first)), *inside, (float(last), at(last))]
    return Trace(label, colour, tuple(p for p, _ in points), tuple(100 * v / vddio for _, v in points))


def toggle_svg(title: str, traces: list[Trace], description: str) -> str:
    first, last = benches.SETTLING_PERIODS, benches.SETTLING_PERIODS + benches.CHECKED_PERIODS
    low = min(0, 20 * math.floor(min(min(t.percent) for t in traces) / 20))
    high = max(100, 20 * math.ceil(max(max(t.percent) for t in traces) / 20))
    inner_width = TOGGLE_WIDTH - TOGGLE_LEFT - TOGGLE_RIGHT
    inner_height = TOGGLE_HEIGHT - TOGGLE_TOP - TOGGLE_BOTTOM

    def x(period: float) -> float:
        return TOGGLE_LEFT + inner_width * (period - first) / (last - first)

    def y(percent: float) -> float:
        return TOGGLE_TOP + inner_height * (high - percent) / (high - low)

    lines = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{TOGGLE_WIDTH}" height="{TOGGLE_HEIGHT}" '
        f'viewBox="0 0 {TOGGLE_WIDTH} {TOGGLE_HEIGHT}" font-family="sans-serif" font-size="12">',
        f"<desc>{escape(description)}</desc>",
        f'<rect x="0" y="0" width="{TOGGLE_WIDTH}" height="{TOGGLE_HEIGHT}" fill="white"/>',
        f'<text x="{TOGGLE_WIDTH / 2:.2f}" y="22" text-anchor="middle" font-size="14">{escape(title)}</text>',
    ]

    # draw the grid and tick labels
    for period in range(first, last + 1):
        lines.append(f'<line x1="{x(period):.2f}" y1="{y(low):.2f}" x2="{x(period):.2f}" y2="{y(high):.2f}" '
                     f'stroke="#dddddd"/>')
        lines.append(f'<text x="{x(period):.2f}" y="{TOGGLE_TOP + inner_height + 18}" '
                     f'text-anchor="middle">{period}</text>')
    for percent in range(low, high + 1, 20):
        lines.append(f'<line x1="{x(first):.2f}" y1="{y(percent):.2f}" x2="{x(last):.2f}" y2="{y(percent):.2f}" '
                     f'stroke="#dddddd"/>')
        lines.append(f'<text x="{TOGGLE_LEFT - 8}" y="{y(percent) + 4:.2f}" text-anchor="end">{percent}</text>')

    # draw the levels between which the edge times run
    for fraction in (benches.EDGE_LOW, benches.EDGE_HIGH):
        percent = 100 * fraction
        lines.append(f'<line x1="{x(first):.2f}" y1="{y(percent):.2f}" x2="{x(last):.2f}" y2="{y(percent):.2f}" '
                     f'stroke="{THRESHOLD_COLOUR}" stroke-dasharray="6 4"/>')
        lines.append(f'<text x="{x(last) - 6:.2f}" y="{y(percent) - 4:.2f}" text-anchor="end" '
                     f'fill="{THRESHOLD_COLOUR}">{percent:g} %</text>')

    # draw the axes and their labels
    lines.append(f'<rect x="{TOGGLE_LEFT}" y="{TOGGLE_TOP}" width="{inner_width}" height="{inner_height}" '
                 f'fill="none" stroke="black"/>')
    lines.append(f'<text x="{TOGGLE_LEFT + inner_width / 2:.2f}" y="{TOGGLE_HEIGHT - 16}" text-anchor="middle">'
                 f'Time (periods of the highest passing rate)</text>')
    lines.append(f'<text x="18" y="{TOGGLE_TOP + inner_height / 2:.2f}" text-anchor="middle" '
                 f'transform="rotate(-90 18 {TOGGLE_TOP + inner_height / 2:.2f})">PAD (% of vddio)</text>')

    # draw each corner, keeping a point only where it lies a pixel from the last one kept
    for trace in traces:
        points, kept = [], None
        for period, percent in zip(trace.periods, trace.percent):
            here = (x(period), y(percent))
            if kept is None or math.hypot(here[0] - kept[0], here[1] - kept[1]) >= SVG_STEP:
                points.append(f"{here[0]:.1f},{here[1]:.1f}")
                kept = here
        lines.append(f'<polyline points="{" ".join(points)}" fill="none" stroke="{trace.colour}" '
                     f'stroke-width="1.5"/>')

    # draw the legend in one row above the plot
    left = TOGGLE_LEFT
    for trace in traces:
        lines.append(f'<line x1="{left}" y1="42" x2="{left + 30}" y2="42" stroke="{trace.colour}" '
                     f'stroke-width="2"/>')
        lines.append(f'<text x="{left + 38}" y="46">{escape(trace.label)}</text>')
        left += 60 + 7 * len(trace.label)
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def source_list(sources: dict[str, str]) -> list[str]:
    return [f"- ``{path}``, {about}" for path, about in sources.items()]


def driver_page(block: cells.BlockSpec, directions: dict[str, str], fingers: Fingers, corners: list[spec.Corner],
                found: DriverBenches, values: dict, liberty_rows: dict[str, list[tuple[str, str, float]]],
                paired: bool, size: tuple[float, float], kit_size: tuple[float, float], ratings: dict[str, float],
                netlist: Path, library_prefix: str, sources: dict[str, str], command: str, plot_command: str,
                waves_pattern: str) -> str:
    name, kit_name = block.name, block.kit_cell
    output = block.outputs[0]
    kit_names = [cell for _, cell in benches.KIT_CELLS]
    level = block.level
    swing = spec.TOGGLE_SWING_FRACTION * 100
    low, high = 100 * benches.EDGE_LOW, 100 * benches.EDGE_HIGH
    edge_ns = spec.TOGGLE_GATE_EDGE_S * 1e9
    reference = found.toggle_row.min
    checked = (benches.SETTLING_PERIODS + 1, benches.SETTLING_PERIODS + benches.CHECKED_PERIODS)
    runner = f"python -m kuballast.specrun {name}"
    count = in_words(fingers.bridges)
    lines = heading(name, "=")

    def figure(bench: str, corner: spec.Corner, key: str) -> float:
        return values[(bench, corner.name, key)]

    # describe the design
    lines += paragraph(f"{name} is a pad-pitch block of kuballast ({block.description}). It sits at the pad edge "
                       f"of a GPIO slot and drives {output} from the I/O supply {block.power} and its ground "
                       f"{block.ground}. Its gate inputs {join(list(block.inputs))} swing between 0 V and "
                       f"{level}, because the slot's level shifters drive them from the core. "
                       f"{count.capitalize()} {fingers.nmos_model} and {count} {fingers.pmos_model} fingers pair "
                       f"up on {count} drain nets, and each drain net reaches {output} only through its own "
                       f"NWell ballast bridge.")
    lines += paragraph(f"Driver block {name} describes the design, its layout and its checks. This page gives "
                       f"the figures that you need to use the driver, beside those of the kit's {kit_name}, which "
                       f"it replaces, and {join([cell for cell in kit_names if cell != kit_name])}.")

    # list the ports
    lines += heading("Ports", "-")
    supplies = join([f"{setting(getattr(c, level))} V at {c.name}" for c in corners])
    rows = []
    for port in block.ports:
        if port == block.power:
            rows.append([port, "power", f"I/O supply, {supplies}"])
        elif port == block.ground:
            rows.append([port, "ground", "I/O ground"])
        else:
            rows.append([port, directions[port], SIGNAL_ROLES[port]])
    lines += list_table(["Name", "Direction", "Description"], rows, [15, 15, 70])
    lines += paragraph(f"The CDL marks {output} bidirectional, as the slot's net is. The Liberty view gives it as "
                       f"a three-state output, because the driver only drives {output} or leaves it in Z.")

    # give the decode from the slot's data and enable
    lines += heading("Function", "-")
    lines += paragraph(f"{output} follows ``{output} = {function.to_liberty(block.functions[output])}`` and "
                       f"floats in Z while ``{function.to_liberty(block.three_state[output])}``, in Liberty "
                       f"notation. In a GPIO slot the predrivers "
                       f"{join([DECODE[pin][1] for pin in block.inputs])} make the gate signals from the data "
                       f"input A and the output enable OE, as "
                       f"{join([f'``{pin} = {DECODE[pin][0]}``' for pin in block.inputs])}, and the level "
                       f"shifters take them to {level}. The table gives every state of A and OE.")
    lines += list_table([*DECODE_INPUTS, *block.inputs, "PMOS", "NMOS", output], decode_rows(block),
                        [10, 10, 14, 14, 14, 14, 14])
    illegal = [" with ".join(f"{pin} {'high' if state[pin] else 'low'}" for pin in block.inputs)
               for state in function.states(list(block.inputs)) if not function.evaluate(block.legal, state)]
    lines += paragraph(f"{join(illegal)} is illegal (the legal states are "
                       f"``{function.to_liberty(block.legal)}``), and the decode "
                       f"never makes it. Two gate drivers on {block.power} interlock the output devices. The PMOS "
                       f"turns on only once the NMOS gate is low, and the NMOS only once the PMOS gate is high, so "
                       f"the driver breaks before it makes on every data edge. In the illegal state the gate "
                       f"drivers form a latch that keeps one output device on and never both.")
    lines += paragraph(f"The pad is not fail-safe. The P+ islands on {output} form a diode to {block.power}, so "
                       f"{output} above {block.power} forward-biases them, also while {block.power} is off. You "
                       f"must not drive {output} above {block.power}.")

    # compare the outlines
    lines += heading("Outline", "-")
    rows = [[cell, setting(width), setting(height), number(width * height)]
            for cell, (width, height) in ((name, size), (kit_name, kit_size))]
    lines += list_table(["Cell", "Width (µm)", "Height (µm)", "Area (µm²)"], rows, [40, 20, 20, 20])
    if size[0] == kit_size[0]:
        width_text = f"{name} is as wide as {kit_name}, one pad pitch."
    else:
        width_text = f"{name} is {setting(size[0])} µm wide, and {kit_name} {setting(kit_size[0])} µm."
    lines += paragraph(f"Both outlines are the SIZE of the LEF views, and the driver's area agrees with its "
                       f"Liberty cell. {width_text} {kit_name} also holds its own level shifter and predriver. In "
                       f"a GPIO slot the level shifters and the input block sit above {name}, so the two heights "
                       f"do not compare block for block.")

    # give the corners and the rating
    lines += heading("Corners and rating", "-")
    lines += paragraph(f"Every measured figure on this page is taken at the three corners of the "
                       f"specification. "
                       f"{block.power} sits at {level}. The core supply vdd reaches only the kit cells, whose "
                       f"data input c2p is at core level. Every bench loads {output} with cpad. rsh_nwell is the "
                       f"sheet resistance of the NWell bridges. The kit publishes none, so the library assumes "
                       f"the values in the table, and every figure of the driver depends on that assumption.")
    rows = [[c.name, c.process, setting(c.vdd), setting(getattr(c, level)), setting(c.temp),
             setting(c.cpad * 1e12), setting(c.rsh_nwell)] for c in corners]
    lines += list_table(["Corner", "Process", "vdd (V)", f"{level} (V)", "Temperature (°C)", "cpad (pF)",
                         "rsh_nwell (Ohm per square)"], rows, [12, 12, 12, 12, 16, 12, 24])
    others = [f"{cell} for {setting(ratings[cell])} mA" for cell in kit_names if cell != kit_name]
    lines += paragraph(f"Every conductor of the output path is sized for a DC current of "
                       f"{setting(ratings[kit_name])} mA, the drive_current of {kit_name} in the kit's typical I/O "
                       f"Liberty file (Driver block {name}, section Rated current). This is a current-density "
                       f"rating. The drive currents are in the tables below. The same file rates "
                       f"{join(others)}.")

    # compare drive and toggling with the kit cells
    lines += heading("Drive and toggling beside the kit cells", "-")
    step = ((benches.HIGHEST_HZ / benches.LOWEST_HZ) ** (1 / 2 ** benches.SEARCH_STEPS) - 1) * 100
    lines += paragraph(f"The tables set {name} beside {join(kit_names)} at each corner. Each ratio is the "
                       f"driver's figure over the kit cell's.")
    lines += paragraph(f"The drive currents are DC operating points. The sink current flows into {output} while "
                       f"the cell drives 0, and the source current flows out of {output} while it drives 1. "
                       f"{output} is held at the opposite rail, or {setting(benches.RAIL_OFFSET_V)} V from the "
                       f"driven rail.")
    lines += paragraph(f"The toggle figures come from one deck. {join(list(block.together))} are driven together "
                       f"by {level}-level pulses with {setting(edge_ns)} ns edges, and {output} carries cpad. At "
                       f"{setting(reference)} MHz, the rate of the row {found.toggle_row.name}, the deck takes "
                       f"{output}'s high level (its lowest peak) and low level (its highest trough) over periods "
                       f"{checked[0]} to {checked[1]} of a {benches.PERIODS}-period run, in % of {level}. The "
                       f"swing is the high level less the low level. The rise and fall times run between "
                       f"{setting(low)} and {setting(high)} % of {level}. The delays run from the gate edge at half "
                       f"its swing to {output} at 50 % of {level}. A bisection of {benches.SEARCH_STEPS} steps "
                       f"between {setting(benches.LOWEST_HZ / 1e6)} and {setting(benches.HIGHEST_HZ / 1e6)} MHz "
                       f"then finds the highest rate at which {output} swings by at least {setting(swing)} % of "
                       f"{level}, to within {step:.2g} %. {output}'s swing and levels at that rate close the "
                       f"toggle table.")
    lines += paragraph(f"The kit cells run the same deck with their core-level data input c2p in place of the "
                       f"gates, so their delays include their own level shifter and predriver. The driver's "
                       f"delays start at its {level}-level gate inputs, so the two do not measure the same path. "
                       f"The kit cells' toggle decks leave out every dantenna diode of the kit's I/O netlist (the "
                       f"clamp gate's and the pad's N+ ones, under 1 % of cpad), because with them ngspice stops "
                       f"at the diodes' internal node on too short a time step. Their DC currents keep the "
                       f"diodes.")
    for corner in corners:
        vddio = getattr(corner, level)
        lines += heading(f"Figures at {corner.name}, {block.power} {setting(vddio)} V and "
                         f"{setting(corner.temp)} °C", "~")
        labels = {"sink_ma": f"Sink current, {output} at {setting(vddio)} V",
                  "source_ma": f"Source current, {output} at 0 V",
                  "sink_offset_ma": f"Sink current, {output} at {setting(benches.RAIL_OFFSET_V)} V",
                  "source_offset_ma": f"Source current, {output} at {setting(vddio - benches.RAIL_OFFSET_V)} V"}
        rows = []
        for point, label in labels.items():
            row = [label, number(figure(found.drive, corner, point))]
            for prefix, _ in benches.KIT_CELLS:
                row += [number(figure(found.drive, corner, f"{prefix}_{point}")),
                        number(figure(found.drive, corner, f"ratio_{prefix}_{point[:-3]}"))]
            rows.append(row)
        header = ["Current (mA)", name]
        for cell in kit_names:
            header += [cell, "Ratio"]
        lines += list_table(header, rows, [28, 16, 18, 9, 18, 9],
                            f"Bench {found.drive} at {corner.name} ({runner})")
        toggles = {"swing_pct": (f"{output} swing at {setting(reference)} MHz", "%"),
                   "high_pct": (f"{output} high level at {setting(reference)} MHz", "%"),
                   "low_pct": (f"{output} low level at {setting(reference)} MHz", "%"),
                   "rise_ns": (f"Rise time, {setting(low)} to {setting(high)} %", "ns"),
                   "fall_ns": (f"Fall time, {setting(high)} to {setting(low)} %", "ns"),
                   "delay_rise_ns": (f"Delay, {output} rising", "ns"),
                   "delay_fall_ns": (f"Delay, {output} falling", "ns"),
                   "max_toggle_mhz": (f"Highest toggle rate, row {found.toggle_row.name}", "MHz"),
                   "max_swing_pct": (f"{output} swing at the highest rate", "%"),
                   "max_high_pct": (f"{output} high level at the highest rate", "%"),
                   "max_low_pct": (f"{output} low level at the highest rate", "%")}
        rows = [[*toggles[key], number(figure(found.toggle, corner, key)),
                 *(number(figure(found.drive, corner, f"{prefix}_{key}")) for prefix, _ in benches.KIT_CELLS)]
                for key in TOGGLE_SHOWN]
        lines += list_table(["Figure", "Unit", name, *kit_names], rows, [34, 8, 18, 20, 20],
                            f"Bench {found.toggle}, and the kit cells' toggle runs of bench {found.drive}, at "
                            f"{corner.name} ({runner})")

    # give the currents in Z
    lines += heading("Z state", "-")
    row = found.zstate_row
    lines += paragraph(f"While ``{function.to_liberty(block.three_state[output])}`` the driver leaves {output} in "
                       f"Z and draws almost no current from {block.power}. The bench {found.zstate} starts four "
                       f"instances driven and moves each into Z at {setting(benches.ZSTATE_MOVE_NS)} ns with one "
                       f"gate, PGATE up from {output} driven high or NGATE down from {output} driven low. Two "
                       f"leave {output} open and give the {block.power} current. The row {row.name} takes the "
                       f"larger magnitude of the two and holds it to at most {setting(row.max)} {row.unit}. The "
                       f"other two hold {output} at 0 V after driving it high, or at {level} after driving it "
                       f"low, and give the current into {output}.")
    lines += paragraph(f"Each current is the mean from {setting(benches.ZSTATE_MEAN_FROM_NS)} to "
                       f"{setting(benches.ZSTATE_STOP_NS)} ns, and a drawn supply current and a current into "
                       f"{output} count positive. The open {output}'s level is taken "
                       f"{setting(benches.ZSTATE_STOP_NS - benches.ZSTATE_MOVE_NS)} ns after the move. The gate "
                       f"edge kicks the open {output} past its rail, and {output} then discharges into "
                       f"{block.power} for far longer than the run, which can make a drawn current negative.")
    zstate = {"iovdd_ua": (f"{block.power} current in Z, row {row.name}", "nA", 1000),
              "iovdd_from_high_ua": (f"{block.power} current, into Z from {output} high", "nA", 1000),
              "iovdd_from_low_ua": (f"{block.power} current, into Z from {output} low", "nA", 1000),
              "pad_0v_ua": (f"Current into {output} held at 0 V, after driving high", "nA", 1000),
              "pad_vddio_ua": (f"Current into {output} held at {level}, after driving low", "nA", 1000),
              "open_high_v": (f"Open {output} level, into Z from {output} high", "V", 1),
              "open_low_v": (f"Open {output} level, into Z from {output} low", "V", 1)}
    rows = [[*zstate[key][:2], *(number(zstate[key][2] * figure(found.zstate, c, key)) for c in corners)]
            for key in ZSTATE_SHOWN]
    lines += list_table(["Figure", "Unit", *(c.name for c in corners)], rows, [46, 9, 15, 15, 15],
                        f"Bench {found.zstate} ({runner})")

    # give the ballast with the sheet resistance that it assumes
    lines += heading("Ballast", "-")
    row = found.ballast_row
    lines += paragraph(f"Each finger's ballast is the resistance from its drain to {output} with that finger "
                       f"alone conducting, as when one finger triggers first under stress. The bench "
                       f"{found.ballast} measures it in the drawn layout as ``rsh_nwell * l / w`` for each bridge, "
                       f"plus the contacts, vias and metal on the path at the kit's typical values (Driver block "
                       f"{name}, section Ballast). The bridge takes the corner's rsh_nwell, which the library "
                       f"assumes, so the table names it beside each figure. The spread is "
                       f"``(greatest - least) / least`` over the {count} fingers, and the row {row.name} holds "
                       f"it to at most {setting(row.max)} {row.unit}.")
    spread = row.figure.partition(".")[2]
    rows = [[c.name, setting(c.rsh_nwell),
             *(number(figure(found.ballast, c, f"{found.variant}_{key}")) for key in benches.BALLAST_FIGURES),
             number(figure(found.ballast, c, spread))] for c in corners]
    lines += list_table(["Corner", "rsh_nwell (Ohm per square)", "Least (Ohm)", "Greatest (Ohm)",
                         f"Spread ({row.unit})"], rows, [12, 28, 20, 20, 20], f"Bench {found.ballast} ({runner})")

    # give the Liberty figures at the reference point
    lines += heading("Timing views", "-")
    together = join(list(block.together))
    pairing = (f"the arcs from {together} carry the same figures" if paired
               else f"the table gives the arcs from {together} one by one")
    lines += paragraph(f"kuballast.characterize characterises the driver on the same own netlist at every "
                       f"corner, and the Liberty files hold it as the cell {name} (Driver block {name}, section "
                       f"Timing views). The table reads them at an input slew of "
                       f"{setting(grid.BLOCK_REFERENCE_SLEW_NS)} ns and a load of "
                       f"{setting(grid.BLOCK_REFERENCE_LOAD_PF)} pF, by bilinear interpolation between the table "
                       f"entries. A data edge moves {together} together, so {pairing}. Delay runs from "
                       f"{grid.DELAY_PCT} % of the input swing to {grid.DELAY_PCT} % of {output}'s, and "
                       f"transition from {grid.SLEW_LOWER_PCT} to {grid.SLEW_UPPER_PCT} %.")
    lines += paragraph(f"A floating {output} would not move, so a disable delay ends when the current that the "
                       f"driver drives into {setting(grid.DISABLE_PULL_OHM / 1000)} kOhm to half of {level} "
                       f"falls to {setting(100 * grid.DISABLE_CURRENT_FRACTION)} % of its driven value. Internal "
                       f"energy is the sum of both pins' rise_power and fall_power, the energy of one rising and "
                       f"one falling data edge without the energy that charges the load. Leakage is the power "
                       f"from {block.power} and the inputs with {output} open, in each legal state.")
    first = corners[0].name
    rows = [[label, unit, *(number(liberty_rows[c.name][k][2]) for c in corners)]
            for k, (label, unit, _) in enumerate(liberty_rows[first])]
    lines += list_table(["Figure", "Unit", *(c.name for c in corners)], rows, [46, 9, 15, 15, 15],
                        f"Liberty cell {name} (python -m kuballast.characterize)")

    # show the plot
    lines += heading("PAD at the highest toggle rate", "-")
    lines += paragraph(f"The plot shows {output} at each corner at the highest rate that passed the search of "
                       f"the bench {found.toggle}, over the checked periods {checked[0]} to {checked[1]}. Time is "
                       f"counted in periods of that rate and {output} in % of {level}. At that rate the lowest "
                       f"peak lies at least {setting(swing)} % of {level} above the highest trough. The dashed "
                       f"lines mark {setting(low)} and {setting(high)} % of {level}, between which the edge times "
                       f"run. The plot is drawn from the waveforms of the same run of ``{runner}`` as "
                       f"the figures (section How this page is made).")
    lines += [f".. image:: {name}_toggle.svg",
              f"   :alt: {output} of {name} against time at the highest toggle rate at "
              f"{join([c.name for c in corners])}", ""]

    # say who judged the figures
    lines += heading("Who judges the figures", "-")
    lines += paragraph(f"signoff cannot simulate this driver, because it holds no NWell bridge in a netlist that "
                       f"it compares or simulates. signoff's lvs, pex, logic and arcs items of the driver and every "
                       f"specification row of the driver are therefore open items on the pending list. The table "
                       f"names the project's check that stands in for each.")
    rows = [[f"``{library_prefix}:{item.format(cell=name, variant=found.variant)}``",
             about.format(cell=name, variant=found.variant)] for item, about in STAND_INS]
    lines += list_table(["Pending item", "Stand-in"], rows, [40, 60])
    lines += paragraph(f"signoff simulates none of the figures on this page. Every bench figure was judged by "
                       f"the project's runner ``{runner}`` (make spec) on the own netlist ``{netlist.as_posix()}`` "
                       f"at every corner, with the bridge model at the corner's rsh_nwell. The runner holds each "
                       f"row's figure to its limit, fails on a miss or on a figure that a run did not print, and "
                       f"writes only the figures that passed. The command that makes this page holds the rows "
                       f"again and refuses a figures file that lacks a figure. The Liberty figures come from "
                       f"kuballast.characterize on the same netlist.")

    # name the commands and inputs
    lines += heading("How this page is made", "-")
    lines += paragraph("This page is generated, and you must not edit it, because the next run overwrites "
                       "it. Change the inputs instead, and run the command again.")
    lines += ["::", "", f"   {command}", ""]
    lines += paragraph("The command reads these files:")
    lines += source_list(sources) + [""]
    lines += paragraph(f"The waveforms are build output and are not committed, so the command draws the plot "
                       f"only when you give them. After ``{runner}`` has run, this command writes the page and "
                       f"{name}_toggle.svg:")
    lines += ["::", "", f"   {plot_command}", ""]
    lines += paragraph(f"It reads ``{waves_pattern}`` at each corner besides the files above. Each holds {output} "
                       f"at the highest passing rate as ngspice's wrdata writes it, and it must come from the "
                       f"same run as the figures file. The text of the page does not depend on the waveforms.")
    return "\n".join(lines).rstrip("\n") + "\n"


def build_driver(name: str, table_path: Path, cdl: Path, limits_path: Path, lib: Path, lef: Path,
                 figures_path: Path, config: Path, pending_path: Path, options: str,
                 waves: str | None) -> dict[str, str]:
    """Text of a driver's page, and of its toggle plot when the waveforms are given."""
    limits = spec.load(limits_path)
    cdl_path = Path(cdl) / f"{name}.cdl"
    lef_path = Path(lef) / f"{name}.lef"
    levels = {key for key, value in vars(limits.corners[0]).items()
              if key.startswith("vdd") and isinstance(value, float)}

    # read the block from the cell table, its CDL and its LEF view
    try:
        block = cells.load_block(name, table_path, cdl_path, lef_path, levels)
        _, directions = cells.read_pininfo(cdl_path, name)
    except cells.CellError as error:
        raise DatasheetError(str(error)) from None
    if len(block.outputs) != 1:
        raise DatasheetError(f"{table_path}: [{name}] drives {list(block.outputs)}, and a driver page needs one pad")
    fingers = output_fingers(cdl_path, name)
    size = kit.macro_size(lef_path, name)
    for port in block.ports:
        if port not in (block.power, block.ground) and port not in SIGNAL_ROLES:
            raise DatasheetError(f"{cdl_path}: port {port} of {name} has no description on the driver page")

    # read the kit cells that the drive bench compares with
    kit_names = [cell for _, cell in benches.KIT_CELLS]
    if block.kit_cell not in kit_names:
        raise DatasheetError(f"{table_path}: [{name}] names kit cell {block.kit_cell}, but the drive bench "
                             f"compares with {join(kit_names)}")
    io_lef = kit.kit_dir(limits.kit) / kit.IO_LEF
    io_liberty = kit.kit_dir(limits.kit) / kit.IO_LIBERTY
    kit_size = kit.macro_size(io_lef, block.kit_cell)
    ratings = {cell: kit.drive_current(cell, kit=limits.kit) for cell in kit_names}

    # read the bench figures and the open items
    found = driver_benches(limits, name)
    figures_file = Path(str(figures_path).format(cell=name))
    values = read_figures(figures_file, found, limits.corners)
    netlist = nwell_lvs.own_netlist_path(name, config)
    prefix = Path(config).stem
    listed = pending_items(pending_path)
    wanted = [f"{prefix}:{item.format(cell=name, variant=found.variant)}" for item, _ in STAND_INS]
    missing = [item for item in wanted if item not in listed]
    if missing:
        raise DatasheetError(f"{pending_path} does not list {join(missing)}, which the page names as open items")

    # read the driver's Liberty cell at every corner
    lib_paths = {c.name: Path(lib) / f"{liberty.library_name(c)}.lib" for c in limits.corners}
    liberty_cells = {}
    for corner in limits.corners:
        path = lib_paths[corner.name]
        library = load_ours(path, corner)
        check_supply_level(path, block, corner)
        comment = re.search(r'^\s*comment\s*:\s*"([^"]*)"', path.read_text(), re.MULTILINE)
        if comment is None or netlist.as_posix() not in comment.group(1):
            raise DatasheetError(f"{path}: the comment does not name the own netlist {netlist.as_posix()}, so "
                                 f"its figures may come from another netlist")
        liberty_cells[corner.name] = libtables.cell(library, name)
        check_driver_cell(liberty_cells[corner.name], block, path)
    groups = [paired_arcs(cell, block, lib_paths[corner]) for corner, cell in liberty_cells.items()]
    pins = groups[0] if all(group == groups[0] for group in groups) else [(pin,) for pin in block.together]
    liberty_rows = {corner: liberty_figures(cell, block, pins, lib_paths[corner])
                    for corner, cell in liberty_cells.items()}

    # name the page's inputs and the commands that read them
    sources = {
        **{lib_paths[c.name].as_posix(): f"kuballast's Liberty file at {c.name}" for c in limits.corners},
        Path(table_path).as_posix(): "for the description, function, three-state condition, legal states and "
                                     "nearest kit cell",
        cdl_path.as_posix(): "for the ports, fingers and bridges",
        lef_path.as_posix(): "for the outline",
        Path(limits_path).as_posix(): "for the corners and rows",
        Path(config).as_posix(): "for the own netlist",
        Path(pending_path).as_posix(): "for the open items",
        figures_file.as_posix(): f"for the bench figures, a copy of ``{(specrun.WORK / 'values.csv').as_posix()}`` "
                                 f"from ``python -m kuballast.specrun {name}``",
        kit_source(io_lef): "the kit's I/O LEF, for the kit cell's outline",
        kit_source(io_liberty): "the kit's typical I/O Liberty file, for the rated currents",
    }
    command = f"{COMMAND} {name}{options}"
    waves_pattern = (specrun.WORK / found.toggle / "{corner}" / WAVES_FILE).as_posix()
    plot_command = f"{command} --waves '{waves_pattern}'"
    page_text = driver_page(block, directions, fingers, limits.corners, found, values, liberty_rows,
                            len(pins) == 1, size, kit_size, ratings, netlist, prefix, sources, command,
                            plot_command, waves_pattern)
    files = {f"{name}.rst": page_text}
    if waves is None:
        return files

    # draw PAD over the checked periods at the highest passing rate of each corner
    if "{corner}" not in waves:
        raise DatasheetError(f"--waves '{waves}' holds no {{corner}}, so every corner would read the same file")
    if len(limits.corners) > len(CORNER_COLOURS):
        raise DatasheetError(f"the toggle plot has colours for {len(CORNER_COLOURS)} corners, and "
                             f"{limits.path} gives {len(limits.corners)}")
    traces = []
    paths = []
    for corner, colour in zip(limits.corners, CORNER_COLOURS):
        try:
            path = Path(waves.format(corner=corner.name, variant=found.variant))
        except (KeyError, IndexError, ValueError) as error:
            raise DatasheetError(f"--waves '{waves}' may hold only {{corner}} and {{variant}} ({error})") from None
        times, pads = read_waves(path)
        rate = values[(found.toggle, corner.name, "max_toggle_mhz")]
        period = 1 / (rate * 1e6)
        span = benches.PERIODS * period
        if abs(times[-1] - span) > 1e-3 * span:
            raise DatasheetError(f"{path} ends at {times[-1] * 1e9:.4g} ns, but a {benches.PERIODS}-period run at "
                                 f"{rate:g} MHz ({figures_file}) ends at {span * 1e9:.4g} ns, so the waveforms and "
                                 f"the figures come from different runs")
        label = f"{corner.name}, {number(rate)} MHz"
        traces.append(window_trace(times, pads, period, getattr(corner, block.level), label, colour))
        paths.append(path.as_posix())
    description = (f"Generated by {command} --waves '{waves}' from {', '.join(paths)} and "
                   f"{figures_file.as_posix()}. Do not edit.")
    loads = {corner.cpad for corner in limits.corners}
    load = f"{setting(loads.pop() * 1e12)} pF" if len(loads) == 1 else "cpad"
    title = f"{name}, {block.outputs[0]} into {load} at the highest toggle rate"
    files[f"{name}_toggle.svg"] = toggle_svg(title, traces, description)
    return files


def build(names: list[str], lib: Path, table_path: Path, cdl: Path, limits_path: Path, options: str,
          lef: Path = Path(DRIVER_DEFAULTS["lef"]), figures: str = DRIVER_DEFAULTS["figures"],
          config: Path = Path(DRIVER_DEFAULTS["config"]), pending: Path = Path(DRIVER_DEFAULTS["pending"]),
          driver_options: str = "", waves: str | None = None) -> dict[str, str]:
    """Text of every page and plot, by file name; a cell with a three_state entry is a driver."""
    try:
        table = cells.read_table(Path(table_path))
    except cells.CellError as error:
        raise DatasheetError(str(error)) from None
    rows = [name for name in names if not is_driver(table, name)]
    drivers = [name for name in names if is_driver(table, name)]
    if waves is not None and not drivers:
        raise DatasheetError("--waves draws a driver's toggle plot, and no driver is named")
    if len(drivers) > 1 and waves is not None and "{variant}" not in waves:
        raise DatasheetError(f"--waves '{waves}' holds no {{variant}}, so every driver would read the same files")

    files = build_rows(rows, lib, table_path, cdl, limits_path, options) if rows else {}
    for name in drivers:
        files.update(build_driver(name, table_path, cdl, limits_path, lib, lef, Path(figures), config, pending,
                                  driver_options, waves))
    return files


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"error: {message}", file=sys.stderr)
        raise SystemExit(1)


def main(argv: list[str]) -> int:
    parser = _Parser(prog="python -m kuballast.datasheet",
                     description="Write a datasheet page for each cell, with a delay plot for each row cell and, "
                                 "given the waveforms, a toggle plot for each pad driver.")
    parser.add_argument("cells", nargs="+", help="cell names; a cell with a three_state entry is a pad driver")
    parser.add_argument("--lib", default=DEFAULTS["lib"], help="folder of kuio_CORNER.lib")
    parser.add_argument("--table", default=DEFAULTS["table"], help="descriptions, functions and kit cells")
    parser.add_argument("--cdl", default=DEFAULTS["cdl"], help="folder of CELL.cdl, for the ports")
    parser.add_argument("--limits", default=DEFAULTS["limits"], help="specification with the corners")
    parser.add_argument("--lef", default=DRIVER_DEFAULTS["lef"], help="folder of CELL.lef, for a driver's outline")
    parser.add_argument("--figures", default=DRIVER_DEFAULTS["figures"],
                        help="a driver's bench figures, {cell} for its name")
    parser.add_argument("--config", default=DRIVER_DEFAULTS["config"],
                        help="signoff configuration whose extracted entry names a driver's own netlist")
    parser.add_argument("--pending", default=DRIVER_DEFAULTS["pending"], help="signoff's pending list")
    parser.add_argument("--waves", default=None,
                        help="a driver's toggle waveforms, {corner} for the corner and {variant} for the driver's "
                             "suffix; without it no toggle plot is written")
    parser.add_argument("--out", default="doc/cells", help="folder for the pages and plots")
    args = parser.parse_args(argv)

    # name in the page only the input options that differ from the defaults
    options = "".join(f" --{key} {getattr(args, key)}" for key, default in DEFAULTS.items()
                      if getattr(args, key) != default)
    driver_options = options + "".join(f" --{key} {getattr(args, key)}" for key, default in DRIVER_DEFAULTS.items()
                                       if getattr(args, key) != default)

    # gather every file before writing any
    try:
        files = build(args.cells, Path(args.lib), Path(args.table), Path(args.cdl), Path(args.limits), options,
                      Path(args.lef), args.figures, Path(args.config), Path(args.pending), driver_options,
                      args.waves)
    except (DatasheetError, libtables.LibertyReadError, spec.SpecError, kit.KitError, function.FunctionError,
            specrun.RunnerError, nwell_lvs.LvsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # write every file
    out = Path(args.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        for file_name, text in files.items():
            (out / file_name).write_text(text, encoding="utf-8")
            print(f"wrote {out / file_name}", flush=True)
    except OSError as error:
        print(f"error: cannot write {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
