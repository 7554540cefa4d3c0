# Liberty tables for views and datasheets

from __future__ import annotations

import bisect
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty


# timing types of checks between two pins rather than delays
CONSTRAINT_TYPES = ("setup_", "hold_", "recovery_", "removal_", "skew_", "non_seq_", "nochange_",
                    "min_pulse_width", "minimum_period")


class LibertyReadError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]


@dataclass
class CellData:
    name: str
    area: float
    leakage: float
    leakage_states: dict[str, float] = field(default_factory=dict)
    directions: dict[str, str] = field(default_factory=dict)
    capacitance: dict[str, float] = field(default_factory=dict)
    functions: dict[str, str] = field(default_factory=dict)
    three_state: dict[str, str] = field(default_factory=dict)
    pg_pins: tuple[str, ...] = ()
    tristate_timing: dict[tuple[str, str, str], dict[str, Table]] = field(default_factory=dict)
    timing: dict[tuple[str, str], dict[str, Table]] = field(default_factory=dict)
    senses: dict[tuple[str, str], str] = field(default_factory=dict)
    constraints: dict[tuple[str, str, str], dict[str, Table]] = field(default_factory=dict)
    power: dict[tuple[str, str], dict[str, Table]] = field(default_factory=dict)


@dataclass
class LibraryData:
    path: Path
    name: str
    voltage: float
    temperature: float
    groups: dict = field(repr=False)
    templates: dict = field(repr=False)
    cells: dict[str, CellData] = field(default_factory=dict)


def _text(value) -> str:
    return str(getattr(value, "value", value)).strip('"')


def _number(group, key: str, where: str) -> float:
    value = group.get(key)
    if value is None:
        raise LibertyReadError(f"{where} has no {key}")
    try:
        return float(_text(value))
    except ValueError:
        raise LibertyReadError(f"{where}: {key} is not a number: {value}") from None


def _index(group, templates: dict, key: str) -> tuple[float, ...]:
    # fall back on the table's template, which may hold the index alone
    source = group if group.get(key) is not None else templates.get(_text(group.args[0]) if group.args else "")
    if source is None or source.get(key) is None:
        return ()
    return tuple(float(v) for v in source.get_array(key).flatten())


def _table(group, templates: dict, where: str) -> Table:
    try:
        index_1 = _index(group, templates, "index_1")
        index_2 = _index(group, templates, "index_2")
        values = group.get_array("values")
    except (KeyError, ValueError, TypeError, AssertionError, AttributeError) as error:
        raise LibertyReadError(f"{where}: table is incomplete ({error})") from None

    # keep a scalar, or a table of one index, as a single column
    if not index_2 and values.size == max(len(index_1), 1):
        values = values.reshape(-1, 1)
    if values.shape != (max(len(index_1), 1), max(len(index_2), 1)) or (index_2 and not index_1):
        raise LibertyReadError(f"{where}: values are {values.shape}, indices {len(index_1)} by {len(index_2)}")
    return Table(index_1, index_2, tuple(tuple(float(v) for v in row) for row in values))


