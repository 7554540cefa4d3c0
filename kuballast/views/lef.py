"""LEF abstract of a row cell."""

import klayout.db as db

from kuballast import kit

ROUTING_METALS = ("Metal1", "Metal2")

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU")


class LefError(Exception):
    """A row cell's layout that cannot be written as a LEF macro."""


def _region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def _texts(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return list(db.Texts(top.begin_shapes_rec(index)).each())


def _metals():
    """Name, drawing, pin and label layers of each routing metal, read from the kit when first needed."""
    return tuple((metal, kit.layer(f"{metal}.drawing"), kit.layer(f"{metal}.pin"), kit.layer(f"{metal}.text"))
                 for metal in ROUTING_METALS)


def _outline(layout, top, cell, site_width, row_height):
    outline = kit.boundary_layer()
    boxes = list(_region(layout, top, outline).each())
    if len(boxes) != 1 or not boxes[0].is_box():
        raise LefError(f"{cell}: needs exactly one outline box on {outline[0]}/{outline[1]}, "
                       f"found {len(boxes)} shapes")
    box = boxes[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell}: outline box starts at ({box.left * layout.dbu:g}, "
                       f"{box.bottom * layout.dbu:g}) um, not at the origin")

    # compare in database units to keep float noise out of the checks
    site = round(site_width / layout.dbu)
    if site < 1 or box.width() % site:
        raise LefError(f"{cell}: outline width {box.width() * layout.dbu:g} um is not a "
                       f"whole number of {site_width:g} um sites")
    if box.height() != round(row_height / layout.dbu):
        raise LefError(f"{cell}: outline height {box.height() * layout.dbu:g} um differs "
                       f"from the row height {row_height:g} um")
    return box


def _metal(layout, top, cell, metal, known):
    name, drawing, pin, label = metal
    polygons = list(_region(layout, top, drawing).merged().each())
    owners = {}

    # assign each merged polygon to the label inside it
    for text in _texts(layout, top, label):
        where = f"({text.x * layout.dbu:g}, {text.y * layout.dbu:g}) um"
        if text.string not in known:
            raise LefError(f"{cell}: label {text.string} at {where} names no pin of the cell")
        hits = [i for i, polygon in enumerate(polygons) if polygon.inside(text.position())]
        if not hits:
            raise LefError(f"{cell}: label {text.string} at {where} has no {name} under it")
        for i in hits:
            if owners.setdefault(i, text.string) != text.string:
                raise LefError(f"{cell}: labels {owners[i]} and {text.string} lie on one "
                               f"{name} region")

    # reject pin shapes that are not on labelled metal
    labelled = db.Region()
    for i in owners:
        labelled.insert(polygons[i])
    stray = _region(layout, top, pin) - labelled
    if not stray.is_empty():
        box = stray.bbox()
        raise LefError(f"{cell}: {name} pin shape at ({box.left * layout.dbu:g}, "
                       f"{box.bottom * layout.dbu:g}) um lies outside labelled {name}")

    pins = {}
    obstructions = []
    for i, polygon in enumerate(polygons):
        if i in owners:
            pins.setdefault(owners[i], []).append(polygon)
        else:
            obstructions.append(polygon)
    return pins, obstructions


def _rectangles(cell, name, polygons, dbu):
    boxes = []
    for polygon in polygons:
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                box = piece.bbox()
                raise LefError(f"{cell}: {name} near ({box.left * dbu:g}, {box.bottom * dbu:g}) "
                               f"um is not Manhattan and cannot be written as RECT")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def write_row_lef(gds_path, cell: str, site: str, site_width: float, row_height: float,
                  directions: dict[str, str]) -> str:
    """Return the LEF text of row cell `cell` read from the GDS file `gds_path`."""
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{cell}: no such cell in {gds_path}")

    # check the caller's pin directions
    for pin, direction in directions.items():
        if pin in SUPPLIES:
            raise LefError(f"{cell}: supply {pin} is added by the writer and must not be "
                           f"given a direction")
        if direction not in DIRECTIONS:
            raise LefError(f"{cell}: pin {pin} has direction {direction!r}, expected one of "
                           f"{', '.join(DIRECTIONS)}")

    # keep every coordinate on the 0.001 um grid of UNITS DATABASE MICRONS 1000
    steps = layout.dbu * 1000
    if abs(steps - round(steps)) > 1e-9 or round(steps) < 1:
        raise LefError(f"{cell}: database unit {layout.dbu:g} um is finer than 0.001 um")
    steps = round(steps)

    def um(value):
        return f"{value * steps / 1000:.3f}".rstrip("0").rstrip(".")

    outline = _outline(layout, top, cell, site_width, row_height)

    # collect each pin's metal and the unlabelled rest
    known = set(directions) | set(SUPPLIES)
    ports = {}
    obstructions = []
    for metal in _metals():
        pins, rest = _metal(layout, top, cell, metal, known)
        for pin, polygons in pins.items():
            ports.setdefault(pin, []).append((metal[0], polygons))
        if rest:
            obstructions.append((metal[0], rest))

    missing = sorted(known - set(ports))
    if missing:
        raise LefError(f"{cell}: no label for pin {', '.join(missing)}")

    # write header and macro
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        f"# Generated by kuballast.views.lef from build/gds/{cell}.gds; do not edit.",
        "",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]

    for pin in sorted(ports):
        lines.append(f"  PIN {pin}")
        if pin in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[pin]} ;",
                      "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {directions[pin]} ;", "    USE SIGNAL ;"]
        lines.append("    PORT")
        for name, polygons in ports[pin]:
            lines.append(f"      LAYER {name} ;")
            for box in _rectangles(cell, name, polygons, layout.dbu):
                lines.append(f"        RECT {um(box.left)} {um(box.bottom)} "
                             f"{um(box.right)} {um(box.top)} ;")
        lines += ["    END", f"  END {pin}"]

    if obstructions:
        lines.append("  OBS")
        for name, polygons in obstructions:
            lines.append(f"    LAYER {name} ;")
            for box in _rectangles(cell, name, polygons, layout.dbu):
                lines.append(f"      RECT {um(box.left)} {um(box.bottom)} "
                             f"{um(box.right)} {um(box.top)} ;")
        lines.append("  END")

    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
