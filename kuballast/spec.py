# Library limits reader

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PATH = "signoff/kuio.limits.toml"


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vddio: float
    cpad: float
    rsh_nwell: float
    res: str | None
    cap: str | None


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    about: str


# The toggle rows state their bench only in words. Both values are held
# here so that every testbench and check uses the same ones.
TOGGLE_SWING_FRACTION = 0.9
TOGGLE_GATE_EDGE_S = 0.2e-9


@dataclass(frozen=True)
class Spec:
    path: Path
    kit: str
    corners: list[Corner]
    limits: list[Limit]

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.path}: unknown corner '{name}'")

    def limit(self, name: str) -> Limit:
        for limit in self.limits:
            if limit.name == name:
                return limit
        raise SpecError(f"{self.path}: unknown limit '{name}'")


def _value(path, where, table, key, kind, required):
    if key not in table:
        if required:
            raise SpecError(f"{path}: {where} has no '{key}'")
        return None
    value = table[key]

    # reject bool explicitly, because it is a subclass of int
    if kind == "number" and (isinstance(value, bool) or not isinstance(value, (int, float))):
        raise SpecError(f"{path}: {where} '{key}' must be a number, got {value!r}")
    if kind == "string" and not isinstance(value, str):
        raise SpecError(f"{path}: {where} '{key}' must be a string, got {value!r}")
    return float(value) if kind == "number" else value


def _number(path, where, table, key, required=True):
    return _value(path, where, table, key, "number", required)


def _text(path, where, table, key, required=True):
    return _value(path, where, table, key, "string", required)


def _tables(path, document, key):
    rows = document.get(key, [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise SpecError(f"{path}: '{key}' must be an array of tables")
    return rows


def _corner(path, index, row):
    where = f"corner {row.get('name', index)!r}"
    params = row.get("params")
    if not isinstance(params, dict):
        raise SpecError(f"{path}: {where} has no 'params' table")
    return Corner(
        name=_text(path, where, row, "name"),
        process=_text(path, where, row, "process"),
        vdd=_number(path, where, row, "vdd"),
        temp=_number(path, where, row, "temp"),
        vddio=_number(path, where, params, "vddio"),
        cpad=_number(path, where, params, "cpad"),
        rsh_nwell=_number(path, where, params, "rsh_nwell"),
        res=_text(path, where, row, "res", required=False),
        cap=_text(path, where, row, "cap", required=False),
    )


def _limit(path, index, row):
    where = f"spec {row.get('name', index)!r}"
    limit = Limit(
        name=_text(path, where, row, "name"),
        figure=_text(path, where, row, "figure"),
        min=_number(path, where, row, "min", required=False),
        max=_number(path, where, row, "max", required=False),
        unit=_text(path, where, row, "unit"),
        about=_text(path, where, row, "about"),
    )
    if limit.min is None and limit.max is None:
        raise SpecError(f"{path}: {where} has neither 'min' nor 'max'")
    return limit


def read_toml(path: str | Path, error: type[Exception]) -> dict:
    """A TOML file's tables; a missing, unreadable or garbled file raises the given error."""
    try:
        with Path(path).open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: file not found") from None
    except OSError as problem:
        raise error(f"{path}: cannot read ({problem.strerror})") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None


def load(path: str | Path = DEFAULT_PATH) -> Spec:
    path = Path(path)

    # read and parse the file
    document = read_toml(path, SpecError)

    # build corners and limits
    kit = _text(path, "file", document, "kit")
    corners = [_corner(path, i, row) for i, row in enumerate(_tables(path, document, "corner"))]
    limits = [_limit(path, i, row) for i, row in enumerate(_tables(path, document, "spec"))]

    # check names are present and unique
    if not corners:
        raise SpecError(f"{path}: no corners")
    for kind, rows in (("corner", corners), ("limit", limits)):
        names = [row.name for row in rows]
        for name in names:
            if names.count(name) > 1:
                raise SpecError(f"{path}: {kind} '{name}' is given twice")

    return Spec(path=path, kit=kit, corners=corners, limits=limits)
