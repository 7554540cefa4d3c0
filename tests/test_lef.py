"""Tests of the row-cell LEF writer."""

import os
from pathlib import Path

import klayout.db as db
import pytest

from kuballast.views.lef import LefError, write_row_lef

KIT_CELL = "sg13g2_nand2_1"
KIT_DIRECTIONS = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}
SITE = "CoreSite"
TOLERANCE = 0.005


def stdcell_file(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)
    assert path.is_file(), f"missing kit file {path}"
    return path


def read_block(lines, kind, name):
    # return the lines between "KIND name" and "END name"
    for start, line in enumerate(lines):
        if line.split()[:2] == [kind, name]:
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:2] == ["END", name]:
                    return lines[start + 1:end]
    raise AssertionError(f"no {kind} {name} in the LEF")


def read_macro(text, name):
    size, pins, pin, layer = None, {}, None, None

    # collect SIZE and the rectangles of each PIN
    for line in read_block(text.splitlines(), "MACRO", name):
        words = line.replace(";", " ").split()
        if words[:1] == ["SIZE"]:
            size = (float(words[1]), float(words[3]))
        elif words[:1] == ["PIN"]:
            pin = words[1]
            pins[pin] = []
        elif words[:1] == ["OBS"] or words[:2] == ["END", pin]:
            pin = None
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and pin:
            pins[pin].append((layer, *(float(word) for word in words[1:5])))
    return size, pins


def kit_site():
    lines = stdcell_file("lef", "sg13g2_stdcell.lef").read_text().splitlines()
    for line in read_block(lines, "SITE", SITE):
        words = line.replace(";", " ").split()
        if words[:1] == ["SIZE"]:
            return float(words[1]), float(words[3])
    raise AssertionError(f"no SIZE in SITE {SITE} of the kit LEF")


def bbox(rectangles):
    return (min(r[1] for r in rectangles), min(r[2] for r in rectangles),
            max(r[3] for r in rectangles), max(r[4] for r in rectangles))


def region(rectangles):
    shapes = db.Region()
    for r in rectangles:
        shapes.insert(db.Box(*(round(value * 1000) for value in r[1:])))
    return shapes


@pytest.fixture(scope="module")
def site():
    width, height = kit_site()
    print(f"kit site {SITE}: {width} by {height} um")
    return width, height


@pytest.fixture(scope="module")
def kit_gds(tmp_path_factory):
    # copy the one cell out of the kit's library GDS
    source = db.Layout()
    source.read(str(stdcell_file("gds", "sg13g2_stdcell.gds")))
    assert source.cell(KIT_CELL) is not None, f"no {KIT_CELL} in the kit GDS"
    target = db.Layout()
    target.dbu = source.dbu
    target.create_cell(KIT_CELL).copy_tree(source.cell(KIT_CELL))
    path = tmp_path_factory.mktemp("kit") / f"{KIT_CELL}.gds"
    target.write(str(path))
    print(f"copied {KIT_CELL} to {path}")
    return path


def kit_lef_text(kit_gds, site):
    return write_row_lef(kit_gds, KIT_CELL, SITE, site[0], site[1], KIT_DIRECTIONS)


def test_kit_cell_matches_kit_lef(kit_gds, site):
    ours_size, ours = read_macro(kit_lef_text(kit_gds, site), KIT_CELL)
    kit_size, kit = read_macro(stdcell_file("lef", "sg13g2_stdcell.lef").read_text(), KIT_CELL)

    print(f"SIZE ours {ours_size}, kit {kit_size}")
    assert ours_size == pytest.approx(kit_size, abs=TOLERANCE)
    assert sorted(ours) == sorted(kit)

    # The kit's VDD port holds the two straps down to the PMOS transistors besides
    # the rail. The GDS joins them to the rail in one Metal1 polygon, so the GDS
    # and the kit's LEF agree for every pin of this cell.
    for pin in sorted(kit):
        print(f"pin {pin}: ours {bbox(ours[pin])}, kit {bbox(kit[pin])}")
        assert bbox(ours[pin]) == pytest.approx(bbox(kit[pin]), abs=TOLERANCE)
        assert {r[0] for r in ours[pin]} == {r[0] for r in kit[pin]} == {"Metal1"}
        assert (region(ours[pin]) ^ region(kit[pin])).is_empty(), f"pin {pin} shape differs"


