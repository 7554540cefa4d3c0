"""LEF abstract of a row cell."""

import klayout.db as db

from kuballast import kit

ROUTING_METALS = ("Metal1", "Metal2")
CONDUCTORS = ("Cont", "Metal1", "Via1", "Metal2")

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
    """Name, drawing and label layers of each routing metal, read from the kit when first needed."""
    return tuple((metal, kit.layer(f"{metal}.drawing"), kit.layer(f"{metal}.text"))
                 for metal in ROUTING_METALS)


def _outline(layout, top, cell):
    outline = kit.boundary_layer()
    boxes = list(_region(layout, top, outline).each())
    if len(boxes) != 1 or not boxes[0].is_box():
        raise LefError(f"{cell}: needs exactly one outline box on {outline[0]}/{outline[1]}, "
                       f"found {len(boxes)} shapes")
    box = boxes[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell}: outline box starts at ({box.left * layout.dbu:g}, "
                       f"{box.bottom * layout.dbu:g}) um, not at the origin")
    return box


def _metal(layout, top, cell, metal, known):
    name, drawing, label = metal
    polygons = list(_region(layout, top, drawing).merged().each())
    owners = {}
    probes = {}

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
        probes.setdefault(text.string, []).append((name, text.position()))

    pins = {}
    obstructions = []
    for i, polygon in enumerate(polygons):
        if i in owners:
            pins.setdefault(owners[i], []).append(polygon)
        else:
            obstructions.append(polygon)
    return pins, obstructions, probes


def _antenna_areas(layout, top, probes):
    """Gate and diffusion area in square database units that each pin's net reaches."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def extract(name):
        return netlist.make_layer(layout.layer(*kit.layer(f"{name}.drawing")), name)

    # split the active area into gates and diffusion
    active, poly = extract("Activ"), extract("GatPoly")
    diffusion = active - poly
    netlist.register(diffusion, "diffusion")

    # connect diffusion and poly up through the routing metals
    layers = {name: extract(name) for name in CONDUCTORS}
    for region in (diffusion, poly, *layers.values()):
        netlist.connect(region)
    netlist.connect(diffusion, layers["Cont"])
    netlist.connect(poly, layers["Cont"])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        netlist.connect(layers[lower], layers[upper])
    netlist.extract_netlist()

    # gather the shapes of every net a pin label sits on
    areas = {}
    for pin, points in probes.items():
        gates, diffusions = db.Region(), db.Region()
        for name, point in points:
            net = netlist.probe_net(layers[name], point)
            gates += netlist.shapes_of_net(net, poly, True) & active
            diffusions += netlist.shapes_of_net(net, diffusion, True)
        areas[pin] = gates.area(), diffusions.area()
    return areas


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


def write_row_lef(gds_path, cell: str, site: str, directions: dict[str, str]) -> str:
    """Return the LEF text of row cell `cell` read from the GDS file `gds_path`."""
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{cell}: cannot read {gds_path}: {error}") from None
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

    def square_um(value):
        return f"{value * (steps / 1000) ** 2:.4f}".rstrip("0").rstrip(".")

    outline = _outline(layout, top, cell)

    # collect each pin's metal and the unlabelled rest
    known = set(directions) | set(SUPPLIES)
    ports = {}
    probes = {}
    obstructions = []
    for metal in _metals():
        pins, rest, labels = _metal(layout, top, cell, metal, known)
        for pin, polygons in pins.items():
            ports.setdefault(pin, []).append((metal[0], polygons))
        for pin, points in labels.items():
            probes.setdefault(pin, []).extend(points)
        if rest:
            obstructions.append((metal[0], rest))

    missing = sorted(known - set(ports))
    if missing:
        raise LefError(f"{cell}: no label for pin {', '.join(missing)}")

    # measure the antenna areas of inputs and outputs
    areas = _antenna_areas(layout, top, {pin: points for pin, points in probes.items()
                                         if pin not in SUPPLIES})
    antennas = {}
    for pin in sorted(directions):
        gate, diffusion = areas[pin]
        if directions[pin] == "INPUT":
            if not gate:
                raise LefError(f"{cell}: input pin {pin} reaches no gate, so its "
                               f"ANTENNAGATEAREA cannot be written")
            antennas[pin] = ["    ANTENNAMODEL OXIDE1 ;"] + [
                f"      ANTENNAGATEAREA {square_um(gate)} LAYER {name} ;" for name, _ in ports[pin]]
        elif directions[pin].startswith("OUTPUT"):
            if not diffusion:
                raise LefError(f"{cell}: output pin {pin} reaches no diffusion, so its "
                               f"ANTENNADIFFAREA cannot be written")
            antennas[pin] = [f"    ANTENNADIFFAREA {square_um(diffusion)} LAYER {name} ;"
                             for name, _ in ports[pin]]

    # write header and macro
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        f"# Generated by kuballast.views.lef from {gds_path}; do not edit.",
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
            lines += [f"    DIRECTION {directions[pin]} ;", "    USE SIGNAL ;",
                      *antennas.get(pin, [])]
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
