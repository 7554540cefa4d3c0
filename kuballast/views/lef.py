"""LEF abstracts of row cells and blocks."""

import klayout.db as db

from kuballast import kit

ROUTING_METALS = ("Metal1", "Metal2")
CONDUCTORS = ("Cont", "Metal1", "Via1", "Metal2")

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU")

BLOCK_METALS = ROUTING_METALS + ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
BLOCK_CONDUCTORS = CONDUCTORS + ("Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
                                 "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
BLOCK_DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT")
BLOCK_USES = ("POWER", "GROUND")

# Let a block turn and mirror to face any die edge, as the kit's I/O cells may.
BLOCK_SYMMETRY = "X Y R90"


class LefError(Exception):
    """A cell's layout that cannot be written as a LEF macro."""


def _read(gds_path, cell):
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{cell}: cannot read {gds_path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{cell}: no such cell in {gds_path}")
    return layout, top


def _units(layout, cell):
    """Formatters of a length and an area in database units as um and square um."""
    # keep every coordinate on the 0.001 um grid of UNITS DATABASE MICRONS 1000
    steps = layout.dbu * 1000
    if abs(steps - round(steps)) > 1e-9 or round(steps) < 1:
        raise LefError(f"{cell}: database unit {layout.dbu:g} um is finer than 0.001 um")
    steps = round(steps)

    def um(value):
        return f"{value * steps / 1000:.3f}".rstrip("0").rstrip(".")

    def square_um(value):
        return f"{value * (steps / 1000) ** 2:.4f}".rstrip("0").rstrip(".")

    return um, square_um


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


def _metals(names):
    """Name, drawing and label layers of each metal, read from the kit when first needed."""
    return tuple((metal, kit.layer(f"{metal}.drawing"), kit.layer(f"{metal}.text"))
                 for metal in names)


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


def _pins(layout, top, cell, names, known):
    """Labelled metal and label points of each pin, and the unlabelled metal of each layer."""
    ports = {}
    probes = {}
    obstructions = []
    for metal in _metals(names):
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
    return ports, probes, obstructions


def conductor_nets(layout, top, conductors=CONDUCTORS):
    """Nets of diffusion, poly and the given conductors, wells left out; return the netlist and its layers."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def extract(name):
        return netlist.make_layer(layout.layer(*kit.layer(f"{name}.drawing")), name)

    # split the active area into gates and diffusion
    active, poly = extract("Activ"), extract("GatPoly")
    diffusion = active - poly
    netlist.register(diffusion, "diffusion")

    # Connect diffusion and poly up through the conductors alone. The wells stay out,
    # so that a diffusion joined to another only through a well resistor is its own net.
    layers = {name: extract(name) for name in conductors}
    for region in (diffusion, poly, *layers.values()):
        netlist.connect(region)
    netlist.connect(diffusion, layers["Cont"])
    netlist.connect(poly, layers["Cont"])
    for lower, upper in zip(conductors, conductors[1:]):
        netlist.connect(layers[lower], layers[upper])
    netlist.extract_netlist()
    return netlist, dict(layers, Activ=active, GatPoly=poly, diffusion=diffusion)


def _antenna_areas(layout, top, probes, conductors=CONDUCTORS):
    """Gate and diffusion area in square database units that each pin's net reaches."""
    netlist, layers = conductor_nets(layout, top, conductors)
    active, poly, diffusion = layers["Activ"], layers["GatPoly"], layers["diffusion"]

    # gather the shapes of every net a pin label sits on, once a net
    areas = {}
    for pin, points in probes.items():
        nets = {}
        for name, point in points:
            net = netlist.probe_net(layers[name], point)
            nets[net.cluster_id] = net
        gates, diffusions = db.Region(), db.Region()
        for net in nets.values():
            gates += netlist.shapes_of_net(net, poly, True) & active
            diffusions += netlist.shapes_of_net(net, diffusion, True)
        areas[pin] = gates.area(), diffusions.area()
    return areas


def _gate_lines(cell, pin, layers, gate, square_um):
    if not gate:
        raise LefError(f"{cell}: input pin {pin} reaches no gate, so its "
                       f"ANTENNAGATEAREA cannot be written")
    return ["    ANTENNAMODEL OXIDE1 ;"] + [
        f"      ANTENNAGATEAREA {square_um(gate)} LAYER {name} ;" for name in layers]


def _diffusion_lines(cell, pin, kind, layers, diffusion, square_um):
    if not diffusion:
        raise LefError(f"{cell}: {kind} pin {pin} reaches no diffusion, so its "
                       f"ANTENNADIFFAREA cannot be written")
    return [f"    ANTENNADIFFAREA {square_um(diffusion)} LAYER {name} ;" for name in layers]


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


def _macro(gds_path, cell, properties):
    return [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        f"# Generated by kuballast.views.lef from {gds_path}; do not edit.",
        "",
        f"MACRO {cell}",
        *properties,
    ]


def _pin(cell, pin, header, layers, dbu, um):
    lines = [f"  PIN {pin}", *header, "    PORT"]
    for name, polygons in layers:
        lines.append(f"      LAYER {name} ;")
        for box in _rectangles(cell, name, polygons, dbu):
            lines.append(f"        RECT {um(box.left)} {um(box.bottom)} "
                         f"{um(box.right)} {um(box.top)} ;")
    return lines + ["    END", f"  END {pin}"]


def _obstruction(cell, obstructions, dbu, um):
    if not obstructions:
        return []
    lines = ["  OBS"]
    for name, polygons in obstructions:
        lines.append(f"    LAYER {name} ;")
        for box in _rectangles(cell, name, polygons, dbu):
            lines.append(f"      RECT {um(box.left)} {um(box.bottom)} "
                         f"{um(box.right)} {um(box.top)} ;")
    return lines + ["  END"]


def write_row_lef(gds_path, cell: str, site: str, directions: dict[str, str]) -> str:
    """Return the LEF text of row cell `cell` read from the GDS file `gds_path`."""
    layout, top = _read(gds_path, cell)

    # check the caller's pin directions
    for pin, direction in directions.items():
        if pin in SUPPLIES:
            raise LefError(f"{cell}: supply {pin} is added by the writer and must not be "
                           f"given a direction")
        if direction not in DIRECTIONS:
            raise LefError(f"{cell}: pin {pin} has direction {direction!r}, expected one of "
                           f"{', '.join(DIRECTIONS)}")

    um, square_um = _units(layout, cell)
    outline = _outline(layout, top, cell)

    # collect each pin's metal and the unlabelled rest
    ports, probes, obstructions = _pins(layout, top, cell, ROUTING_METALS,
                                        set(directions) | set(SUPPLIES))

    # measure the antenna areas of inputs and outputs
    areas = _antenna_areas(layout, top, {pin: points for pin, points in probes.items()
                                         if pin not in SUPPLIES})
    antennas = {}
    for pin in sorted(directions):
        gate, diffusion = areas[pin]
        layers = [name for name, _ in ports[pin]]
        if directions[pin] == "INPUT":
            antennas[pin] = _gate_lines(cell, pin, layers, gate, square_um)
        elif directions[pin].startswith("OUTPUT"):
            antennas[pin] = _diffusion_lines(cell, pin, "output", layers, diffusion, square_um)

    # write header, pins and obstructions
    lines = _macro(gds_path, cell, [
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ])
    for pin in sorted(ports):
        if pin in SUPPLIES:
            header = ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[pin]} ;", "    SHAPE ABUTMENT ;"]
        else:
            header = [f"    DIRECTION {directions[pin]} ;", "    USE SIGNAL ;",
                      *antennas.get(pin, [])]
        lines += _pin(cell, pin, header, ports[pin], layout.dbu, um)
    lines += _obstruction(cell, obstructions, layout.dbu, um)
    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_block_lef(gds_path, cell: str, directions: dict[str, str],
                    supplies: dict[str, str]) -> str:
    """Return the LEF text of block `cell` read from the GDS file `gds_path`."""
    layout, top = _read(gds_path, cell)

    # check the caller's pin directions and supply uses
    for pin, direction in directions.items():
        if pin in supplies:
            raise LefError(f"{cell}: pin {pin} is given both a direction and a supply use")
        if direction not in BLOCK_DIRECTIONS:
            raise LefError(f"{cell}: pin {pin} has direction {direction!r}, expected one of "
                           f"{', '.join(BLOCK_DIRECTIONS)}")
    for pin, use in supplies.items():
        if use not in BLOCK_USES:
            raise LefError(f"{cell}: supply {pin} has use {use!r}, expected one of "
                           f"{', '.join(BLOCK_USES)}")

    # flatten, so that every probed net holds all of its shapes in the top cell
    top.flatten(True)

    um, square_um = _units(layout, cell)
    outline = _outline(layout, top, cell)

    # collect each pin's metal and the unlabelled rest
    ports, probes, obstructions = _pins(layout, top, cell, BLOCK_METALS,
                                        set(directions) | set(supplies))

    # measure the antenna areas of the signal pins
    areas = _antenna_areas(layout, top, {pin: points for pin, points in probes.items()
                                         if pin in directions}, BLOCK_CONDUCTORS)
    antennas = {}
    for pin in sorted(directions):
        gate, diffusion = areas[pin]
        layers = [name for name, _ in ports[pin]]
        if directions[pin] == "INPUT":
            antennas[pin] = _gate_lines(cell, pin, layers, gate, square_um)
            continue
        kind = "inout" if directions[pin] == "INOUT" else "output"
        antennas[pin] = _diffusion_lines(cell, pin, kind, layers, diffusion, square_um)
        if kind == "inout" and gate:
            antennas[pin] += _gate_lines(cell, pin, layers, gate, square_um)

    # Cover the whole outline on Metal1, because the block is full of it and a router
    # must stay out. Decompose the Metal1 pieces all the same, to refuse a non-Manhattan one.
    for name, polygons in obstructions:
        if name == "Metal1":
            _rectangles(cell, name, polygons, layout.dbu)
    obstructions = [("Metal1", [db.Polygon(outline)])] + [
        (name, polygons) for name, polygons in obstructions if name != "Metal1"]

    # write header, pins and obstructions
    lines = _macro(gds_path, cell, [
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
        f"  SYMMETRY {BLOCK_SYMMETRY} ;",
    ])
    for pin in sorted(ports):
        if pin in supplies:
            header = ["    DIRECTION INOUT ;", f"    USE {supplies[pin]} ;"]
        else:
            header = [f"    DIRECTION {directions[pin]} ;", "    USE SIGNAL ;", *antennas[pin]]
        lines += _pin(cell, pin, header, ports[pin], layout.dbu, um)
    lines += _obstruction(cell, obstructions, layout.dbu, um)
    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
