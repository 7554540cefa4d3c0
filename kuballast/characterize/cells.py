# Cell descriptions for characterisation

from __future__ import annotations

from dataclasses import dataclass, fields
from pathlib import Path

from kuballast import kit, spec
from kuballast.characterize import function
from kuballast.rowcells import generate

POWER = "VDD"
GROUND = "VSS"


class CellError(Exception):
    pass


@dataclass(frozen=True)
class CellEntry:
    """A cell as its table row and its CDL describe it."""
    name: str
    description: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, function.Node]
    kit_cell: str


@dataclass(frozen=True)
class CellSpec(CellEntry):
    """A cell with the area of its layout, ready to characterise."""
    area_um2: float


KEYS = {"description": str, "function": dict, "kit_cell": str}


def read_table(path: Path) -> dict:
    return spec.read_toml(path, CellError)


def read_entry(name: str, table_path: Path, cdl_path: Path) -> CellEntry:
    entry = read_table(table_path).get(name)
    if not isinstance(entry, dict):
        raise CellError(f"{table_path}: no cell [{name}]")
    for key, kind in KEYS.items():
        if not isinstance(entry.get(key), kind):
            raise CellError(f"{table_path}: [{name}] has no {kind.__name__} '{key}'")
    unknown = sorted(set(entry) - set(KEYS))
    if unknown:
        raise CellError(f"{table_path}: [{name}] has unknown keys {unknown}")

    # take ports and directions from the hand-written CDL
    try:
        schematic = generate.read_cdl(cdl_path, name)
    except generate.GenerateError as error:
        raise CellError(str(error)) from None
    inputs = tuple(p for p in schematic.ports if schematic.directions.get(p) == "INPUT")
    outputs = tuple(p for p in schematic.ports if schematic.directions.get(p) == "OUTPUT")

    # parse each output's function over the cell's inputs
    functions = {}
    if set(entry["function"]) != set(outputs):
        raise CellError(f"{table_path}: [{name}] function must give exactly the outputs {list(outputs)}")
    for output, text in entry["function"].items():
        try:
            node = function.parse(text)
        except function.FunctionError as error:
            raise CellError(f"{table_path}: [{name}] output {output}: {error}") from None
        stray = [pin for pin in function.pins(node) if pin not in inputs]
        if stray:
            raise CellError(f"{table_path}: [{name}] function of {output} names {stray}, "
                            f"which are not inputs of the CDL")
        functions[output] = node
    return CellEntry(name, entry["description"], tuple(schematic.ports), inputs, outputs, functions,
                     entry["kit_cell"])


def load(name: str, table_path: Path, cdl_path: Path, lef_path: Path) -> CellSpec:
    entry = read_entry(name, table_path, cdl_path)

    # take the area from the LEF outline
    try:
        width, height = kit.macro_size(lef_path, name)
    except kit.KitError as error:
        raise CellError(str(error)) from None
    return CellSpec(**{f.name: getattr(entry, f.name) for f in fields(entry)}, area_um2=round(width * height, 6))


# pad-pitch blocks with their own supplies and three-state outputs

BLOCK_KEYS = {"description": str, "function": dict, "three_state": dict, "legal": str, "together": list,
              "supplies": dict, "kit_cell": str}
CDL_DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


@dataclass(frozen=True)
class BlockSpec:
    """A pad-pitch block whose supplies sit at a corner parameter, and whose outputs may float."""
    name: str
    description: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, function.Node]
    three_state: dict[str, function.Node]
    legal: function.Node
    together: tuple[str, ...]
    power: str
    ground: str
    level: str
    kit_cell: str
    area_um2: float

    def legal_states(self) -> list[dict[str, int]]:
        return [state for state in function.states(list(self.inputs)) if function.evaluate(self.legal, state)]

    def floats(self, output: str, state: dict[str, int]) -> bool:
        node = self.three_state.get(output)
        return node is not None and bool(function.evaluate(node, state))


