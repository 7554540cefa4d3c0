# Driver block generator tests

import math
import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from kuballast import electromigration as em
from kuballast import kit
from kuballast.blocks import driver, join, slot
from kuballast.views import lef

CELLS = Path(__file__).parent.parent / "cells"
CASES = Path(__file__).parent / "cases" / "driver"
DEFAULT = driver.DriverParams()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver")
    gds = folder / f"{driver.CELL}.gds"
    print(f"drawing {gds}")
    drawn = driver.generate(gds)
    return gds, drawn


# parameters just past each limit

@pytest.mark.parametrize("change, message", [
    ({"fingers": 7}, "even count"),
    ({"fingers": 0}, "even count"),
    ({"length": 0.445}, "hv minimum"),
    ({"nmos_width": 0.485}, "nmos_width 0.485 um lies outside"),
    ({"nmos_width": 14.505}, "nmos_width 14.505 um lies outside"),
    ({"pmos_width": 0.485}, "pmos_width 0.485 um lies outside"),
    ({"pmos_width": 18.765}, "pmos_width 18.765 um lies outside"),
    ({"bridge": 0.205}, "Activ spacing"),
    ({"landing": 0.285}, "past the top of the IOVDD strip"),
    ({"landing": 25.505}, "would reach the strip gap"),
    ({"landing": 22.005}, "TopMetal2 IOVDD strip"),
    ({"landing": 25.495}, "Metal3 IOVDD strip"),
    ({"island": 1.255}, "narrower than the 1.26 um stripe"),
    ({"current": 0.0}, "must be positive"),
    ({"current": -16.0}, "must be positive"),
])
def test_frame_refuses_parameter_past_limit(change, message):
    print(f"refusing {change}")
    with pytest.raises(driver.DriverError, match=message):
        driver.frame(replace(DEFAULT, **change))


@pytest.mark.parametrize("change", [
    {"fingers": 2}, {"length": 0.45}, {"nmos_width": 0.49}, {"nmos_width": 14.5},
    {"pmos_width": 0.49}, {"pmos_width": 18.76}, {"bridge": 0.21}, {"landing": 0.29},
    {"landing": 25.5}, {"landing": 22.0}, {"island": 1.26}, {"current": 0.001},
])
def test_frame_takes_parameter_at_limit(change):
    print(f"taking {change}")
    driver.frame(replace(DEFAULT, **change))


def test_finger_count_past_pitch_is_refused(tmp_path):
    print("drawing ten fingers, two more than the pitch holds")
    with pytest.raises(driver.DriverError, match="10 fingers do not fit"):
        driver.generate(tmp_path / "ten.gds", replace(DEFAULT, fingers=10))


def test_nokit_fails():
    with pytest.raises(kit.KitError):
        driver.frame(DEFAULT, "nokit")


# outline and supplies against the kit's I/O LEF

def test_outline_ends_below_top_iovdd_strip_by_landing(built):
    _, drawn = built
    geometry = kit.io_geometry()
    bottom, top = geometry.bands("IOVDD", "Metal3")[1]
    y_drv = drawn.frame.y_drv / 1000
    assert y_drv == pytest.approx(top - DEFAULT.landing)
    assert bottom <= y_drv < top
    assert drawn.frame.pitch / 1000 == geometry.pitch


def test_supply_pins_match_kit_strips(built, tmp_path):
    gds, drawn = built
    text = lef.write_block_lef(gds, driver.CELL, driver.pin_directions(CELLS / f"{driver.CELL}.cdl", driver.CELL),
                               driver.SUPPLIES)
    y_drv = drawn.frame.y_drv / 1000
    for net in ("IOVSS", "IOVDD"):
        block = text[text.index(f"  PIN {net}\n"):text.index(f"  END {net}\n")]
        found = set()
        layer = None
        for line in block.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                x0, y0, x1, y1 = map(float, words[1:5])
                found.add((layer, x0, y0, x1, y1))
        expected = {(s.layer, 0.0, s.y0, 80.0, min(s.y1, y_drv)) for s in kit.io_geometry().strips
                    if s.net == net and s.y0 < y_drv}
        print(f"{net}: {len(found)} strips in the LEF")
        assert found == expected


