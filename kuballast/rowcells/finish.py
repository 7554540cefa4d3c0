# Finishing step for lclayout row cells

import math
from pathlib import Path

import klayout.db as db

from kuballast import kit


class FinishError(Exception):
    pass


def _box(layout: db.Layout, x0: float, y0: float, x1: float, y1: float) -> db.Box:
    return db.DBox(x0, y0, x1, y1).to_itype(layout.dbu)


def finish(source: Path, target: Path, cell_name: str, ports: list[str],
           kit_name: str = kit.DEFAULT_KIT) -> float:
    """Complete an lclayout cell with the kit's row edges; return its width in um."""
    geometry = kit.row_geometry(kit_name)
    edges = kit.row_edges(kit_name)

    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(cell_name)
    if cell is None:
        raise FinishError(f"{source}: no cell {cell_name}")

    def index(name: str) -> int:
        return layout.layer(*kit.layer(name, kit_name))

    boundary = layout.layer(*kit.boundary_layer(kit_name))
    activ = index("Activ.drawing")
    cont = index("Cont.drawing")
    metal1 = index("Metal1.drawing")
    metal1_pin = index("Metal1.pin")
    metal1_text = index("Metal1.text")
    nwell = index("NWell.drawing")
    psd = index("pSD.drawing")

    # round the outline up to whole sites
    outline = db.Region(cell.shapes(boundary)).bbox()
    if outline.empty():
        raise FinishError(f"{source}: lclayout wrote no outline")
    site = geometry.site_width
    width = math.ceil(round(outline.width() * layout.dbu / site, 6)) * site
    width = round(width, 6)
    height = geometry.row_height
    if abs(outline.height() * layout.dbu - height) > layout.dbu:
        raise FinishError(f"{source}: outline height {outline.height() * layout.dbu} um, row is {height} um")

    # keep the pin labels, drop the routing labels lclayout leaves on drawing layers
    labels = {}
    for li in layout.layer_indexes():
        for shape in list(cell.shapes(li).each()):
            if shape.is_text():
                if li == metal1_text and shape.text.string not in ("VDD", "VSS"):
                    labels[shape.text.string] = shape.text.dup()
                cell.shapes(li).erase(shape)
    for li in (boundary, nwell, psd, metal1_pin):
        cell.shapes(li).clear()

    signals = [p for p in ports if p not in ("VDD", "VSS")]
    missing = [p for p in signals if p not in labels]
    extra = [p for p in labels if p not in signals]
    if missing or extra:
        raise FinishError(f"{cell_name}: pins without a label {missing}, labels without a port {extra}")

    # check that nothing of lclayout's reaches past the side edges
    inside = _box(layout, 0, -1e3, width, 1e3)
    for li in (activ, cont, metal1, index("GatPoly.drawing")):
        outside = db.Region(cell.shapes(li)) - db.Region(inside)
        if not outside.is_empty():
            raise FinishError(f"{cell_name}: {layout.get_info(li)} reaches past the cell's sides")

    # fill each source and drain with contacts
    fill_contacts(layout, cell, kit_name)

    # close the notches where lclayout's poly wires meet the narrower gates
    poly = index("GatPoly.drawing")
    gates_before = db.Region(cell.shapes(poly)) & db.Region(cell.shapes(activ))
    half_space = kit.rule("Gat_b", kit_name) / 2 / layout.dbu
    closed = db.Region(cell.shapes(poly)).merged().sized(half_space).sized(-half_space)
    if not ((closed & db.Region(cell.shapes(activ))) ^ gates_before).is_empty():
        raise FinishError(f"{cell_name}: closing the poly notches would change a gate")
    cell.shapes(poly).clear()
    cell.shapes(poly).insert(closed)

    # draw outline, wells, implants and tie strips as the kit's cells have them
    cell.shapes(boundary).insert(_box(layout, 0, 0, width, height))
    side, y0, y1 = edges.nwell
    cell.shapes(nwell).insert(_box(layout, -side, y0, width + side, y1))
    for side, y0, y1 in (edges.psd_pmos, edges.psd_tie):
        cell.shapes(psd).insert(_box(layout, -side, y0, width + side, y1))
    for y0, y1 in (edges.tie_vss, edges.tie_vdd):
        cell.shapes(activ).insert(_box(layout, 0, y0, width, y1))
        centre = (y0 + y1) / 2
        half = edges.tie_contact_size / 2
        x = edges.tie_contact_offset
        while x + half <= width + 1e-9:
            cell.shapes(cont).insert(_box(layout, x - half, centre - half, x + half, centre + half))
            x += edges.tie_contact_pitch

    # draw the rails over the full width, with pins and labels
    for name, (y0, y1) in (("VSS", geometry.vss_rail), ("VDD", geometry.vdd_rail)):
        rail = _box(layout, 0, y0, width, y1)
        cell.shapes(metal1).insert(rail)
        cell.shapes(metal1_pin).insert(rail)
        cell.shapes(metal1_text).insert(db.Text(name, db.Trans(rail.center())))
    metal = db.Region(cell.shapes(metal1))
    metal.merge()
    cell.shapes(metal1).clear()
    cell.shapes(metal1).insert(metal)

    # mark each signal pin on the metal under its label
    for name in signals:
        text = labels[name]
        probe = db.Region(db.Box(text.trans.disp - db.Vector(1, 1), text.trans.disp + db.Vector(1, 1)))
        under = metal.interacting(probe)
        if under.is_empty():
            raise FinishError(f"{cell_name}: label {name} has no Metal1 under it")
        cell.shapes(metal1_pin).insert(under)
        cell.shapes(metal1_text).insert(text)

    # leave the timestamps out, so that two builds give the same bytes
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(target), options)
    return width