def _cell(group, templates: dict) -> CellData:
    name = _text(group.args[0])
    where = f"cell {name}"
    cell = CellData(name, _number(group, "area", where), _number(group, "cell_leakage_power", where))
    for leak in group.get_groups("leakage_power"):
        cell.leakage_states[_text(leak.get("when", ""))] = _number(leak, "value", f"{where} leakage_power")
    cell.pg_pins = tuple(_text(pg.args[0]) for pg in group.get_groups("pg_pin") if pg.args)
    for pin in group.get_groups("pin"):
        pin_name = _text(pin.args[0])
        direction = _text(pin.get("direction", ""))
        cell.directions[pin_name] = direction
        if direction == "input" or pin.get("three_state") is not None:
            cell.capacitance[pin_name] = _number(pin, "capacitance", f"{where} pin {pin_name}")
        if pin.get("function") is not None:
            cell.functions[pin_name] = _text(pin["function"])
        if pin.get("three_state") is not None:
            cell.three_state[pin_name] = _text(pin["three_state"])
        for timing in pin.get_groups("timing"):
            key = (_text(timing["related_pin"]), pin_name)
            kind = _text(timing.get("timing_type", ""))
            tables = {sub.group_name: _table(sub, templates, f"{where} {key[0]} to {pin_name} {sub.group_name}")
                      for sub in timing.groups}
            # keep setup, hold, recovery and removal apart, as they share their pins
            if kind.startswith(CONSTRAINT_TYPES):
                cell.constraints[(*key, kind)] = tables
                continue
            if kind.startswith("three_state_"):
                cell.tristate_timing[(*key, kind)] = tables
                continue
            cell.senses[key] = _text(timing.get("timing_sense", ""))
            cell.timing[key] = tables
        for power in pin.get_groups("internal_power"):
            if power.get("related_pin") is None:
                continue
            key = (_text(power["related_pin"]), pin_name)
            cell.power[key] = {sub.group_name: _table(sub, templates, f"{where} {key[0]} to {pin_name} {sub.group_name}")
                               for sub in power.groups}
    return cell


def header_matches(text: str, key: str, expected) -> bool:
    """Whether a header attribute of a Liberty text has the expected value."""
    # take a simple or complex attribute, without quotes, brackets and spaces
    match = re.search(rf"^\s*{key}\s*[:(]([^;]*);", text, re.MULTILINE)
    if match is None:
        return False
    found = re.sub(r'[\s"()]', "", match.group(1))

    # compare numbers as numbers, so that 50 matches 50.0
    try:
        return float(found) == float(expected)
    except ValueError:
        return found == str(expected)


@lru_cache(maxsize=None)
def _load(path: str, stamp: float) -> LibraryData:
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise LibertyReadError(f"cannot read {path}: {error.strerror}") from None
    except Exception as error:
        raise LibertyReadError(f"{path} is not a readable Liberty file: {str(error)[:200]}") from None
    templates = {_text(group.args[0]): group for kind in ("lu_table_template", "power_lut_template")
                 for group in library.get_groups(kind) if group.args}
    groups = {_text(group.args[0]): group for group in library.get_groups("cell") if group.args}
    return LibraryData(Path(path), _text(library.args[0]), _number(library, "nom_voltage", path),
                       _number(library, "nom_temperature", path), groups, templates)


def load(path) -> LibraryData:
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"{path}: no such Liberty file")
    return _load(str(path), path.stat().st_mtime)


def cell(library: LibraryData, name: str) -> CellData:
    """One cell's data, read when it is first asked for."""
    if name not in library.groups:
        raise LibertyReadError(f"{library.path} has no cell {name}")
    if name not in library.cells:
        library.cells[name] = _cell(library.groups[name], library.templates)
    return library.cells[name]


def _bracket(index: tuple[float, ...], x: float, what: str) -> tuple[int, float]:
    if not index[0] <= x <= index[-1]:
        raise LibertyReadError(f"{what} {x:g} lies outside the table's index {index[0]:g} to {index[-1]:g}")
    k = min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)
    return k, (x - index[k]) / (index[k + 1] - index[k])


def lookup(table: Table, slew: float, load: float) -> float:
    """Bilinear value of a table inside its index, as a timing tool reads it."""
    if len(table.index_1) < 2 or len(table.index_2) < 2:
        raise LibertyReadError("only a table of two indices, each of two points or more, can be interpolated")
    i, u = _bracket(table.index_1, slew, "slew")
    j, v = _bracket(table.index_2, load, "load")
    a, b = table.values[i][j], table.values[i][j + 1]
    c, d = table.values[i + 1][j], table.values[i + 1][j + 1]
    return (1 - u) * (1 - v) * a + (1 - u) * v * b + u * (1 - v) * c + u * v * d