def test_klayout_reads_written_lef(kit_gds, site, tmp_path):
    path = tmp_path / f"{KIT_CELL}.lef"
    path.write_text(kit_lef_text(kit_gds, site))

    layout = db.Layout()
    layout.read(str(path), db.LoadLayoutOptions())
    cell = layout.cell(KIT_CELL)
    assert cell is not None, "KLayout found no macro"
    layers = {layout.get_info(index).name: index for index in layout.layer_indexes()}
    print(f"KLayout layers: {sorted(layers)}")

    # compare outline, pin metal and labels with the GDS
    gds = db.Layout()
    gds.read(str(kit_gds))
    source = gds.cell(KIT_CELL)
    outline = db.Region(source.begin_shapes_rec(gds.find_layer(189, 4)))
    assert (db.Region(cell.shapes(layers["OUTLINE"])) ^ outline).is_empty(), "outline differs"
    metal = db.Region(source.begin_shapes_rec(gds.find_layer(8, 0)))
    pins = db.Region(cell.shapes(layers["Metal1.PIN"]))
    assert (pins ^ metal).is_empty(), "pin metal read back differs from the GDS"
    labels = {text.string for text in db.Texts(cell.shapes(layers["Metal1.LABEL"])).each()}
    assert labels == {"A", "B", "VDD", "VSS", "Y"}


def test_two_runs_are_identical(kit_gds, site, tmp_path):
    moved = tmp_path / kit_gds.name
    moved.write_bytes(kit_gds.read_bytes())
    first = kit_lef_text(kit_gds, site)
    assert first == kit_lef_text(kit_gds, site)
    assert first == kit_lef_text(moved, site)
    print(f"{len(first.splitlines())} lines, identical over three runs")


def build_cell(path, site, outline_sites=4, a_label=(0.45, 1.7), texts=(), shapes=()):
    width, height = site
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("kutest_buf")

    def add(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    # outline, rails, pin A on Metal1, pin Y on Metal2, one bare Metal1 piece
    if outline_sites:
        add((189, 4), 0, 0, outline_sites * width, height)
    for y in (0, height):
        add((8, 0), 0, y - 0.2, 4 * width, y + 0.2)
        add((8, 2), 0, y - 0.2, 4 * width, y + 0.2)
    add((8, 0), 0.3, 1.5, 0.6, 1.9)
    add((8, 2), 0.3, 1.5, 0.6, 1.9)
    add((10, 0), 1.2, 1.0, 1.5, 2.8)
    add((10, 2), 1.2, 1.0, 1.5, 2.8)
    add((8, 0), 1.2, 1.0, 1.5, 1.4)
    for layer, *box in shapes:
        add(layer, *box)

    labels = [((8, 25), "VSS", width, 0), ((8, 25), "VDD", width, height),
              ((8, 25), "A", *a_label), ((10, 25), "Y", 1.35, 2.0), *texts]
    for layer, string, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(db.DText(string, x, y))
    layout.write(str(path))
    return path


def test_metal2_pin_and_obstruction(site, tmp_path):
    path = build_cell(tmp_path / "kutest_buf.gds", site)
    text = write_row_lef(path, "kutest_buf", SITE, *site, {"A": "INPUT", "Y": "OUTPUT"})
    size, pins = read_macro(text, "kutest_buf")
    print(f"pins {sorted(pins)}")
    assert size == pytest.approx((4 * site[0], site[1]), abs=1e-9)
    assert pins["Y"] == [("Metal2", 1.2, 1.0, 1.5, 2.8)]
    assert pins["A"] == [("Metal1", 0.3, 1.5, 0.6, 1.9)]
    assert "  OBS\n    LAYER Metal1 ;\n      RECT 1.2 1 1.5 1.4 ;\n  END\n" in text
    assert "POLYGON" not in text


@pytest.mark.parametrize("build, directions, message", [
    ({"outline_sites": 0}, {}, "exactly one outline box"),
    ({"outline_sites": 4.5}, {}, "not a whole number of"),
    ({"a_label": (0.9, 2.5)}, {}, "label A at .* has no Metal1 under it"),
    ({}, {"B": "INPUT"}, "no label for pin B"),
    ({"texts": [((8, 25), "Z", 1.35, 1.2)]}, {}, "label Z at .* names no pin"),
    ({"shapes": [((8, 2), 1.2, 3.0, 1.5, 3.2)]}, {}, "pin shape at .* outside labelled Metal1"),
], ids=["no_outline", "width_off_site", "label_without_metal", "pin_without_label",
        "unknown_label", "pin_shape_off_metal"])
def test_rejects_bad_cell(site, tmp_path, build, directions, message):
    path = build_cell(tmp_path / "kutest_buf.gds", site, **build)
    with pytest.raises(LefError, match=message) as error:
        write_row_lef(path, "kutest_buf", SITE, *site, {"A": "INPUT", "Y": "OUTPUT", **directions})
    print(f"rejected: {error.value}")
    assert str(error.value).startswith("kutest_buf: ")