def _column(contact: db.Box, y0: int, y1: int) -> db.Box:
    return db.Box(contact.left, y0, contact.right, y1)


def fill_contacts(layout: db.Layout, cell: db.Cell, kit_name: str = kit.DEFAULT_KIT) -> int:
    """Replace each lone source and drain contact by the longest column the rules allow; return the count added."""
    def index(name: str) -> int:
        return layout.layer(*kit.layer(name, kit_name))

    def rule(name: str) -> int:
        return round(kit.rule(name, kit_name) / layout.dbu)

    activ, poly = index("Activ.drawing"), index("GatPoly.drawing")
    cont, metal1 = index("Cont.drawing"), index("Metal1.drawing")
    size, space, enclosure = rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_c")
    gate_space, metal_space, endcap, grid = rule("Cnt_f"), rule("M1_b"), rule("M1_c1"), rule("grid")
    pitch = size + space

    # split diffusion into sources and drains at the gates
    gates = db.Region(cell.shapes(poly))
    diffusion = (db.Region(cell.shapes(activ)) - gates).merged()
    inner = diffusion.sized(-enclosure)
    metal = db.Region(cell.shapes(metal1)).merged()
    contacts = db.Region(cell.shapes(cont))
    added = 0

    for region in diffusion.each():
        piece = db.Region(region)
        found = contacts.inside(piece)
        if found.count() != 1:
            continue
        contact = next(found.each()).bbox()
        if contact.width() != size or contact.height() != size:
            continue

        # find how far the column may run inside the diffusion
        room = (inner & piece) - gates.sized(gate_space)
        column = room & db.Region(_column(contact, piece.bbox().bottom, piece.bbox().top))
        span = next((p.bbox() for p in column.each() if contact.inside(p.bbox())), None)
        if span is None or span.left > contact.left or span.right < contact.right:
            continue
        low, high = span.bottom, span.top

        # stop short of other contacts and of metal on other nets
        own = metal.interacting(db.Region(contact))
        foreign_metal = (metal - own).merged()
        blocked = (contacts - db.Region(contact)).sized(space)
        blocked += foreign_metal.sized(metal_space, metal_space + endcap)
        for box in (blocked & db.Region(_column(contact, low, high))).each():
            box = box.bbox()
            if box.top <= contact.bottom:
                low = max(low, box.top)
            elif box.bottom >= contact.top:
                high = min(high, box.bottom)
            else:
                low = high = None
                break
        if low is None:
            continue

        # pack the column at the least pitch, centred on the room left; one column never
        # forms the larger arrays that need the wider spacing Cnt.b1
        count = (high - low + space) // pitch
        if count < 2:
            continue
        length = count * pitch - space
        start = low + (high - low - length) // 2 // grid * grid
        boxes = [_column(contact, start + k * pitch, start + k * pitch + size) for k in range(count)]
        for shape in list(cell.shapes(cont).each()):
            if shape.bbox() == contact:
                cell.shapes(cont).erase(shape)
        for box in boxes:
            cell.shapes(cont).insert(box)

        # cover the column with metal that reaches the old contact's metal
        strip = _column(contact, min(boxes[0].bottom - endcap, contact.bottom),
                        max(boxes[-1].top + endcap, contact.top))
        cell.shapes(metal1).insert(strip)
        added += count - 1
    return added