def test_pad_pin_matches_kit_pad(built):
    gds, drawn = built
    pieces = drawn.pins["PAD"]
    for layer, x0, y0, x1, y1 in kit.io_geometry().pad:
        assert (layer, round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)) in pieces
    core = [p for p in pieces if p[0] == "Metal2" and p[4] == drawn.frame.y_drv]
    assert len(core) == 1
    for net in ("PGATE", "NGATE"):
        assert [p[4] for p in drawn.pins[net]] == [drawn.frame.y_drv]


# connectivity of the drawn layout, with the NWell left out

def _nets(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return lef.conductor_nets(layout, layout.cell(driver.CELL), ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"))


def test_drain_nets_pair_up_and_stay_apart(built):
    gds, drawn = built
    l2n, layers = _nets(gds)

    def net_at(x, y):
        net = l2n.probe_net(layers["diffusion"], db.Point(x, y))
        assert net is not None, f"no diffusion at ({x / 1000}, {y / 1000}) um"
        return net.cluster_id

    pad = l2n.probe_net(layers["Metal2"], db.Point(40000, 1500)).cluster_id
    nmos = {finger: net_at(x, y) for finger, x, y in drawn.nmos_drains}
    pmos = {finger: net_at(x, y) for finger, x, y in drawn.pmos_drains}
    print(f"{len(nmos)} NMOS and {len(pmos)} PMOS drains")
    assert len(nmos) == len(pmos) == DEFAULT.fingers
    for finger in nmos:
        assert nmos[finger] == pmos[finger], f"DRN{finger} does not join its NMOS and PMOS drains"
    assert len(set(nmos.values())) == DEFAULT.fingers, "two DRN nets are joined"
    assert pad not in nmos.values(), "a drain is wired to PAD"
    for island in drawn.islands:
        x, y = island.centre
        assert net_at(x, y) == pad, f"the {island.kind} island at x {x / 1000} um is not on PAD"


def test_every_bridge_well_is_marked(built):
    gds, drawn = built
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(driver.CELL)
    wells = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("NWell.drawing")))).merged()
    texts = [t for t in db.Texts(top.begin_shapes_rec(layout.layer(*kit.layer("TEXT.drawing")))).each()
             if t.string == driver.MARKER]
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Activ.drawing"))))
    marked = [well for well in wells.each() if any(well.inside(t.position()) for t in texts)]
    print(f"{len(marked)} marked wells, {len(texts)} markers")
    assert len(texts) == len(marked) == DEFAULT.fingers // 2
    for well in marked:
        inside = (activ & db.Region(well)).merged()
        assert inside.count() == 3, "a bridge well must hold two taps and one island"
    assert len(drawn.bridges) == DEFAULT.fingers


# the hand-written netlist agrees with the generator

def _devices(path):
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "MR" and not line.startswith("*"):
            values = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
            devices[words[0]] = (words, values)
    return devices


def test_cdl_matches_generator():
    devices = _devices(CELLS / f"{driver.CELL}.cdl")
    fingers = DEFAULT.fingers
    for i in range(fingers):
        nmos, n_values = devices[f"MN{i}"]
        pmos, p_values = devices[f"MP{i}"]
        bridge, b_values = devices[f"RB{i}"]
        assert nmos[1] == pmos[1] == bridge[1] == f"DRN{i}"
        assert (float(n_values["w"]), float(n_values["l"])) == (DEFAULT.nmos_width, DEFAULT.length)
        assert (float(p_values["w"]), float(p_values["l"])) == (DEFAULT.pmos_width, DEFAULT.length)
        assert bridge[2:5] == ["PAD", "IOVSS", driver.MARKER]
        assert (float(b_values["w"]), float(b_values["l"])) == (DEFAULT.nmos_width, DEFAULT.bridge)
    for name, kind, width, gates, source, gate, drain in driver.GATE_DRIVER_NMOS + driver.GATE_DRIVER_PMOS:
        words, values = devices[name]
        assert words[1:4] == [drain, gate, source]
        assert words[5] == ("sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos")
        assert float(values["w"]) == width and int(values["ng"]) == gates
    assert len([name for name in devices if name.startswith(("MN", "MP", "RB"))]) == 3 * fingers + 12


