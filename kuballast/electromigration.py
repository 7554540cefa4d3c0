# Conductor current check of the output path

from __future__ import annotations

import argparse
import dataclasses
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from kuballast import kit
from kuballast.views import lef

CONDUCTORS = lef.BLOCK_CONDUCTORS
END_LAYERS = ("Activ", "GatPoly") + CONDUCTORS

# Let a figure pass by float round-off alone, so an item drawn exactly at its limit passes.
ROUND_OFF = 1e-9

# Cut a line out of its net as a slot this many database units to each side.
SLOT_HALF_WIDTH = 2

# Let current leave the block through these pins with no declared item, for the reason given.
EXEMPT = {("PAD", "core-side edge"): "carries only the input block's current"}


class ConductorError(Exception):
    pass


@dataclass(frozen=True)
class End:
    layer: str
    x: float
    y: float


# Every item's first end lies on the near side and each other end on a far side.
# An item joins a far side wherever it leads to any of them, so one line can
# cross several branches that fan out from one place.

@dataclass(frozen=True)
class Line:
    name: str
    net: str
    current: float
    x0: float
    y0: float
    x1: float
    y1: float
    ends: tuple[End, ...]


@dataclass(frozen=True)
class CutArray:
    name: str
    net: str
    current: float
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    ends: tuple[End, ...]


@dataclass(frozen=True)
class Declarations:
    cell: str
    pins: tuple[str, ...]
    lines: tuple[Line, ...]
    cuts: tuple[CutArray, ...]


@dataclass(frozen=True)
class ItemResult:
    name: str
    net: str
    kind: str
    place: str
    current: float
    size: str
    capacity: float | None
    margin: float | None
    figures: str
    faults: tuple[str, ...]
    left_out: str = ""

    @property
    def passed(self) -> bool:
        return not self.faults


@dataclass(frozen=True)
class PinResult:
    net: str
    layer: str
    place: str
    status: str
    reason: str

    @property
    def passed(self) -> bool:
        return self.status != "uncovered"


@dataclass(frozen=True)
class Report:
    cell: str
    items: tuple[ItemResult, ...]
    pins: tuple[PinResult, ...]
    nets: dict[str, ItemResult | None]
    least: ItemResult | None
    seconds: float

    @property
    def failures(self) -> int:
        return sum(not item.passed for item in self.items) + sum(not pin.passed for pin in self.pins)

    @property
    def passed(self) -> bool:
        return self.failures == 0


# Declarations

