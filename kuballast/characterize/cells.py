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