@pytest.mark.parametrize("case, message", [
    ("missing_pininfo.cdl", "is not its \\*.PININFO line"),
    ("unknown_direction.cdl", "names no port of kuio_drv_npbal or no direction"),
    ("missing_supply.cdl", "have no direction or are missing"),
])
def test_pin_directions_refuse_garbled_cdl(case, message):
    with pytest.raises(driver.DriverError, match=message):
        driver.pin_directions(CASES / case, driver.CELL)


def test_pin_directions_of_real_cdl():
    directions = driver.pin_directions(CELLS / f"{driver.CELL}.cdl", driver.CELL)
    assert directions == {"PAD": "OUTPUT TRISTATE", "PGATE": "INPUT", "NGATE": "INPUT"}


def test_two_builds_give_same_bytes(built, tmp_path):
    gds, _ = built
    again = tmp_path / "again.gds"
    driver.generate(again)
    assert again.read_bytes() == gds.read_bytes()


# slot join

def test_join_places_driver_between_kit_cells(built, tmp_path):
    gds, drawn = built
    target = tmp_path / f"{join.CELL}.gds"
    offsets = join.generate(target, gds)
    assert offsets == {join.NEIGHBOURS[0]: 0, driver.CELL: 80000, join.NEIGHBOURS[1]: 160000}
    layout = db.Layout()
    layout.read(str(target))
    top = layout.cell(join.CELL)
    names = sorted(layout.cell(i.cell_index).name for i in top.each_inst())
    assert names == sorted([driver.CELL, *join.NEIGHBOURS])
    assert top.dbbox().top == pytest.approx(180)


def test_join_netlist_holds_each_subcircuit_once(tmp_path):
    target = tmp_path / "join.cdl"
    used = join.write_schematic(target, CELLS / f"{join.CELL}.cdl", CELLS / f"{driver.CELL}.cdl")
    text = target.read_text()
    assert used[0] == join.CELL and len(used) == len(set(used))
    for name in used:
        assert len(re.findall(rf"^\.subckt\s+{name}\s", text, re.I | re.M)) == 1


def test_join_refuses_missing_driver(tmp_path):
    with pytest.raises(join.JoinError, match="no such driver layout"):
        join.generate(tmp_path / "join.gds", tmp_path / "none.gds")


def test_join_refuses_unclosed_subcircuit(tmp_path):
    with pytest.raises(join.JoinError, match="has no .ends"):
        join.write_schematic(tmp_path / "join.cdl", CASES / "join_unclosed.cdl", CELLS / f"{driver.CELL}.cdl")


def test_join_refuses_nested_subcircuit(tmp_path):
    with pytest.raises(join.JoinError, match="opens inside .subckt kuio_drv_npbal_join"):
        join.write_schematic(tmp_path / "join.cdl", CASES / "join_nested.cdl", CELLS / f"{driver.CELL}.cdl")


# rated current

def _count(layout, top, name, area):
    shapes = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(f"{name}.drawing"))))
    return sum(1 for shape in shapes.each() if shape.bbox().inside(area))


def test_default_current_is_kit_drive_current(built):
    _, drawn = built
    print(f"rated current {drawn.frame.current} mA")
    assert drawn.frame.current == kit.drive_current(driver.RATED_CELL) == 16


def test_largest_current_that_fits(built, tmp_path):
    gds, drawn = built
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(driver.CELL)

    # count by hand the contacts on the first shared NMOS source, which two fingers share
    source = next(c for c in drawn.cuts if c.net == "IOVSS" and c.layer == "Cont" and
                  c.current == pytest.approx(2 * drawn.frame.current / DEFAULT.fingers))
    area = db.Box(round(source.x0 * 1000), round(source.y0 * 1000), round(source.x1 * 1000), round(source.y1 * 1000))
    contacts = _count(layout, top, "Cont", area)
    largest = contacts * kit.CONTACT_CURRENT_MA * DEFAULT.fingers / 2
    print(f"{contacts} contacts on a shared source carry {largest:g} mA in all")
    assert contacts == 17

    # take the largest current and refuse one just past it
    driver.generate(tmp_path / "largest.gds", replace(DEFAULT, current=largest))
    with pytest.raises(driver.DriverError, match=r"cannot carry 20.41 mA: IOVSS source .* 17 Cont cuts, 18 needed"):
        driver.generate(tmp_path / "past.gds", replace(DEFAULT, current=round(largest + 0.01, 2)))


