# Cell descriptions for characterisation

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from kuballast import kit
from kuballast.characterize import function
from kuballast.rowcells import generate

POWER = "VDD"
GROUND = "VSS"


class CellError(Exception):
    pass


@dataclass(frozen=True)
class CellSpec:
    name: str
    description: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, function.Node]
    area_um2: float
    kit_cell: str


def read_table(path: Path) -> dict:
    try:
        with Path(path).open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CellError(f"{path}: file not found") from None
    except OSError as error:
        raise CellError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: not valid TOML ({error})") from None


def load(name: str, table_path: Path, cdl_path: Path, lef_path: Path) -> CellSpec:
    table = read_table(table_path)
    entry = table.get(name)
    if not isinstance(entry, dict):
        raise CellError(f"{table_path}: no table [{name}]")
    for key in ("description", "function", "kit_cell"):
        if key not in entry:
            raise CellError(f"{table_path}: [{name}] has no '{key}'")
    unknown = sorted(set(entry) - {"description", "function", "kit_cell"})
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
    if not isinstance(entry["function"], dict) or set(entry["function"]) != set(outputs):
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

    # take the area from the LEF outline
    try:
        width, height = kit.macro_size(lef_path, name)
    except kit.KitError as error:
        raise CellError(str(error)) from None
    return CellSpec(name=name, description=str(entry["description"]), ports=tuple(schematic.ports),
                    inputs=inputs, outputs=outputs, functions=functions,
                    area_um2=round(width * height, 6), kit_cell=str(entry["kit_cell"]))
