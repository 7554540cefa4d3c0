# Verilog models from the typical Liberty file

from __future__ import annotations

import sys
from pathlib import Path

from kuballast.characterize import function, grid
from kuballast.characterize.cells import GROUND, POWER
from kuballast.views import libtables


class VerilogError(Exception):
    pass


def delay(value_ns: float) -> str:
    text = f"{value_ns:.4g}"
    return "0" if text == "-0" else text


# Verilog's six path delays, by output transition, and the Liberty arc and table of each
TRISTATE_DELAYS = (("01", "combinational", "cell_rise"), ("10", "combinational", "cell_fall"),
                   ("0z", "three_state_disable", "cell_rise"), ("z1", "three_state_enable", "cell_rise"),
                   ("1z", "three_state_disable", "cell_fall"), ("z0", "three_state_enable", "cell_fall"))


def _at(tables: dict, name: str, slew: float, load: float, what: str) -> float:
    if name not in tables:
        raise VerilogError(f"{what} has no {name} table")
    return libtables.lookup(tables[name], slew, load)


def tristate_paths(cell, output: str, slew: float, load: float) -> list[str]:
    """Six path delays from each input: a transition that the pin never causes alone takes another pin's arc."""
    paths = []
    related = sorted({key[0] for key in cell.timing if key[1] == output})
    for pin in related:
        values = []
        for transition, kind, table in TRISTATE_DELAYS:
            if kind == "combinational":
                values.append(_at(cell.timing[pin, output], table, slew, load, f"{cell.name} arc {pin} to {output}"))
                continue
            sources = [key for key, tables in sorted(cell.tristate_timing.items())
                       if key[1] == output and key[2] == kind and table in tables]
            own = [key for key in sources if key[0] == pin]
            if not sources:
                raise VerilogError(f"{cell.name}: no {kind} arc into {output} has a {table} table, "
                                   f"so its {transition} delay is unknown")
            key = (own or sources)[0]
            values.append(_at(cell.tristate_timing[key], table, slew, load, f"{cell.name} {kind} arc {key[0]}"))
        paths.append(f"    ({pin} => {output}) = ({', '.join(delay(v) for v in values)});")
    return paths


def write(library_path: Path, cell_name: str, ports: list[str], slew: float = grid.REFERENCE_SLEW_NS,
          load: float = grid.REFERENCE_LOAD_PF) -> str:
    library = libtables.load(library_path)
    cell = libtables.cell(library, cell_name)
    supplies = cell.pg_pins or (POWER, GROUND)
    signals = [p for p in ports if p not in supplies]
    unknown = [p for p in signals if p not in cell.directions]
    if unknown or len(signals) != len(cell.directions):
        raise VerilogError(f"{cell_name}: ports {signals} differ from the pins {sorted(cell.directions)} "
                           f"of {library_path}")
    inputs = [p for p in signals if cell.directions[p] == "input"]
    outputs = [p for p in signals if cell.directions[p] == "output"]
    if len(inputs) + len(outputs) != len(signals):
        raise VerilogError(f"{cell_name}: only input and output pins can be modelled")

    # build the function from gate primitives, with inner wires; a three-state output
    # passes its data through a bufif0 that the three_state condition turns off
    gates, wires = [], []
    for output in outputs:
        if output not in cell.functions:
            raise VerilogError(f"{cell_name}: output {output} has no function in {library_path}")
        if output in cell.three_state:
            data, off = f"{output}_data", f"{output}_off"
            lines, inner = function.verilog_gates(function.parse(cell.functions[output]), data, f"{output}_w")
            more, inner_off = function.verilog_gates(function.parse(cell.three_state[output]), off, f"{output}_z")
            gates += lines + more + [f"bufif0 ({output}, {data}, {off});"]
            wires += [data, off] + inner + inner_off
        else:
            lines, inner = function.verilog_gates(function.parse(cell.functions[output]), output, f"{output}_w")
            gates += lines
            wires += inner

    # take each path delay from the tables at the reference point
    paths = []
    for output in outputs:
        if output in cell.three_state:
            paths += tristate_paths(cell, output, slew, load)
    for (related, output), tables in sorted(cell.timing.items()):
        if output in cell.three_state:
            continue
        try:
            rise = libtables.lookup(tables["cell_rise"], slew, load)
            fall = libtables.lookup(tables["cell_fall"], slew, load)
        except KeyError as error:
            raise VerilogError(f"{cell_name}: arc {related} to {output} has no {error} table") from None
        paths.append(f"    ({related} => {output}) = ({delay(rise)}, {delay(fall)});")

    text = [
        f"// {cell_name}: {', '.join(f'{o} = {cell.functions[o]}' for o in outputs)}",
        f"// Generated by kuballast.views.verilog from {library_path}; do not edit.",
        f"// Path delays are cell_rise and cell_fall at {slew:g} ns input slew and {load:g} pF load"
        + (", then into and out of Z by (01, 10, 0z, z1, 1z, z0)." if cell.three_state else "."),
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell_name} ({', '.join(signals)});",
        *[f"  input {p};" for p in inputs],
        *[f"  output {p};" for p in outputs],
        *[f"  wire {w};" for w in wires],
        "",
        *[f"  {g}" for g in gates],
        "",
        "  specify",
        *paths,
        "  endspecify",
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(text) + "\n"


def reference(cell) -> tuple[float, float]:
    """The row cells' reference point, or the pad drivers' where a cell's tables do not reach it."""
    tables = [table for arcs in cell.timing.values() for table in arcs.values()]
    if not tables:
        raise VerilogError(f"{cell.name} has no timing table")
    table = tables[0]
    inside = (table.index_1[0] <= grid.REFERENCE_SLEW_NS <= table.index_1[-1]
              and table.index_2[0] <= grid.REFERENCE_LOAD_PF <= table.index_2[-1])
    return ((grid.REFERENCE_SLEW_NS, grid.REFERENCE_LOAD_PF) if inside
            else (grid.BLOCK_REFERENCE_SLEW_NS, grid.BLOCK_REFERENCE_LOAD_PF))


def main(argv: list[str]) -> int:
    if len(argv) < 3:
        print("usage: python -m kuballast.views.verilog LIBERTY OUTDIR CDL [CDL ...]", file=sys.stderr)
        return 2
    from kuballast.characterize import cells
    library, out = Path(argv[0]), Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for cdl in map(Path, argv[2:]):
        try:
            ports, _ = cells.read_pininfo(cdl, cdl.stem)
            slew, load = reference(libtables.cell(libtables.load(library), cdl.stem))
            text = write(library, cdl.stem, ports, slew, load)
        except (VerilogError, libtables.LibertyReadError, function.FunctionError, cells.CellError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        target = out / f"{cdl.stem}.v"
        target.write_text(text)
        print(f"wrote {target}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