def test_lines_are_sized_from_current(built):
    gds, drawn = built
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(driver.CELL)
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Metal2.drawing")))).merged()
    share = drawn.frame.current / DEFAULT.fingers

    # measure each declared line's Metal2 along it
    for line in drawn.lines:
        if "Metal2" not in line.name and "PAD line" not in line.name:
            continue
        cut = db.Box(round(line.x0 * 1000), round(line.y0 * 1000) - 1, round(line.x1 * 1000), round(line.y1 * 1000) + 1)
        width = sum(p.bbox().width() for p in (metal2 & db.Region(cut)).merged().each()) / 1000
        wanted = line.current / kit.current_densities()["Metal2"]
        print(f"{line.name}: {width:g} um for {line.current:g} mA")
        assert line.current == pytest.approx(drawn.frame.current if line.name == "PAD lines above the pad bar"
                                             else (2 if line.net == "PAD" else 1) * share)
        assert width == pytest.approx(wanted, abs=0.01)


# islands and their rings

def _islands_and_rings(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(driver.CELL)

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(f"{name}.drawing")))).merged()

    activ, implant, well = region("Activ"), region("pSD"), region("NWell")
    poly = region("GatPoly")
    p_plus = (activ - poly) & implant & well
    n_plus = (activ - implant) & well
    return layout, top, p_plus, n_plus


def test_p_islands_match_kit_diode(built):
    gds, drawn = built
    stripe = kit.diode_junction(driver.DIODE_CELL)
    islands = [i for i in drawn.islands if i.kind == "p"]
    area = sum((i.x1 - i.x0) * (i.y1 - i.y0) for i in islands) / 1e6
    perimeter = sum(2 * ((i.x1 - i.x0) + (i.y1 - i.y0)) for i in islands) / 1000
    print(f"{len(islands)} P+ islands, {area:g} um2 and {perimeter:g} um against the kit's "
          f"{stripe.area:g} um2 and {stripe.perimeter:g} um")
    assert len(islands) == DEFAULT.fingers // 2
    for island in islands:
        assert island.x1 - island.x0 >= round(stripe.width * 1000)
    assert area >= stripe.area and perimeter >= stripe.perimeter

    # the drawn P+ diffusion on each island agrees with what the generator reports
    _, _, p_plus, _ = _islands_and_rings(gds)
    for island in islands:
        found = p_plus.interacting(db.Region(db.Box(*island.centre, *island.centre).enlarged(1, 1)))
        assert found.count() == 1 and found.bbox() == db.Box(island.x0, island.y0, island.x1, island.y1)


def test_ring_lies_between_each_island_and_its_drains(built):
    gds, drawn = built
    _, _, p_plus, n_plus = _islands_and_rings(gds)
    drains = [p_plus.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))) for _, x, y in drawn.pmos_drains]
    assert all(d.count() == 1 for d in drains)
    for island in (i for i in drawn.islands if i.kind == "p"):
        box = db.Box(island.x0, island.y0, island.x1, island.y1)
        ring = n_plus.interacting(db.Region(box.enlarged(1000, 1000))).merged()
        ring = ring.select_interacting(db.Region(box.enlarged(1000, 1000)))

        # the island lies in a hole of one closed N+ ring
        assert ring.count() >= 1
        closed = [p for p in ring.each() if p.holes() and any(db.Polygon(list(p.each_point_hole(h))).inside(box.center())
                                                               for h in range(p.holes()))]
        assert len(closed) == 1, f"the P+ island at x {island.x0 / 1000} um has no closed N+ ring around it"

        # every straight line from the island to a drain of its well crosses that ring
        points = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom), box.center()]
        crossed = 0
        for drain in drains:
            target = drain.bbox()
            for a in points:
                for b in (target.p1, target.p2, db.Point(target.left, target.top), target.center()):
                    path = db.Region(db.Path([a, b], 2).polygon())
                    assert not (path & db.Region(closed[0])).is_empty(), \
                        f"a line from the island at x {island.x0 / 1000} um to a drain misses its ring"
                    crossed += 1
        print(f"P+ island at x {island.x0 / 1000} um: {crossed} lines to {len(drains)} drains cross its ring")


