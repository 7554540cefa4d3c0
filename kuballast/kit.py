"""Kit dimensions from the PDK"""

import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, fields
from decimal import Decimal
from functools import lru_cache
from pathlib import Path

import klayout.db as db

DEFAULT_KIT = "ihp-sg13g2"
DEFAULT_REFERENCE = "sg13g2_inv_1"
CHECK_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1")
RAIL_LAYER = "Metal1"

STDCELL_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
STDCELL_GDS = Path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
RULES_JSON = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
LAYER_PROPERTIES = Path("libs.tech/klayout/tech/sg13g2.lyp")
NGSPICE_MODELS = Path("libs.tech/ngspice/models")
NGSPICE_OSDI = Path("libs.tech/ngspice/osdi")
STDCELL_LIBERTY = Path("libs.ref/sg13g2_stdcell/lib")
IO_LEF = Path("libs.ref/sg13g2_io/lef/sg13g2_io.lef")
IO_GDS = Path("libs.ref/sg13g2_io/gds/sg13g2_io.gds")
IO_REFERENCE = "sg13g2_IOPadOut16mA"
IO_CHECK_CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadInOut16mA", "sg13g2_IOPadIn")
IO_EDGE_LAYERS = ("NWell.drawing", "pSD.drawing", "Activ.drawing", "Metal1.drawing")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class RowGeometry:
    site: str
    site_width: float
    row_height: float
    vss_rail: tuple[float, float]
    vdd_rail: tuple[float, float]


@dataclass(frozen=True)
class RowEdges:
    # well and implant tuples hold the overhang past x=0 and x=W, then y0 and y1
    nwell: tuple[float, float, float]
    psd_pmos: tuple[float, float, float]
    psd_tie: tuple[float, float, float]
    tie_vss: tuple[float, float]
    tie_vdd: tuple[float, float]
    tie_contact_size: float
    tie_contact_pitch: float
    tie_contact_offset: float


def kit_dir(kit: str = DEFAULT_KIT) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit folder cannot be found")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit folder {path} does not exist")
    return path


def _kit_file(kit: str, override, relative: Path) -> str:
    return str(Path(override) if override is not None else kit_dir(kit) / relative)


def _read_text(path: str) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None


# LEF

@lru_cache(maxsize=None)
def _lef_text(path: str) -> str:
    return re.sub(r"#[^\n]*", "", _read_text(path))


def _lef_block(text: str, kind: str, name: str, where: str) -> str:
    # match only block headers, never the one-line "SITE name ;" inside a MACRO
    header = re.search(rf"^[ \t]*{kind}[ \t]+{re.escape(name)}[ \t]*$", text, re.M)
    if header is None:
        raise KitError(f"{kind} {name} is missing in {where}")
    end = re.compile(rf"^[ \t]*END[ \t]+{re.escape(name)}[ \t]*$", re.M).search(text, header.end())
    if end is None:
        raise KitError(f"{kind} {name} in {where} has no END {name}")
    return text[header.end():end.start()]


def _lef_statements(block: str) -> list[list[str]]:
    # drop block headers and END lines because they carry no semicolon
    kept = [line for line in block.splitlines()
            if ";" in line or line.split()[:1] not in (["END"], ["PORT"], ["OBS"], ["PIN"])]
    return [statement.split() for statement in " ".join(kept).split(";") if statement.split()]


def _lef_numbers(statement, picks, what: str, where: str) -> list[float]:
    try:
        return [float(statement[k]) for k in picks]
    except (IndexError, ValueError):
        raise KitError(f"{what} in {where} is not a valid statement: {' '.join(statement)}") from None


def _lef_size(block: str, what: str, where: str) -> tuple[float, float]:
    for statement in _lef_statements(block):
        if statement[0] == "SIZE":
            if len(statement) != 4 or statement[2] != "BY":
                raise KitError(f"SIZE of {what} in {where} is not 'SIZE w BY h'")
            width, height = _lef_numbers(statement, (1, 3), f"SIZE of {what}", where)
            return width, height
    raise KitError(f"{what} in {where} has no SIZE")


