# Cell datasheets

from __future__ import annotations

import argparse
import math
import os
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path
from xml.sax.saxutils import escape

from kuballast import kit, spec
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


def list_table(header: list[str], rows: list[list[str]], widths: list[int]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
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


def build(names: list[str], lib: Path, table_path: Path, cdl: Path, limits_path: Path,
          options: str) -> dict[str, str]:
    """Text of every page and plot, by file name."""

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


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"error: {message}", file=sys.stderr)
        raise SystemExit(1)


def main(argv: list[str]) -> int:
    parser = _Parser(prog="python -m kuballast.datasheet",
                     description="Write a datasheet page and a delay plot for each row cell.")
    parser.add_argument("cells", nargs="+", help="cell names")
    parser.add_argument("--lib", default=DEFAULTS["lib"], help="folder of kuio_CORNER.lib")
    parser.add_argument("--table", default=DEFAULTS["table"], help="descriptions, functions and kit cells")
    parser.add_argument("--cdl", default=DEFAULTS["cdl"], help="folder of CELL.cdl, for the ports")
    parser.add_argument("--limits", default=DEFAULTS["limits"], help="specification with the corners")
    parser.add_argument("--out", default="doc/cells", help="folder for the pages and plots")
    args = parser.parse_args(argv)

    # name in the page only the input options that differ from the defaults
    options = "".join(f" --{key} {getattr(args, key)}" for key, default in DEFAULTS.items()
                      if getattr(args, key) != default)

    # gather every file before writing any
    try:
        files = build(args.cells, Path(args.lib), Path(args.table), Path(args.cdl), Path(args.limits), options)
    except (DatasheetError, libtables.LibertyReadError, spec.SpecError, kit.KitError,
            function.FunctionError) as error:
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