def test_ring_check_finds_an_open_ring(built, tmp_path):
    gds, drawn = built
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(driver.CELL)

    # cut the top side of the first island's ring and see the closed-ring test fail
    inner, outer = drawn.rings[0]
    activ = layout.layer(*kit.layer("Activ.drawing"))
    region = db.Region(top.shapes(activ)) - db.Region(db.Box(inner.left + 200, inner.top, inner.left + 600, outer.top))
    top.shapes(activ).clear()
    top.shapes(activ).insert(region)
    broken = tmp_path / "open.gds"
    layout.write(str(broken))
    with pytest.raises(AssertionError, match="no closed N\\+ ring"):
        test_ring_lies_between_each_island_and_its_drains((broken, drawn))


# slot floorplan

def test_slot_blocks_fit_the_pitch():
    geometry = kit.io_geometry()
    layout = db.Layout()
    layout.read(str(kit.kit_dir() / kit.IO_GDS))
    edge = driver.EDGE_CLEARANCE / 1000
    previous = None
    for block in slot.SLOT:
        reference = layout.cell(block.reference).bbox().width() * layout.dbu
        print(f"{block.cell}: x {block.x0}..{block.x1} um, {block.pin} at {block.pin_x} um, "
              f"{block.reference} {reference:g} um wide")
        assert edge <= block.x0 < block.pin_x < block.x1 <= geometry.pitch - edge
        assert block.width >= reference
        if previous:
            assert block.x0 > previous.x1
        previous = block


def test_driver_pins_meet_slot_blocks(built):
    _, drawn = built
    for net in ("PAD", "PGATE", "NGATE"):
        block = next(b for b in slot.SLOT if b.pin == net)
        pins = [p for p in drawn.pins[net] if p[4] == drawn.frame.y_drv]
        assert len(pins) == 1
        _, x0, _, x1, _ = pins[0]
        print(f"{net} at x {x0 / 1000}..{x1 / 1000} um inside {block.cell} {block.x0}..{block.x1} um")
        assert (x0 + x1) / 2000 == pytest.approx(block.pin_x)
        assert block.x0 * 1000 <= x0 and x1 <= block.x1 * 1000


def test_slot_lookup_refuses_unknown_names():
    with pytest.raises(slot.SlotError, match="no block nocell"):
        slot.block("nocell")
    with pytest.raises(slot.SlotError, match="no slot block meets the driver pin NOPIN"):
        slot.pin_x("NOPIN")


# conductor check of the drawn output path