def _lef_rail(macro: str, cell: str, pin: str, width: float, where: str) -> tuple[float, float]:
    rails, current_layer = set(), None
    for statement in _lef_statements(_lef_block(macro, "PIN", pin, f"MACRO {cell} of {where}")):
        if statement[0] == "LAYER":
            current_layer = statement[1:2]
        elif statement[0] == "RECT" and current_layer == [RAIL_LAYER]:
            x0, y0, x1, y1 = _lef_numbers(statement, (1, 2, 3, 4), f"RECT of pin {pin}", where)
            if min(x0, x1) == 0 and max(x0, x1) == width:
                rails.add((min(y0, y1), max(y0, y1)))
    if len(rails) != 1:
        raise KitError(f"pin {pin} of {cell} in {where} has {len(rails)} {RAIL_LAYER} rails "
                       f"spanning 0..{width}, expected exactly one")
    return rails.pop()


@lru_cache(maxsize=None)
def _macro_size(path: str, cell: str) -> tuple[float, float]:
    return _lef_size(_lef_block(_lef_text(path), "MACRO", cell, path), f"MACRO {cell}", path)


@lru_cache(maxsize=None)
def _row_geometry(path: str, reference: str) -> RowGeometry:
    text = _lef_text(path)
    macro = _lef_block(text, "MACRO", reference, path)

    # take the site named by the reference cell
    sites = [s[1] for s in _lef_statements(macro) if s[:1] == ["SITE"] and len(s) == 2]
    if len(sites) != 1:
        raise KitError(f"MACRO {reference} in {path} names no single SITE")
    site_width, row_height = _lef_size(_lef_block(text, "SITE", sites[0], path), f"SITE {sites[0]}", path)

    width, _ = _macro_size(path, reference)
    return RowGeometry(site=sites[0], site_width=site_width, row_height=row_height,
                       vss_rail=_lef_rail(macro, reference, "VSS", width, path),
                       vdd_rail=_lef_rail(macro, reference, "VDD", width, path))


def macro_size(lef_path, cell: str) -> tuple[float, float]:
    """Width and height of a MACRO in any LEF file."""
    return _macro_size(str(lef_path), cell)


def row_geometry(kit: str = DEFAULT_KIT, reference: str = DEFAULT_REFERENCE, lef_path=None) -> RowGeometry:
    return _row_geometry(_kit_file(kit, lef_path, STDCELL_LEF), reference)


# DRC rules and layer map

@lru_cache(maxsize=None)
def _rules(path: str) -> dict:
    try:
        rules = json.loads(_read_text(path))["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError):
        rules = None
    if not isinstance(rules, dict):
        raise KitError(f"{path} has no 'drc_rules' table")
    return rules


def rule(name: str, kit: str = DEFAULT_KIT, json_path=None) -> float:
    path = _kit_file(kit, json_path, RULES_JSON)
    rules = _rules(path)
    if name not in rules:
        raise KitError(f"rule {name} is missing in {path}")
    value = rules[name]

    # reject booleans too, because Python counts them as integers
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"rule {name} in {path} is not a number: {value!r}")
    return float(value)


@lru_cache(maxsize=None)
def _layer_map(path: str) -> dict:
    try:
        root = ElementTree.fromstring(_read_text(path))
    except ElementTree.ParseError as error:
        raise KitError(f"{path} is not a valid layer properties file: {error}") from None
    layers = {}
    for entry in root.iter():
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or source is None:
            continue

        # drop the "@1" layout index suffix
        match = re.fullmatch(r"(?:\S+\s+)?(\d+)/(\d+)(?:@\d+)?", source.strip())
        parsed = (int(match.group(1)), int(match.group(2))) if match else source.strip()
        if layers.setdefault(name.strip(), parsed) != parsed:
            raise KitError(f"layer {name} has two sources in {path}")
    return layers


def layer(name: str, kit: str = DEFAULT_KIT, lyp_path=None) -> tuple[int, int]:
    path = _kit_file(kit, lyp_path, LAYER_PROPERTIES)
    source = _layer_map(path).get(name)
    if not isinstance(source, tuple):
        raise KitError(f"layer {name} is missing in {path}" if source is None
                       else f"layer {name} in {path} has no layer/datatype source: {source}")
    return source


# GDS

