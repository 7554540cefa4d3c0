# Driver block generator tests

import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from kuballast import kit
from kuballast.blocks import driver, join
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
    ({"pmos_width": 19.505}, "pmos_width 19.505 um lies outside"),
    ({"bridge": 0.205}, "Activ spacing"),
    ({"landing": 0.285}, "past the top of the IOVDD strip"),
    ({"landing": 25.505}, "would reach the strip gap"),
    ({"landing": 22.005}, "TopMetal2 IOVDD strip"),
    ({"landing": 25.495}, "Metal3 IOVDD strip"),
])
def test_frame_refuses_parameter_past_limit(change, message):
    print(f"refusing {change}")
    with pytest.raises(driver.DriverError, match=message):
        driver.frame(replace(DEFAULT, **change))


@pytest.mark.parametrize("change", [
    {"fingers": 2}, {"length": 0.45}, {"nmos_width": 0.49}, {"nmos_width": 14.5},
    {"pmos_width": 0.49}, {"pmos_width": 19.5}, {"bridge": 0.21}, {"landing": 0.29},
    {"landing": 25.5}, {"landing": 22.0},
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
    for kind, x, y in drawn.islands:
        assert net_at(x, y) == pad, f"the {kind} island at x {x / 1000} um is not on PAD"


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
    assert directions == {"PAD": "INOUT", "PGATE": "INPUT", "NGATE": "INPUT"}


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