def _edit(gds, target, layer, change):
    """Copy the driver's GDS with the shapes of one layer changed."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(driver.CELL)
    shapes = top.shapes(layout.layer(*kit.layer(f"{layer}.drawing")))
    boxes = [shape.box for shape in shapes.each() if shape.is_box()]
    others = [shape.polygon for shape in shapes.each() if not shape.is_box()]
    shapes.clear()
    for box in change(boxes):
        shapes.insert(box)
    for polygon in others:
        shapes.insert(polygon)
    layout.write(str(target))
    return target


def _results(gds, drawn):
    lines = []
    report = em.check(gds, drawn.declarations(), report=lines.append)
    print("\n".join(line for line in lines if not line.startswith("PASS")))
    return report, {item.name: item for item in report.items}, "\n".join(lines)


@pytest.fixture(scope="module")
def checked(built):
    gds, drawn = built
    return _results(gds, drawn)


def test_drawn_output_path_carries_rated_current(built, checked):
    gds, drawn = built
    report, items, _ = checked
    assert report.passed
    assert len(items) == len(drawn.lines) + len(drawn.cuts)
    for name in ("PAD line 0 above the pad bar", "DRN0 Metal2 between the arrays"):
        assert items[name].margin == pytest.approx(0, abs=1e-9), f"{name} is not drawn at its limit"


def test_pad_width_against_hand_calculation(built, checked):
    gds, drawn = built
    layout = db.Layout()
    layout.read(str(gds))
    metal2 = db.Region(layout.cell(driver.CELL).begin_shapes_rec(layout.layer(*kit.layer("Metal2.drawing"))))
    line = next(line for line in drawn.lines if line.name == "PAD lines above the pad bar")
    y = round(line.y0 * 1000)
    across = (metal2.merged() & db.Region(db.Box(round(line.x0 * 1000), y - 1, round(line.x1 * 1000), y + 1))).merged()
    width = sum(polygon.bbox().width() for polygon in across.each()) / 1000

    # Metal2 carries 2 mA per um in the kit's technology LEF
    hand = width * 2
    _, items, text = checked
    printed = re.search(r"PAD lines above the pad bar \(PAD\): Metal2 ([\d.]+) um at 2 mA/um = ([\d.]+) mA", text)
    print(f"drawn {width:g} um of Metal2 on {across.count()} lines, {hand:g} mA by hand, printed {printed.group(2)} mA")
    assert across.count() == DEFAULT.fingers // 2
    assert float(printed.group(2)) == pytest.approx(hand, abs=1e-3)
    assert float(printed.group(1)) == pytest.approx(width, abs=1e-3)


def _narrowed(gds, tmp_path, centre, half, step):
    def change(boxes):
        return [db.Box(b.left, b.bottom, b.right - step, b.top) if (b.left, b.right) == (centre - half, centre + half)
                else b for b in boxes]
    return _edit(gds, tmp_path / f"narrow_{centre}_{step}.gds", "Metal2", change)


@pytest.mark.parametrize("name, step, passes", [
    ("PAD line 0 above the pad bar", 0, True),
    ("PAD line 0 above the pad bar", 10, False),
    ("DRN3 Metal2 between the arrays", 0, True),
    ("DRN3 Metal2 between the arrays", 10, False),
])
def test_line_at_and_past_limit(built, checked, tmp_path, name, step, passes):
    gds, drawn = built
    line = next(line for line in drawn.lines if line.name == name)
    half = round(line.current / kit.current_densities()["Metal2"] * 500)
    centre = round((line.x0 + line.x1) * 500)
    print(f"{name}: {2 * half - step} nm of Metal2 for {line.current:g} mA")
    report, items, _ = _results(_narrowed(gds, tmp_path, centre, half, step), drawn) if step else checked
    assert items[name].passed is passes
    assert report.passed is passes

    # the PAD line's share of the whole current fails with it
    if line.net == "PAD":
        assert items["PAD lines above the pad bar"].passed is passes


@pytest.mark.parametrize("short, passes", [(0, True), (1, False)])
def test_via_array_at_and_past_limit(built, tmp_path, short, passes):
    gds, drawn = built
    array = next(cut for cut in drawn.cuts if cut.name == "DRN5 Via1 at the NMOS")
    area = db.Box(round(array.x0 * 1000), round(array.y0 * 1000), round(array.x1 * 1000), round(array.y1 * 1000))
    keep = math.ceil(array.current / kit.current_densities()["Via1"] - 1e-9) - short

    # keep only as many vias of the array as its current needs, or one fewer
    def change(boxes):
        inside = sorted((b for b in boxes if b.inside(area)), key=lambda b: b.bottom)
        return [b for b in boxes if not b.inside(area)] + inside[:keep]
    print(f"{array.name}: {keep} vias for {array.current:g} mA")
    report, items, _ = _results(_edit(gds, tmp_path / f"vias_{keep}.gds", "Via1", change), drawn)
    assert items[array.name].passed is passes
    assert report.passed is passes


def test_no_n_plus_on_pad_in_the_substrate(built):
    gds, _ = built
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(driver.CELL)
    l2n, layers = lef.conductor_nets(layout, top, lef.CONDUCTORS)
    pad = l2n.probe_net(layers["Metal2"], db.Point(40000, 1500))
    diffusion = l2n.shapes_of_net(pad, layers["diffusion"], True).merged()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(f"{name}.drawing")))).merged()

    # every diffusion on PAD is an island inside a well, N+ or P+
    outside = diffusion - region("NWell")
    n_plus = diffusion - region("pSD")
    print(f"{diffusion.count()} diffusions on PAD, {n_plus.count()} of them N+, {outside.count()} outside a well")
    assert diffusion.count() == DEFAULT.fingers
    assert n_plus.count() == DEFAULT.fingers // 2
    assert outside.is_empty(), "an N+ diffusion on PAD lies in the substrate, an unballasted NPN"