def read_gds(path, error: type[Exception] = KitError) -> db.Layout:
    """Read a GDS file, or raise error with a one-line reason."""
    if not Path(path).is_file():
        raise error(f"cannot read {path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"cannot read {path}: not a readable GDS file ({str(problem).strip().splitlines()[0]})") from None
    return layout


@lru_cache(maxsize=None)
def _layout(path: str) -> db.Layout:
    return read_gds(path)


def gds_dbu(kit: str = DEFAULT_KIT, gds_path=None) -> float:
    return _layout(_kit_file(kit, gds_path, STDCELL_GDS)).dbu


def _cell(path: str, name: str) -> db.Cell:
    cell = _layout(path).cell(name)
    if cell is None:
        raise KitError(f"cell {name} is missing in {path}")
    return cell


@lru_cache(maxsize=None)
def _find_boundary(lef: str, gds: str, lyp: str, reference: str) -> tuple[int, int]:
    cell = _cell(gds, reference)
    layout = cell.layout()
    width, height = _macro_size(lef, reference)
    outline = db.DBox(0, 0, width, height).to_itype(layout.dbu)

    # keep layers whose only shape is the LEF outline
    found = []
    for index in layout.layer_indexes():
        shapes = list(cell.shapes(index).each())
        if len(shapes) == 1 and shapes[0].is_box() and shapes[0].box == outline:
            info = layout.get_info(index)
            found.append((info.layer, info.datatype))
    if len(found) != 1:
        raise KitError(f"{len(found)} layers of {reference} in {gds} hold only the "
                       f"{width} x {height} outline of {lef}, expected exactly one")
    if found[0] not in _layer_map(lyp).values():
        raise KitError(f"boundary layer {found[0][0]}/{found[0][1]} is not named in {lyp}")
    return found[0]


def boundary_layer(kit: str = DEFAULT_KIT, reference: str = DEFAULT_REFERENCE) -> tuple[int, int]:
    return _find_boundary(_kit_file(kit, None, STDCELL_LEF), _kit_file(kit, None, STDCELL_GDS),
                          _kit_file(kit, None, LAYER_PROPERTIES), reference)


def _boxes(cell, source, name: str, path: str) -> list[db.Box]:
    index = cell.layout().find_layer(*source)

    # merge duplicate shapes and keep only rectangles
    region = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    if region.is_empty():
        raise KitError(f"cell {cell.name} in {path} has no {name} ({source[0]}/{source[1]}) shapes")
    return [polygon.bbox() for polygon in region.each() if polygon.is_box()]


def _measure(cell, sources: dict, path: str) -> RowEdges:
    where, layout = f"cell {cell.name} of {path}", cell.layout()

    def um(value) -> float:
        return float(Decimal(round(value)) * Decimal(str(layout.dbu)))

    def only(boxes, what: str) -> db.Box:
        if len(boxes) != 1:
            raise KitError(f"{where} has {len(boxes)} {what}, expected exactly one")
        return boxes[0]

    def overhang(box: db.Box, name: str) -> tuple[float, float, float]:
        if -box.left != box.right - width:
            raise KitError(f"{name} in {where} overhangs the two sides unequally")
        return um(-box.left), um(box.bottom), um(box.top)

    def strip(name: str, y: int) -> db.Box:
        return only([box for box in boxes[name] if box.bottom <= y <= box.top], f"{name} boxes at y={um(y)}")

    # move the boundary box to the origin
    outline = only(_boxes(cell, sources["boundary"], "boundary", path), "boundary boxes")
    width, height = outline.width(), outline.height()
    shift = db.Trans(-outline.left, -outline.bottom)
    boxes = {name: [box.transformed(shift) for box in _boxes(cell, source, name, path)]
             for name, source in sources.items() if name != "boundary"}

    # pick the wells, implants and ties by position
    nwell = only(boxes["NWell.drawing"], "NWell.drawing boxes")
    psd_tie = strip("pSD.drawing", 0)
    psd_pmos = only([box for box in boxes["pSD.drawing"] if box != psd_tie], "pSD.drawing boxes over the PMOS")
    ties = strip("Activ.drawing", 0), strip("Activ.drawing", height)
    if any(tie.left != 0 or tie.right != width for tie in ties):
        raise KitError(f"an Activ.drawing tie strip in {where} does not span the cell width")

    # measure the contact rows along both tie strips
    rows = set()
    for tie in ties:
        contacts = sorted((box for box in boxes["Cont.drawing"] if box.inside(tie)), key=lambda box: box.left)
        sides = {box.width() for box in contacts} | {box.height() for box in contacts}
        centres = [box.center().x for box in contacts]
        pitches = {b - a for a, b in zip(centres, centres[1:])}
        if len(contacts) < 2 or len(sides) != 1 or len(pitches) != 1:
            raise KitError(f"contacts on the tie strip at y={um(tie.bottom)} in {where} "
                           f"are not an even row of equal squares")
        rows.add((sides.pop(), pitches.pop(), centres[0]))
    if len(rows) != 1:
        raise KitError(f"contact rows of the VSS and VDD ties in {where} differ")
    (size, pitch, offset), = rows

    return RowEdges(nwell=overhang(nwell, "NWell.drawing"), psd_pmos=overhang(psd_pmos, "pSD.drawing"),
                    psd_tie=overhang(psd_tie, "pSD.drawing"),
                    tie_vss=(um(ties[0].bottom), um(ties[0].top)), tie_vdd=(um(ties[1].bottom), um(ties[1].top)),
                    tie_contact_size=um(size), tie_contact_pitch=um(pitch),
                    tie_contact_offset=um(offset))


@lru_cache(maxsize=None)
def _row_edges(path: str, reference: str, sources: tuple) -> RowEdges:
    edges = {name: _measure(_cell(path, name), dict(sources), path)
             for name in dict.fromkeys((reference,) + CHECK_CELLS)}

    # demand the same edges from every measured cell
    first = edges[reference]
    for name, other in edges.items():
        differ = [f.name for f in fields(RowEdges) if getattr(other, f.name) != getattr(first, f.name)]
        if differ:
            raise KitError(f"{name} and {reference} in {path} differ in {', '.join(differ)}")
    return first


def row_edges(kit: str = DEFAULT_KIT, reference: str = DEFAULT_REFERENCE, gds_path=None) -> RowEdges:
    sources = {name: layer(name, kit) for name in
               ("NWell.drawing", "pSD.drawing", "Activ.drawing", "Cont.drawing")}
    sources["boundary"] = boundary_layer(kit)
    return _row_edges(_kit_file(kit, gds_path, STDCELL_GDS), reference, tuple(sources.items()))


# I/O cells

@dataclass(frozen=True)
class RailStrip:
    net: str
    layer: str
    y0: float
    y1: float


@dataclass(frozen=True)
class IoGeometry:
    site: str
    pitch: float
    height: float
    strips: tuple[RailStrip, ...]
    pad: tuple[tuple[str, float, float, float, float], ...]

    def bands(self, net: str, layer: str) -> tuple[tuple[float, float], ...]:
        found = tuple(sorted((strip.y0, strip.y1) for strip in self.strips
                             if strip.net == net and strip.layer == layer))
        if not found:
            raise KitError(f"the {self.site} I/O cell has no {net} strip on {layer}")
        return found


@dataclass(frozen=True)
class EdgeStrip:
    layer: str
    y0: float
    y1: float
    overhang: float


def _lef_rects(ports: list[str], pin: str, where: str) -> list[tuple[str, float, float, float, float]]:
    rects = []
    for port in ports:
        # start every PORT without a layer, so a RECT never borrows the one of the port before
        current_layer = None
        for statement in _lef_statements(port):
            if statement[0] == "LAYER":
                if len(statement) < 2:
                    raise KitError(f"LAYER of pin {pin} in {where} names no layer")
                current_layer = statement[1]
            elif statement[0] in ("POLYGON", "PATH", "VIA"):
                raise KitError(f"pin {pin} in {where} has a {statement[0]}, only RECT shapes are read")
            elif statement[0] == "RECT":
                if current_layer is None:
                    raise KitError(f"RECT of pin {pin} in {where} comes before any LAYER")
                if len(statement) != 5:
                    raise KitError(f"RECT of pin {pin} in {where} does not hold four numbers: "
                                   f"{' '.join(statement)}")
                x0, y0, x1, y1 = _lef_numbers(statement, (1, 2, 3, 4), f"RECT of pin {pin}", where)
                rects.append((current_layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    return rects


@lru_cache(maxsize=None)
def _io_geometry(path: str, reference: str) -> IoGeometry:
    text = _lef_text(path)
    macro = _lef_block(text, "MACRO", reference, path)
    where = f"MACRO {reference} of {path}"

    # take the site named by the reference cell
    sites = [s[1] for s in _lef_statements(macro) if s[:1] == ["SITE"] and len(s) == 2]
    if len(sites) != 1:
        raise KitError(f"MACRO {reference} in {path} names no single SITE")
    _, site_height = _lef_size(_lef_block(text, "SITE", sites[0], path), f"SITE {sites[0]}", path)

    # match the cell height to the site
    pitch, height = _macro_size(path, reference)
    if height != site_height:
        raise KitError(f"MACRO {reference} in {path} is {height} high, "
                       f"but its SITE {sites[0]} is {site_height} high")

    # collect the power strips and the pad
    strips, pad, supplies = [], None, 0
    for pin in re.findall(r"^[ \t]*PIN[ \t]+(\S+)[ \t]*$", macro, re.M):
        header, *ports = re.split(r"^[ \t]*PORT[ \t]*$", _lef_block(macro, "PIN", pin, where), flags=re.M)
        rects = _lef_rects(ports, pin, where)
        supply = any(s in (["USE", "POWER"], ["USE", "GROUND"]) for s in _lef_statements(header))
        if (supply or pin == "pad") and not rects:
            raise KitError(f"pin {pin} in {where} has no RECT")
        if pin == "pad":
            pad = tuple(rects)
        if supply:
            supplies += 1
            for layer_name, x0, y0, x1, y1 in rects:
                if (x0, x1) != (0, pitch):
                    raise KitError(f"{layer_name} RECT of pin {pin} in {where} spans x {x0}..{x1}, "
                                   f"not the cell width 0..{pitch}")
                strips.append(RailStrip(pin.upper(), layer_name, y0, y1))
    if not supplies:
        raise KitError(f"{where} has no pin with USE POWER or USE GROUND")
    if pad is None:
        raise KitError(f"PIN pad is missing in {where}")

    return IoGeometry(site=sites[0], pitch=pitch, height=height,
                      strips=tuple(sorted(strips, key=lambda s: (s.net, s.layer, s.y0))), pad=pad)


def io_geometry(kit: str = DEFAULT_KIT, reference: str = IO_REFERENCE, lef_path=None) -> IoGeometry:
    return _io_geometry(_kit_file(kit, lef_path, IO_LEF), reference)


def io_pin(cell: str, pin: str, kit: str = DEFAULT_KIT, lef_path=None) -> tuple[tuple[str, float, float, float, float], ...]:
    """RECTs of one pin of a kit I/O cell, as (layer, x0, y0, x1, y1), read from the kit's I/O LEF."""
    path = _kit_file(kit, lef_path, IO_LEF)
    macro = _lef_block(_lef_text(path), "MACRO", cell, path)
    where = f"MACRO {cell} of {path}"
    _, *ports = re.split(r"^[ \t]*PORT[ \t]*$", _lef_block(macro, "PIN", pin, where), flags=re.M)
    rects = _lef_rects(ports, pin, where)
    if not rects:
        raise KitError(f"pin {pin} in {where} has no RECT")
    return tuple(rects)


def _edge_strips(cell, width: float, sources: dict, path: str) -> tuple[EdgeStrip, ...]:
    where, layout = f"cell {cell.name} of {path}", cell.layout()
    right = round(width / layout.dbu)

    def um(value) -> float:
        return float(Decimal(round(value)) * Decimal(str(layout.dbu)))

    strips = []
    for name, source in sources.items():
        index = layout.find_layer(*source)
        region = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        if region.is_empty():
            raise KitError(f"{where} has no {name} ({source[0]}/{source[1]}) shapes")
        extent = region.bbox()

        # cut each side one unit inside the edge, so a shape that ends on the edge leaves a sliver
        left_cut = region & db.Region(db.Box(min(extent.left, 0) - 1, extent.bottom, 1, extent.top))
        right_cut = region & db.Region(db.Box(right - 1, extent.bottom, max(extent.right, right) + 1, extent.top))
        pieces = sorted((box.bottom, box.top, -box.left)
                        for box in (polygon.bbox() for polygon in left_cut.merged().each()))
        mirrored = sorted((box.bottom, box.top, box.right - right)
                          for box in (polygon.bbox() for polygon in right_cut.merged().each()))
        if not pieces:
            raise KitError(f"{where} has no {name} on its left edge")
        if pieces != mirrored:
            raise KitError(f"{name} on the left and right edges of {where} is not mirrored")
        strips += [EdgeStrip(name, um(y0), um(y1), um(overhang)) for y0, y1, overhang in pieces]
    return tuple(sorted(strips, key=lambda s: (s.layer, s.y0)))


@lru_cache(maxsize=None)
def _io_edges(gds: str, lef: str, reference: str, sources: tuple) -> tuple[EdgeStrip, ...]:
    pitch = _io_geometry(lef, reference).pitch
    edges = {name: _edge_strips(_cell(gds, name), pitch if name == reference else _macro_size(lef, name)[0],
                                dict(sources), gds)
             for name in dict.fromkeys((reference,) + IO_CHECK_CELLS)}

    # demand the same side edges from every measured cell
    first = edges[reference]
    for name, other in edges.items():
        differ = sorted({strip.layer for strip in set(other) ^ set(first)})
        if differ:
            raise KitError(f"{name} and {reference} in {gds} differ in their {', '.join(differ)} edge strips")
    return first


def io_edges(kit: str = DEFAULT_KIT, reference: str = IO_REFERENCE, gds_path=None,
             lef_path=None) -> tuple[EdgeStrip, ...]:
    sources = tuple((name, layer(name, kit)) for name in IO_EDGE_LAYERS)
    return _io_edges(_kit_file(kit, gds_path, IO_GDS), _kit_file(kit, lef_path, IO_LEF), reference, sources)


# Simulation models

# The island diodes and the NWell bridge's junction take the kit's diode
# library, which has the one section at every corner.
DIODE_LIBRARY = "cornerDIO.lib"
DIODE_SECTION = "dio_tt"

# the project's NWell bridge model, which every deck of a ballasted driver includes
BRIDGE_MODEL = Path(__file__).resolve().parent.parent / "models" / "kuio_nwbal.lib"


@dataclass(frozen=True)
class SpiceModels:
    corner_libs: dict[str, Path]
    osdi: tuple[Path, ...]


def spice_models(kit: str = DEFAULT_KIT) -> SpiceModels:
    models = kit_dir(kit) / NGSPICE_MODELS
    libs = {name: models / f"corner{name}.lib" for name in ("MOSlv", "MOShv", "RES", "CAP")}
    for path in libs.values():
        if not path.is_file():
            raise KitError(f"model library {path} does not exist")

    # load every compiled model of the kit, as the kit's own ngspice set-up does
    osdi = tuple(sorted((kit_dir(kit) / NGSPICE_OSDI).glob("*.osdi")))
    if not osdi:
        raise KitError(f"no compiled models (*.osdi) in {kit_dir(kit) / NGSPICE_OSDI}")
    return SpiceModels(libs, osdi)


def stdcell_liberty(process: str, vdd: float, temp: float, kit: str = DEFAULT_KIT) -> Path:
    """The kit's sg13g2_stdcell Liberty file of a process corner, supply and temperature."""
    names = {"tt": "typ", "ss": "slow", "ff": "fast"}
    if process not in names:
        raise KitError(f"the kit's standard cells have no Liberty file for process '{process}'")
    temperature = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    name = f"sg13g2_stdcell_{names[process]}_{vdd:.2f}".replace(".", "p") + f"V_{temperature}C.lib"
    path = kit_dir(kit) / STDCELL_LIBERTY / name
    if not path.is_file():
        raise KitError(f"the kit has no Liberty file {path}")
    return path


# Current densities

TECH_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
METAL_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUT_LAYERS = ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# The kit's LEF has no current limit for Cont. The SG13G2 Process Specification,
# section Maximum Current Densities, gives 0.3 mA per contact (11 years at 105 C).
CONTACT_CURRENT_MA = 0.3


@lru_cache(maxsize=None)
def _current_densities(path: str) -> dict[str, float]:
    text = _lef_text(path)
    densities, seen = {}, set()
    for name in re.findall(r"^[ \t]*LAYER[ \t]+(\S+)[ \t]*$", text, re.M):
        if name in seen:
            raise KitError(f"LAYER {name} appears twice in {path}")
        seen.add(name)
        for statement in _lef_statements(_lef_block(text, "LAYER", name, path)):
            if statement[:2] != ["DCCURRENTDENSITY", "AVERAGE"]:
                continue

            # take only the single-value form, not the WIDTH or CUTAREA tables
            try:
                value = float(statement[2]) if len(statement) == 3 else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or value <= 0:
                raise KitError(f"DCCURRENTDENSITY of LAYER {name} in {path} is not a positive number: "
                               f"{' '.join(statement)}")
            densities[name] = value

    missing = [name for name in METAL_LAYERS + CUT_LAYERS if name != "Cont" and name not in densities]
    if missing:
        raise KitError(f"{path} has no DCCURRENTDENSITY AVERAGE for LAYER {', '.join(missing)}")
    return densities


def current_densities(kit: str = DEFAULT_KIT, lef_path=None) -> dict[str, float]:
    """DC current limits of the kit: mA per um of width on metals, mA per cut on vias and contacts."""
    # The kit writes its cut limits as mA per cut, as in the process specification,
    # although LEF defines DCCURRENTDENSITY of a cut layer per square um.
    densities = dict(_current_densities(_kit_file(kit, lef_path, TECH_LEF)))
    densities["Cont"] = CONTACT_CURRENT_MA
    return densities


# I/O Liberty

IO_LIBERTY = Path("libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib")


@lru_cache(maxsize=None)
def _liberty(path: str) -> tuple[str, dict[int, int]]:
    raw = _read_text(path)

    def line(position: int) -> int:
        return raw.count("\n", 0, position) + 1

    # Blank comments and line continuations in place, so offsets keep their line numbers,
    # and blank braces and semicolons inside strings, so every brace left is a group's.
    pieces, closes, opens = [], {}, []
    last = 0
    for match in re.finditer(r'"(?:[^"\\\n]|\\.)*"|/\*.*?\*/|\\\n|[{}]', raw, re.S):
        token = match.group()
        if token.startswith("/*") or token == "\\\n":
            pieces += [raw[last:match.start()], re.sub(r"[^\n]", " ", token)]
            last = match.end()
        elif token.startswith('"'):
            pieces += [raw[last:match.start()], re.sub(r"[{};]", " ", token)]
            last = match.end()
        elif token == "{":
            opens.append(match.start())
        elif token == "}":
            if not opens:
                raise KitError(f"{path} has an unmatched '}}' on line {line(match.start())}")
            closes[opens.pop()] = match.start()
    if opens:
        raise KitError(f"{path} has an unclosed '{{' from line {line(opens[-1])}")
    pieces.append(raw[last:])
    return "".join(pieces), closes


def _liberty_groups(text: str, closes: dict, start: int, end: int) -> list[tuple[str, str, int, int]]:
    groups, position = [], start
    while True:
        brace = text.find("{", position, end)
        if brace < 0:
            return groups

        # read the header back to the end of the statement before it
        head_start = max(text.rfind(mark, position, brace) for mark in ";}{") + 1
        head_start = max(head_start, position)
        match = re.fullmatch(r'\s*(\w+)\s*\(\s*"?([^")]*?)"?\s*\)\s*', text[head_start:brace])
        if match:
            groups.append((match.group(1), match.group(2), brace + 1, closes[brace]))
        position = closes[brace] + 1


def _liberty_attributes(text: str, closes: dict, start: int, end: int) -> dict[str, str]:
    # cut the nested groups out, keeping the simple attributes of this level
    kept, position = [], start
    for *_, body_start, body_end in _liberty_groups(text, closes, start, end):
        kept.append(text[position:body_start - 1])
        position = body_end + 1
    kept.append(text[position:end])
    attributes = {}
    for statement in ";".join(kept).split(";"):
        name, colon, value = statement.partition(":")
        if colon and re.fullmatch(r"\s*\w+\s*", name):
            attributes[name.strip()] = value.strip().strip('"')
    return attributes


@lru_cache(maxsize=None)
def _drive_current(path: str, cell: str, pin: str) -> float:
    text, closes = _liberty(path)
    libraries = [g for g in _liberty_groups(text, closes, 0, len(text)) if g[0] == "library"]
    if len(libraries) != 1:
        raise KitError(f"{path} holds {len(libraries)} library groups, expected exactly one")
    _, _, start, end = libraries[0]

    # find the one cell and its one pin
    cells = [g for g in _liberty_groups(text, closes, start, end) if g[:2] == ("cell", cell)]
    if len(cells) != 1:
        raise KitError(f"cell {cell} is missing in {path}" if not cells
                       else f"cell {cell} appears {len(cells)} times in {path}")
    _, _, start, end = cells[0]
    pins = [g for g in _liberty_groups(text, closes, start, end) if g[:2] == ("pin", pin)]
    if len(pins) != 1:
        raise KitError(f"pin {pin} of cell {cell} is missing in {path}" if not pins
                       else f"pin {pin} of cell {cell} appears {len(pins)} times in {path}")
    _, _, start, end = pins[0]

    value = _liberty_attributes(text, closes, start, end).get("drive_current")
    if value is None:
        raise KitError(f"pin {pin} of cell {cell} in {path} has no drive_current")
    try:
        current = float(value)
    except ValueError:
        current = math.nan
    if not math.isfinite(current) or current <= 0:
        raise KitError(f"drive_current of pin {pin} of cell {cell} in {path} is not a positive number: {value}")
    return current


def drive_current(cell: str, pin: str = "pad", kit: str = DEFAULT_KIT, lib_path=None) -> float:
    """Rated drive current in mA of an output pin of a kit I/O cell."""
    # The library's current_unit is 1uA, yet the kit gives drive_current as the mA
    # figure of the cell's name (16 for sg13g2_IOPadOut16mA), so it is read as mA.
    return _drive_current(_kit_file(kit, lib_path, IO_LIBERTY), cell, pin)


# Pad diodes

DIODE_CELLS = ("sg13g2_DCPDiode", "sg13g2_DCNDiode")


@dataclass(frozen=True)
class Junction:
    stripes: tuple[tuple[float, float, float, float], ...]
    area: float
    perimeter: float
    width: float


@lru_cache(maxsize=None)
def _diode_junction(path: str, cell_name: str, active: tuple, marker: tuple) -> Junction:
    cell = _cell(path, cell_name)
    layout = cell.layout()

    def region(source) -> db.Region:
        index = layout.find_layer(*source)
        return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()

    def um(value) -> float:
        return float(Decimal(round(value)) * Decimal(str(layout.dbu)))

    # take the diffusion under the diode marker
    junction = (region(active) & region(marker)).merged()
    polygons = sorted(junction.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    if not polygons:
        raise KitError(f"cell {cell_name} in {path} has no Activ ({active[0]}/{active[1]}) "
                       f"under its diode marker ({marker[0]}/{marker[1]})")
    if not all(polygon.is_box() for polygon in polygons):
        raise KitError(f"a junction stripe of cell {cell_name} in {path} is not a rectangle")

    boxes = [polygon.bbox() for polygon in polygons]
    return Junction(stripes=tuple((um(b.left), um(b.bottom), um(b.right), um(b.top)) for b in boxes),
                    area=float(sum(Decimal(b.area()) for b in boxes) * Decimal(str(layout.dbu)) ** 2),
                    perimeter=um(sum(b.perimeter() for b in boxes)),
                    width=um(min(min(b.width(), b.height()) for b in boxes)))


def diode_junction(cell: str, kit: str = DEFAULT_KIT, gds_path=None) -> Junction:
    """Junction stripes of a kit pad diode: the Activ under Recog.diode, in um."""
    return _diode_junction(_kit_file(kit, gds_path, IO_GDS), cell,
                           layer("Activ.drawing", kit), layer("Recog.diode", kit))


# Interconnect resistance

# the kit's typical interconnect technology file, CONDUCTOR and VIA entries
INTERCONNECT_TYP = Path("libs.tech/parasitics/itf/sg13g2_typ.itf")


@lru_cache(maxsize=None)
def _interconnect(path: str) -> dict[tuple[str, str], dict[str, str]]:
    # drop "$" comments, then read every "KIND name { KEY=VALUE ... }" entry
    text = re.sub(r"\$[^\n]*", "", _read_text(path))
    entries = {}
    for kind, name, body in re.findall(r"^[ \t]*(CONDUCTOR|VIA|DIELECTRIC)[ \t]+(\S+)[ \t]*\{([^}]*)\}", text, re.M):
        if kind != "DIELECTRIC" and (kind, name) in entries:
            raise KitError(f"{kind} {name} appears twice in {path}")
        entries[(kind, name)] = dict(re.findall(r"(\w+)\s*=\s*(\S+)", body))
    return entries


def _interconnect_value(path: str, kind: str, name: str, key: str) -> float:
    entry = _interconnect(path).get((kind, name))
    if entry is None:
        raise KitError(f"{kind} {name} is missing in {path}")
    if key not in entry:
        raise KitError(f"{kind} {name} in {path} has no {key}")
    try:
        value = float(entry[key])
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"{key} of {kind} {name} in {path} is not a positive number: {entry[key]}")
    return value


def sheet_resistance(conductor: str, kit: str = DEFAULT_KIT, itf_path=None) -> float:
    """Typical sheet resistance of a conductor in ohm per square (CONDUCTOR RPSQ)."""
    return _interconnect_value(_kit_file(kit, itf_path, INTERCONNECT_TYP), "CONDUCTOR", conductor, "RPSQ")


def cut_resistance(via: str, kit: str = DEFAULT_KIT, itf_path=None) -> float:
    """Typical resistance of one cut of a via in ohm (VIA RPV); the contact to Activ is ContIntActiv."""
    return _interconnect_value(_kit_file(kit, itf_path, INTERCONNECT_TYP), "VIA", via, "RPV")


def diode_library(models: SpiceModels) -> Path:
    """The kit's diode library beside its MOS libraries."""
    path = models.corner_libs["MOShv"].parent / DIODE_LIBRARY
    if not path.is_file():
        raise KitError(f"model library {path} does not exist")
    return path