def read_pininfo(path: Path, cell: str) -> tuple[list[str], dict[str, str]]:
    """Ports and PININFO directions of a block's CDL, whose supplies need not be VDD and VSS."""
    try:
        ports, kinds = generate.read_pininfo(path, cell)
    except generate.GenerateError as error:
        raise CellError(str(error)) from None
    directions = {}
    for name, kind in kinds.items():
        if kind not in CDL_DIRECTIONS:
            raise CellError(f"{path}: pin {name} has direction '{kind}'; use I, O or B")
        directions[name] = CDL_DIRECTIONS[kind]
    return ports, directions


def _parse(table_path: Path, name: str, what: str, text: str) -> function.Node:
    try:
        return function.parse(text)
    except function.FunctionError as error:
        raise CellError(f"{table_path}: [{name}] {what}: {error}") from None


def load_block(name: str, table_path: Path, cdl_path: Path, lef_path: Path, corner_params) -> BlockSpec:
    """A block as its table row, its CDL and its LEF describe it; corner_params names the allowed levels."""
    entry = read_table(table_path).get(name)
    if not isinstance(entry, dict):
        raise CellError(f"{table_path}: no cell [{name}]")
    for key, kind in BLOCK_KEYS.items():
        if not isinstance(entry.get(key), kind):
            raise CellError(f"{table_path}: [{name}] has no {kind.__name__} '{key}'")
    unknown = sorted(set(entry) - set(BLOCK_KEYS))
    if unknown:
        raise CellError(f"{table_path}: [{name}] has unknown keys {unknown}")
    ports, directions = read_pininfo(cdl_path, name)

    # take the supplies and their level from the table
    supplies = entry["supplies"]
    grounds = [port for port, level in supplies.items() if level == "0"]
    powers = [port for port, level in supplies.items() if level != "0"]
    if len(grounds) != 1 or len(powers) != 1:
        raise CellError(f"{table_path}: [{name}] supplies must name one power port at a corner parameter "
                        f"and one ground port at \"0\"")
    power, ground, level = powers[0], grounds[0], supplies[powers[0]]
    if level not in corner_params:
        raise CellError(f"{table_path}: [{name}] supply {power} is at '{level}', which is no corner "
                        f"parameter of the specification ({', '.join(sorted(corner_params))})")
    for port in (power, ground):
        if port not in ports:
            raise CellError(f"{table_path}: [{name}] supply {port} is not a port of {cdl_path}")

    # take inputs from the CDL and outputs from the function
    inputs = tuple(p for p in ports if directions.get(p) == "input")
    functions = {out: _parse(table_path, name, f"output {out}", text) for out, text in entry["function"].items()}
    three_state = {out: _parse(table_path, name, f"three_state of {out}", text)
                   for out, text in entry["three_state"].items()}
    for out in [*functions, *three_state]:
        if directions.get(out) not in ("output", "inout"):
            raise CellError(f"{table_path}: [{name}] {out} is no output or bidirectional pin of {cdl_path}")
    if set(three_state) - set(functions):
        raise CellError(f"{table_path}: [{name}] three_state names outputs without a function")
    outputs = tuple(p for p in ports if p in functions)
    legal = _parse(table_path, name, "legal", entry["legal"])
    for what, node in [*functions.items(), *three_state.items(), ("legal", legal)]:
        stray = [pin for pin in function.pins(node) if pin not in inputs]
        if stray:
            raise CellError(f"{table_path}: [{name}] {what} names {stray}, which are not inputs of the CDL")
    together = tuple(entry["together"])
    if len(together) < 2 or any(pin not in inputs for pin in together):
        raise CellError(f"{table_path}: [{name}] together must name two or more inputs of the CDL")

    try:
        width, height = kit.macro_size(lef_path, name)
    except kit.KitError as error:
        raise CellError(str(error)) from None
    return BlockSpec(name, entry["description"], tuple(ports), inputs, outputs, functions, three_state, legal,
                     together, power, ground, level, entry["kit_cell"], round(width * height, 6))