def _floats(value):
    # write every number as a float, so a file read back and written again is the same
    if isinstance(value, dict):
        return {key: _floats(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_floats(item) for item in value]
    if isinstance(value, int) and not isinstance(value, bool):
        return float(value)
    return value


def write_declarations(path, declarations: Declarations) -> None:
    text = json.dumps(_floats(dataclasses.asdict(declarations)), sort_keys=True, indent=2)
    Path(path).write_text(text + "\n")


def _fields(raw, keys: set, what: str, where: str) -> dict:
    if not isinstance(raw, dict):
        raise ConductorError(f"{where}: {what} is not an object")
    missing, extra = sorted(keys - set(raw)), sorted(set(raw) - keys)
    if missing:
        raise ConductorError(f"{where}: {what} has no key {', '.join(missing)}")
    if extra:
        raise ConductorError(f"{where}: {what} has an unknown key {', '.join(extra)}")
    return raw


def _number(value, what: str, where: str) -> float:
    # reject booleans too, because Python counts them as integers
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConductorError(f"{where}: {what} is not a number: {value!r}")
    return float(value)


def _text(value, what: str, where: str) -> str:
    if not isinstance(value, str) or not value.strip():
        raise ConductorError(f"{where}: {what} is not a name: {value!r}")
    return value


def _list(value, what: str, where: str) -> list:
    if not isinstance(value, list):
        raise ConductorError(f"{where}: {what} is not a list")
    return value


def _ends(raw, what: str, where: str) -> tuple[End, ...]:
    ends = _list(raw, f"ends of {what}", where)
    if len(ends) < 2:
        raise ConductorError(f"{where}: {what} has {len(ends)} ends, expected 2 or more")
    found = []
    for k, end in enumerate(ends):
        label = f"end {k + 1} of {what}"
        end = _fields(end, {"layer", "x", "y"}, label, where)
        found.append(End(_text(end["layer"], f"layer of {label}", where),
                         _number(end["x"], f"x of {label}", where), _number(end["y"], f"y of {label}", where)))
    return tuple(found)


def _item(raw, kind: str, k: int, where: str):
    keys = {"name", "net", "current", "x0", "y0", "x1", "y1", "ends"} | ({"layer"} if kind == "cut array" else set())
    raw = _fields(raw, keys, f"{kind} {k + 1}", where)
    name = _text(raw["name"], f"name of {kind} {k + 1}", where)
    what = f"{kind} '{name}'"
    values = {key: _number(raw[key], f"{key} of {what}", where) for key in ("current", "x0", "y0", "x1", "y1")}
    values.update(name=name, net=_text(raw["net"], f"net of {what}", where), ends=_ends(raw["ends"], what, where))
    if kind == "cut array":
        return CutArray(layer=_text(raw["layer"], f"layer of {what}", where), **values)
    return Line(**values)


def _validate(declarations: Declarations, where: str) -> None:
    if not declarations.lines and not declarations.cuts:
        raise ConductorError(f"{where}: declares no line and no cut array")
    seen = set()
    for kind, items, expected in (("line", declarations.lines, Line), ("cut array", declarations.cuts, CutArray)):
        for item in items:
            if not isinstance(item, expected):
                raise ConductorError(f"{where}: {type(item).__name__} {item!r} is given as a {kind}")
    for item in (*declarations.lines, *declarations.cuts):
        what = f"{'cut array' if isinstance(item, CutArray) else 'line'} '{item.name}'"
        _text(item.name, f"name of {what}", where)
        _text(item.net, f"net of {what}", where)
        if item.name in seen:
            raise ConductorError(f"{where}: two items are named '{item.name}'")
        seen.add(item.name)

        # check the types too, for declarations built in code
        for key in ("current", "x0", "y0", "x1", "y1"):
            _number(getattr(item, key), f"{key} of {what}", where)
        if len(item.ends) < 2 or not all(isinstance(end, End) for end in item.ends):
            raise ConductorError(f"{where}: {what} needs a near end and at least one far end")
        for end in item.ends:
            _number(end.x, f"x of an end of {what}", where)
            _number(end.y, f"y of an end of {what}", where)

        if not item.current > 0:
            raise ConductorError(f"{where}: {what} has current {item.current:g} mA, it must be above 0")
        for end in item.ends:
            if end.layer not in END_LAYERS:
                raise ConductorError(f"{where}: an end of {what} is on unknown layer {end.layer!r}, "
                                     f"expected one of {', '.join(END_LAYERS)}")
        if isinstance(item, CutArray):
            if item.layer not in kit.CUT_LAYERS:
                raise ConductorError(f"{where}: {what} is on unknown layer {item.layer!r}, "
                                     f"expected one of {', '.join(kit.CUT_LAYERS)}")
            if not (item.x1 > item.x0 and item.y1 > item.y0):
                raise ConductorError(f"{where}: {what} has an empty box ({item.x0:g}, {item.y0:g}; "
                                     f"{item.x1:g}, {item.y1:g}) um")
        elif (item.x0 == item.x1) == (item.y0 == item.y1):
            shape = "has zero length" if item.x0 == item.x1 else "is neither horizontal nor vertical"
            raise ConductorError(f"{where}: {what} {shape}")


def read_declarations(path) -> Declarations:
    where = str(path)
    try:
        raw = json.loads(Path(path).read_text())
    except OSError as error:
        raise ConductorError(f"cannot read {where}: {error.strerror}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ConductorError(f"{where} is not valid JSON: {error}") from None

    raw = _fields(raw, {"cell", "pins", "lines", "cuts"}, "the file", where)
    declarations = Declarations(
        cell=_text(raw["cell"], "cell", where),
        pins=tuple(_text(pin, "a pin", where) for pin in _list(raw["pins"], "pins", where)),
        lines=tuple(_item(line, "line", k, where) for k, line in enumerate(_list(raw["lines"], "lines", where))),
        cuts=tuple(_item(cut, "cut array", k, where) for k, cut in enumerate(_list(raw["cuts"], "cuts", where))))
    _validate(declarations, where)
    return declarations


# Layout

@dataclass
class _Label:
    name: str
    layer: str
    point: db.Point


@dataclass
class _Pin:
    names: set
    layer: str
    polygon: db.Polygon


def _read_layout(gds) -> db.Layout:
    return kit.read_gds(gds, ConductorError)


def _sources(kit_name: str) -> dict[str, tuple[int, int]]:
    """Layer numbers of conductors, labels and pins of the kit."""
    try:
        sources = {f"{name}.drawing": kit.layer(f"{name}.drawing", kit_name)
                   for name in ("Activ", "GatPoly") + CONDUCTORS}
        for metal in kit.METAL_LAYERS:
            sources[f"{metal}.text"] = kit.layer(f"{metal}.text", kit_name)
            sources[f"{metal}.pin"] = kit.layer(f"{metal}.pin", kit_name)
        sources["boundary"] = kit.boundary_layer(kit_name)

        # Refuse another kit whose conductors are numbered otherwise, because the shared
        # extraction reads the layer numbers of the default kit.
        if kit_name != kit.DEFAULT_KIT:
            differ = [name for name in ("Activ", "GatPoly") + CONDUCTORS
                      if sources[f"{name}.drawing"] != kit.layer(f"{name}.drawing")]
            if differ:
                raise ConductorError(f"kit {kit_name} numbers {', '.join(differ)} unlike {kit.DEFAULT_KIT}, "
                                     f"whose layer numbers the conductor extraction reads")
    except kit.KitError as error:
        raise ConductorError(str(error)) from None
    return sources


def _top_shapes(layout: db.Layout, top: db.Cell, sources: dict):
    """Labels, pin shapes and outline drawn in the top cell itself."""
    def own(source):
        index = layout.find_layer(*source)
        return list(top.shapes(index).each()) if index is not None else []

    # gather names on the text and pin layers of each metal
    labels = []
    for metal in kit.METAL_LAYERS:
        for purpose in ("text", "pin"):
            for shape in own(sources[f"{metal}.{purpose}"]):
                if shape.is_text():
                    labels.append(_Label(shape.text_string, metal, shape.text.position()))

    # name each pin shape by the labels of its metal inside it
    pins = []
    for metal in kit.METAL_LAYERS:
        for shape in own(sources[f"{metal}.pin"]):
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon
                names = {label.name for label in labels
                         if label.layer == metal and polygon.inside(label.point)}
                pins.append(_Pin(names, metal, polygon))

    boxes = [shape.bbox() for shape in own(sources["boundary"]) if not shape.is_text()]
    outline = db.Box()
    for box in boxes:
        outline += box
    return labels, pins, outline if boxes else top.bbox()


# Check

class _Nets:
    """Conductor nets of the flat top cell, with each net's shapes read once."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        self.dbu = layout.dbu
        self.netlist, layers = lef.conductor_nets(layout, top, CONDUCTORS)
        self.layers = dict(layers, Activ=layers["diffusion"])
        self.cache = {}

    def point(self, x: float, y: float) -> db.Point:
        return db.Point(round(x / self.dbu), round(y / self.dbu))

    def probe(self, layer: str, point: db.Point):
        net = self.netlist.probe_net(self.layers[layer], point)
        return net.cluster_id if net is not None else None

    def shapes(self, net_id: int) -> dict[str, db.Region]:
        if net_id not in self.cache:
            net = self.netlist.netlist().top_circuit().net_by_cluster_id(net_id)
            self.cache[net_id] = {name: self.netlist.shapes_of_net(net, self.layers[name], True).merged()
                                  for name in END_LAYERS}
        return self.cache[net_id]


class _Remains:
    """One net with some of its shapes cut out, extracted on its own."""

    def __init__(self, nets: _Nets, net_id: int, removed: dict[str, db.Region], ends):
        layout = db.Layout()
        layout.dbu = nets.dbu
        top = layout.create_cell("remains")
        for name, region in nets.shapes(net_id).items():
            index = layout.layer(*kit.layer(f"{name}.drawing"))
            top.shapes(index).insert(region - removed[name] if name in removed else region)

        # extract the remains with the same connections as the whole cell
        self.netlist, layers = lef.conductor_nets(layout, top, CONDUCTORS)
        self.layers = dict(layers, Activ=layers["diffusion"])

        # find the near side and the far ones, or why there are none
        sides, self.fault = [], None
        for end in ends:
            side = self.probe(end.layer, nets.point(end.x, end.y))
            if side is None:
                self.fault = f"end on {end.layer} at ({_um(end.x)}, {_um(end.y)}) um lies on the cut-out conductor"
                return
            sides.append(side)
        self.near, self.far = sides[0], set(sides[1:])
        if self.near in self.far:
            self.fault = "no true cut: the ends stay connected with it cut out"

    def probe(self, layer: str, point: db.Point):
        net = self.netlist.probe_net(self.layers[layer], point)
        return net.cluster_id if net is not None else None

    def joins(self, probes) -> bool:
        """Whether the probed points, one on each side of a cut-out piece, lie on the near side and a far one."""
        if self.fault:
            return True
        found = {self.probe(layer, point) for layer, point in probes}
        return self.near in found and len(found) == 2 and found - {self.near} <= self.far


def _um(value: float) -> str:
    return f"{value:.3f}"


def _place(item) -> str:
    if isinstance(item, CutArray):
        return f"box ({_um(item.x0)}, {_um(item.y0)}; {_um(item.x1)}, {_um(item.y1)}) um"
    if item.y0 == item.y1:
        return f"y {_um(item.y0)} um, x {_um(min(item.x0, item.x1))}..{_um(max(item.x0, item.x1))} um"
    return f"x {_um(item.x0)} um, y {_um(min(item.y0, item.y1))}..{_um(max(item.y0, item.y1))} um"


def _end_nets(items, nets: _Nets, labels: dict) -> tuple[dict, dict]:
    """Net of each item's ends, and the faults found placing them."""
    net_of, faults = {}, {item.name: [] for item in items}
    for item in items:
        found = []
        for end in item.ends:
            net_id = nets.probe(end.layer, nets.point(end.x, end.y))
            if net_id is None:
                faults[item.name].append(f"end on {end.layer} at ({_um(end.x)}, {_um(end.y)}) um "
                                         f"lies on no conductor")
            found.append(net_id)
        if None in found:
            continue
        if len(set(found)) > 1:
            faults[item.name].append("its ends lie on nets that are not connected")
            continue
        labelled = labels.get(item.net.casefold())
        if labelled is not None and found[0] not in labelled:
            faults[item.name].append(f"its ends lie off the net labelled {item.net} in the GDS")
            continue
        net_of[item.name] = found[0]

    # refuse two declared nets on one net of the layout
    names = {}
    for item in items:
        if item.name in net_of:
            names.setdefault(net_of[item.name], set()).add(item.net)
    for item in items:
        if item.name in net_of and len(names[net_of[item.name]]) > 1:
            others = sorted(names[net_of[item.name]] - {item.net})
            faults[item.name].append(f"its net also holds the items of net {', '.join(others)}")
    return net_of, faults


def _spans(gaps: list[tuple[int, int]], low: int, high: int) -> list[tuple[int, int]]:
    """Parts of low..high that no gap covers."""
    spans, reach = [], low
    for start, stop in sorted(gaps):
        if start > reach:
            spans.append((reach, min(start, high)))
        reach = max(reach, stop)
    if reach < high:
        spans.append((reach, high))
    return [(start, stop) for start, stop in spans if stop > start]


def _line(item: Line, net_id, faults: list, nets: _Nets, densities: dict) -> ItemResult:
    place = _place(item)
    if net_id is None:
        return ItemResult(item.name, item.net, "line", place, item.current, "", None, None, "", tuple(faults))

    # cut a thin slot along the segment out of every metal and cut layer of the net
    start, stop = nets.point(item.x0, item.y0), nets.point(item.x1, item.y1)
    across = start.x == stop.x
    slot = db.Box(min(start.x, stop.x), min(start.y, stop.y), max(start.x, stop.x), max(start.y, stop.y))
    slot = slot.enlarged(SLOT_HALF_WIDTH if across else 0, SLOT_HALF_WIDTH if not across else 0)
    remains = _Remains(nets, net_id, {name: db.Region(slot) for name in CONDUCTORS}, item.ends)
    if remains.fault:
        faults.append(remains.fault)

    def beside(layer: str, middle: int) -> list:
        centre, step = slot.center(), SLOT_HALF_WIDTH + 1
        if across:
            return [(layer, db.Point(centre.x - step, middle)), (layer, db.Point(centre.x + step, middle))]
        return [(layer, db.Point(middle, centre.y - step)), (layer, db.Point(middle, centre.y + step))]

    # Count metal only where it spans the slot and joins the two sides, so that metal
    # ending on the line or a dead-end stub across it adds nothing. Take each layer at
    # its own density.
    shapes = nets.shapes(net_id)
    parts, idle, width, capacity = [], [], 0.0, 0.0
    for metal in kit.METAL_LAYERS:
        # refuse an edge across the line at an angle, whose length along the line overstates its width
        edges = shapes[metal].interacting(db.Region(slot)).edges().interacting(db.Region(slot))
        if any(edge.dx() and edge.dy() for edge in edges.each()):
            faults.append(f"{metal} crosses the line at an angle, so its width is not measured")
        gaps = [(box.bottom, box.top) if across else (box.left, box.right)
                for box in (polygon.bbox() for polygon in (db.Region(slot) - shapes[metal]).merged().each())]
        low, high = (slot.bottom, slot.top) if across else (slot.left, slot.right)
        crossed = dead = 0
        for start_at, stop_at in _spans(gaps, low, high):
            if remains.joins(beside(metal, (start_at + stop_at) // 2)):
                crossed += stop_at - start_at
            else:
                dead += stop_at - start_at
        if crossed:
            parts.append(f"{metal} {_um(crossed * nets.dbu)} um at {densities[metal]:g} mA/um")
            width += crossed * nets.dbu
            capacity += crossed * nets.dbu * densities[metal]
        if dead:
            idle.append(f"{metal} {_um(dead * nets.dbu)} um")

    # Refuse a cut of the net that straddles the line outside metal crossing it on both
    # of its layers, because its current would cross the line uncounted.
    for level, layer in enumerate(CONDUCTORS):
        if layer not in kit.CUT_LAYERS:
            continue
        below = db.Region()
        for name in ("Activ", "GatPoly") if level == 0 else (CONDUCTORS[level - 1],):
            below += shapes[name]
        for polygon in shapes[layer].interacting(db.Region(slot)).each():
            footprint = db.Region(polygon) & db.Region(slot)
            if not footprint.is_empty() and not ((footprint - below).is_empty()
                                                 and (footprint - shapes[CONDUCTORS[level + 1]]).is_empty()):
                middle = polygon.bbox().center()
                faults.append(f"no true cut: a {layer} cut at ({_um(middle.x * nets.dbu)}, "
                              f"{_um(middle.y * nets.dbu)}) um straddles the line outside metal crossing it")

    figures = " + ".join(parts) or "no metal of the net across the line"
    if capacity < item.current * (1 - ROUND_OFF):
        faults.append(f"{capacity:.3f} mA is less than {item.current:.3f} mA")

    return ItemResult(item.name, item.net, "line", place, item.current, f"{_um(width)} um wide",
                      capacity, capacity / item.current - 1, figures, tuple(faults), ", ".join(idle))


def _cut_array(item: CutArray, net_id, faults: list, nets: _Nets, limits: dict) -> ItemResult:
    place = _place(item)
    if net_id is None:
        return ItemResult(item.name, item.net, "cut array", place, item.current, "", None, None, "", tuple(faults))

    # remove the net's cuts that lie wholly in the box
    box = db.Box(nets.point(item.x0, item.y0), nets.point(item.x1, item.y1))
    inside = [polygon for polygon in nets.shapes(net_id)[item.layer].each() if polygon.bbox().inside(box)]
    remains = _Remains(nets, net_id, {item.layer: db.Region(inside)}, item.ends)
    if remains.fault:
        faults.append(remains.fault)

    # count the cuts that join the conductor below on one side to the one above on the other
    level = CONDUCTORS.index(item.layer)
    lower = ("Activ", "GatPoly") if level == 0 else (CONDUCTORS[level - 1],)
    upper = CONDUCTORS[level + 1]
    count = 0
    for polygon in inside:
        middle = polygon.bbox().center()
        below = next((layer for layer in lower if remains.probe(layer, middle) is not None), lower[0])
        count += remains.joins([(below, middle), (upper, middle)])
    limit = limits[item.layer]
    capacity = count * limit
    needed = math.ceil(item.current / limit * (1 - ROUND_OFF))
    figures = f"{item.layer} {count} cuts at {limit:g} mA"
    if count < needed:
        faults.append(f"{count} cuts are fewer than the {needed} needed")

    return ItemResult(item.name, item.net, "cut array", place, item.current, f"{count} cuts",
                      capacity, capacity / item.current - 1, figures, tuple(faults),
                      f"{len(inside) - count} {item.layer} cuts" if len(inside) > count else "")


def _show(result: ItemResult) -> str:
    head = f"{'PASS' if result.passed else 'FAIL'} {result.name} ({result.net})"
    if result.capacity is None:
        return f"{head}: {'; '.join(result.faults)}"
    text = (f"{head}: {result.figures} = {result.capacity:.3f} mA for {result.current:.3f} mA, "
            f"margin {100 * result.margin:.1f} %")
    if result.left_out:
        text += f" (left out, joining no end: {result.left_out})"
    return f"{text}: {'; '.join(result.faults)}" if result.faults else text


def _least(results) -> ItemResult | None:
    # break ties by name, so the order of the declarations never matters
    measured = [result for result in results if result.margin is not None]
    return min(measured, key=lambda result: (result.margin, result.name)) if measured else None


def _pin_coverage(pins: list, declarations: Declarations, outline: db.Box, dbu: float, report) -> list[PinResult]:
    wanted = {name.casefold() for name in declarations.pins}
    exempt = {(net.casefold(), place): reason for (net, place), reason in EXEMPT.items()}
    ends = [(item.name, db.Point(round(end.x / dbu), round(end.y / dbu)))
            for item in (*declarations.lines, *declarations.cuts) for end in item.ends]
    results = []
    for pin in pins:
        box = pin.polygon.bbox()
        place = (f"({_um(box.left * dbu)}, {_um(box.bottom * dbu)}; "
                 f"{_um(box.right * dbu)}, {_um(box.top * dbu)}) um")
        for name in sorted(pin.names, key=str.casefold):
            if name.casefold() not in wanted:
                continue
            holders = sorted({item for item, point in ends if pin.polygon.inside(point)})
            if holders:
                result = PinResult(name, pin.layer, place, "covered", f"holds an end of '{holders[0]}'")
            elif box.top >= outline.top and (name.casefold(), "core-side edge") in exempt:
                # let a PAD pin on the core-side edge go, for the reason in the table
                reason = exempt[(name.casefold(), "core-side edge")]
                result = PinResult(name, pin.layer, place, "exempt", f"core-side edge: {reason}")
            else:
                result = PinResult(name, pin.layer, place, "uncovered",
                                   "no declared item ends in it, so its current escapes the count")
            label = {"covered": "PASS", "exempt": "EXEMPT", "uncovered": "FAIL"}[result.status]
            report(f"{label} pin {name} on {pin.layer} at {place}: {result.reason}")
            results.append(result)
    return results


def check(gds, declarations: Declarations, kit_name: str = kit.DEFAULT_KIT, report=print) -> Report:
    started = time.perf_counter()
    _validate(declarations, "declarations")
    sources = _sources(kit_name)
    try:
        densities = kit.current_densities(kit_name)
    except kit.KitError as error:
        raise ConductorError(str(error)) from None

    # read the top cell and its own labels, then flatten it
    layout = _read_layout(gds)
    top = layout.cell(declarations.cell)
    if top is None:
        raise ConductorError(f"{gds} has no cell {declarations.cell}")
    labels, pins, outline = _top_shapes(layout, top, sources)
    top.flatten(True)
    nets = _Nets(layout, top)
    items = (*declarations.lines, *declarations.cuts)
    report(f"electromigration: {declarations.cell} in {gds}, {len(declarations.lines)} lines "
           f"and {len(declarations.cuts)} cut arrays")

    # name the labelled nets, and demand every pin's label
    labelled = {}
    wanted = {name.casefold() for name in declarations.pins} | {item.net.casefold() for item in items}
    for label in labels:
        if label.name.casefold() not in wanted:
            continue
        net_id = nets.probe(label.layer, label.point)
        if net_id is None:
            raise ConductorError(f"{gds}: label {label.name} at ({_um(label.point.x * layout.dbu)}, "
                                 f"{_um(label.point.y * layout.dbu)}) um has no {label.layer} under it")
        labelled.setdefault(label.name.casefold(), set()).add(net_id)
    for name in declarations.pins:
        if name.casefold() not in labelled:
            raise ConductorError(f"{gds}: the GDS has no net {name} (no label {name} on a metal of "
                                 f"cell {declarations.cell})")

    # measure every item
    net_of, faults = _end_nets(items, nets, labelled)
    results = []
    for item in items:
        if isinstance(item, Line):
            result = _line(item, net_of.get(item.name), faults[item.name], nets, densities)
        else:
            result = _cut_array(item, net_of.get(item.name), faults[item.name], nets, densities)
        report(_show(result))
        results.append(result)

    pin_results = _pin_coverage(pins, declarations, outline, layout.dbu, report)

    # report the least margin of each net and of the block
    least = {net: _least(result for result in results if result.net == net)
             for net in sorted({item.net for item in items})}
    for net, result in least.items():
        if result is None:
            report(f"net {net}: no item measured")
        else:
            report(f"net {net}: least margin {100 * result.margin:.1f} % at {result.name}, {result.place}, "
                   f"{result.size}, {result.current:.3f} mA")
    block = _least(result for result in least.values() if result is not None)
    if block is not None:
        report(f"block {declarations.cell}: least margin {100 * block.margin:.1f} % at {block.name} "
               f"({block.net}), {block.place}, {block.size}, {block.current:.3f} mA")

    outcome = Report(declarations.cell, tuple(results), tuple(pin_results), least, block,
                     time.perf_counter() - started)
    report(f"run time {outcome.seconds:.1f} s")
    report("electromigration: PASS" if outcome.passed else f"electromigration: FAIL ({outcome.failures} items)")
    return outcome


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m kuballast.electromigration",
                                     description="Check the output path's conductors against the kit's "
                                                 "current limits.")
    parser.add_argument("gds", help="layout of the block")
    parser.add_argument("declarations", help="JSON of the block's lines and cut arrays")
    args = parser.parse_args(argv)
    try:
        outcome = check(args.gds, read_declarations(args.declarations))
    except ConductorError as error:
        print(f"electromigration: {error}", file=sys.stderr)
        return 2
    return 0 if outcome.passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
