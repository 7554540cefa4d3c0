"""Tests of the row-cell LEF writer."""

import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from kuballast import kit
from kuballast.views.lef import LefError, write_row_lef

KIT_CELL = "sg13g2_nand2_1"
KIT_DIRECTIONS = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}
TOLERANCE = 0.005

# outline of the synthetic test cell, in um
WIDTH, HEIGHT = 1.92, 3.78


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


def read_pin_header(text, cell, pin):
    # return the pin's lines before its first PORT
    macro = read_block(text.splitlines(), "MACRO", cell)
    lines = read_block(macro, "PIN", pin)
    return lines[:[line.split() for line in lines].index(["PORT"])]


def kit_site():
    lines = stdcell_file("lef", "sg13g2_stdcell.lef").read_text().splitlines()
    for line in read_block(lines, "MACRO", KIT_CELL):
        words = line.replace(";", " ").split()
        if words[:1] == ["SITE"]:
            return words[1]
    raise AssertionError(f"no SITE in MACRO {KIT_CELL} of the kit LEF")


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
    name = kit_site()
    print(f"kit site of {KIT_CELL}: {name}")
    return name


@pytest.fixture(scope="module")
def kit_library():
    library = db.Layout()
    library.read(str(stdcell_file("gds", "sg13g2_stdcell.gds")))
    return library


def copy_kit_cell(library, cell, folder):
    # copy the one cell out of the kit's library GDS
    assert library.cell(cell) is not None, f"no {cell} in the kit GDS"
    target = db.Layout()
    target.dbu = library.dbu
    target.create_cell(cell).copy_tree(library.cell(cell))
    path = folder / f"{cell}.gds"
    target.write(str(path))
    print(f"copied {cell} to {path}")
    return path


@pytest.fixture(scope="module")
def kit_gds(kit_library, tmp_path_factory):
    return copy_kit_cell(kit_library, KIT_CELL, tmp_path_factory.mktemp("kit"))


def kit_lef_text(kit_gds, site):
    return write_row_lef(kit_gds, KIT_CELL, site, KIT_DIRECTIONS)


def test_kit_cell_matches_kit_lef(kit_gds, site):
    text = kit_lef_text(kit_gds, site)
    ours_size, ours = read_macro(text, KIT_CELL)
    kit_size, kit = read_macro(stdcell_file("lef", "sg13g2_stdcell.lef").read_text(), KIT_CELL)

    print(f"SIZE ours {ours_size}, kit {kit_size}")
    assert ours_size == pytest.approx(kit_size, abs=TOLERANCE)
    assert f"  SITE {site} ;" in text.splitlines()
    assert sorted(ours) == sorted(kit)

    # The kit's VDD port holds the two straps down to the PMOS transistors besides
    # the rail. The GDS joins them to the rail in one Metal1 polygon, so the GDS
    # and the kit's LEF agree for every pin of this cell.
    for pin in sorted(kit):
        print(f"pin {pin}: ours {bbox(ours[pin])}, kit {bbox(kit[pin])}")
        assert bbox(ours[pin]) == pytest.approx(bbox(kit[pin]), abs=TOLERANCE)
        assert {r[0] for r in ours[pin]} == {r[0] for r in kit[pin]} == {"Metal1"}
        assert (region(ours[pin]) ^ region(kit[pin])).is_empty(), f"pin {pin} shape differs"


@pytest.mark.parametrize("cell, pin, figure", [
    ("sg13g2_nand2_1", "A", "ANTENNAGATEAREA 0.2418 LAYER Metal1 ;"),
    ("sg13g2_nand2_1", "B", "ANTENNAGATEAREA 0.2418 LAYER Metal1 ;"),
    ("sg13g2_nand2_1", "Y", "ANTENNADIFFAREA 0.6772 LAYER Metal1 ;"),
    ("sg13g2_nor2_1", "A", "ANTENNAGATEAREA 0.2418 LAYER Metal1 ;"),
    ("sg13g2_nor2_1", "B", "ANTENNAGATEAREA 0.2418 LAYER Metal1 ;"),
    ("sg13g2_nor2_1", "Y", "ANTENNADIFFAREA 0.662 LAYER Metal1 ;"),
])
def test_kit_cell_antenna_matches_kit_lef(kit_library, site, tmp_path, cell, pin, figure):
    path = copy_kit_cell(kit_library, cell, tmp_path)
    ours = read_pin_header(write_row_lef(path, cell, site, KIT_DIRECTIONS), cell, pin)
    kit_header = read_pin_header(stdcell_file("lef", "sg13g2_stdcell.lef").read_text(), cell, pin)

    # compare the figure, then form and order of the whole pin header
    print(f"{cell} pin {pin}: ours {[line.strip() for line in ours if 'ANTENNA' in line]}, "
          f"kit {[line.strip() for line in kit_header if 'ANTENNA' in line]}")
    assert figure in [line.strip() for line in kit_header], f"kit LEF lacks {figure}"
    assert figure in [line.strip() for line in ours]
    assert ours == kit_header


def test_two_runs_are_identical(kit_gds, site, tmp_path):
    moved = tmp_path / kit_gds.name
    moved.write_bytes(kit_gds.read_bytes())
    first = kit_lef_text(kit_gds, site)
    assert first == kit_lef_text(kit_gds, site)

    # differ only in the header naming the GDS
    assert f"# Generated by kuballast.views.lef from {kit_gds}; do not edit." in first.splitlines()
    assert kit_lef_text(moved, site) == first.replace(str(kit_gds), str(moved))
    print(f"{len(first.splitlines())} lines, identical over three runs but for the GDS path")


def build_cell(path, outline=True, a_label=(0.45, 1.7), a_contact=True, y_via=True,
               texts=(), shapes=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("kutest_buf")

    def add(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    # outline, rails, pin A on Metal1, pin Y on Metal2, one bare Metal1 piece
    if outline:
        add(kit.boundary_layer(), 0, 0, WIDTH, HEIGHT)
    for y in (0, HEIGHT):
        add(kit.layer("Metal1.drawing"), 0, y - 0.2, WIDTH, y + 0.2)
        add(kit.layer("Metal1.pin"), 0, y - 0.2, WIDTH, y + 0.2)
    add(kit.layer("Metal1.drawing"), 0.3, 1.5, 0.6, 1.9)
    add(kit.layer("Metal1.pin"), 0.3, 1.5, 0.6, 1.9)
    add(kit.layer("Metal2.drawing"), 1.2, 1.0, 1.5, 2.8)
    add(kit.layer("Metal2.pin"), 1.2, 1.0, 1.5, 2.8)
    add(kit.layer("Metal1.drawing"), 1.2, 1.0, 1.5, 1.4)

    # give A two gates, 0.13 by 0.74 um and 0.15 by 1.0 um, from one poly pad
    add(kit.layer("GatPoly.drawing"), 0.25, 1.45, 0.65, 1.95)
    add(kit.layer("GatPoly.drawing"), 0.4, 0.3, 0.53, 1.45)
    add(kit.layer("GatPoly.drawing"), 0.4, 1.95, 0.55, 3.4)
    add(kit.layer("Activ.drawing"), 0.1, 0.5, 0.8, 1.24)
    add(kit.layer("Activ.drawing"), 0.1, 2.2, 0.8, 3.2)
    if a_contact:
        add(kit.layer("Cont.drawing"), 0.37, 1.62, 0.53, 1.78)

    # give Y one 0.7 by 0.8 um diffusion under the bare Metal1 piece
    add(kit.layer("Activ.drawing"), 1.0, 0.8, 1.7, 1.6)
    add(kit.layer("Cont.drawing"), 1.27, 1.12, 1.43, 1.28)
    if y_via:
        add(kit.layer("Via1.drawing"), 1.26, 1.11, 1.44, 1.29)
    for name, *box in shapes:
        add(kit.layer(name), *box)

    labels = [("Metal1.text", "VSS", WIDTH / 2, 0), ("Metal1.text", "VDD", WIDTH / 2, HEIGHT),
              ("Metal1.text", "A", *a_label), ("Metal2.text", "Y", 1.35, 2.0), *texts]
    for name, string, x, y in labels:
        top.shapes(layout.layer(*kit.layer(name))).insert(db.DText(string, x, y))
    layout.write(str(path))
    return path


def antenna_figures(text, cell, pin):
    # return the area of each ANTENNA statement of the pin
    figures = {}
    for line in read_pin_header(text, cell, pin):
        words = line.replace(";", " ").split()
        if words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            figures[words[0]] = float(words[1])
    return figures


def test_metal2_pin_and_obstruction(site, tmp_path):
    path = build_cell(tmp_path / "kutest_buf.gds")
    text = write_row_lef(path, "kutest_buf", site, {"A": "INPUT", "Y": "OUTPUT"})
    size, pins = read_macro(text, "kutest_buf")
    print(f"pins {sorted(pins)}")
    assert size == pytest.approx((WIDTH, HEIGHT), abs=1e-9)
    assert pins["Y"] == [("Metal2", 1.2, 1.0, 1.5, 2.8)]
    assert pins["A"] == [("Metal1", 0.3, 1.5, 0.6, 1.9)]
    assert "  OBS\n    LAYER Metal1 ;\n      RECT 1.2 1 1.5 1.4 ;\n  END\n" in text
    assert "POLYGON" not in text


def test_input_gate_area_by_hand(site, tmp_path):
    path = build_cell(tmp_path / "kutest_buf.gds")
    text = write_row_lef(path, "kutest_buf", site, {"A": "INPUT", "Y": "OUTPUT"})
    figures = antenna_figures(text, "kutest_buf", "A")

    # sum W times L of the two gates on A
    expected = 0.13 * 0.74 + 0.15 * 1.0
    print(f"A: written {figures}, by hand {expected:.4f} um2")
    assert figures == {"ANTENNAGATEAREA": pytest.approx(expected, abs=1e-9)}
    assert "      ANTENNAGATEAREA 0.2462 LAYER Metal1 ;" in read_pin_header(text, "kutest_buf", "A")


def test_output_diffusion_area_by_hand(site, tmp_path):
    path = build_cell(tmp_path / "kutest_buf.gds")
    text = write_row_lef(path, "kutest_buf", site, {"A": "INPUT", "Y": "OUTPUT"})
    figures = antenna_figures(text, "kutest_buf", "Y")

    # take the one diffusion rectangle under Y
    expected = 0.7 * 0.8
    print(f"Y: written {figures}, by hand {expected:.4f} um2")
    assert figures == {"ANTENNADIFFAREA": pytest.approx(expected, abs=1e-9)}
    assert "    ANTENNADIFFAREA 0.56 LAYER Metal2 ;" in read_pin_header(text, "kutest_buf", "Y")


@pytest.mark.parametrize("build, directions, message", [
    ({"outline": False}, {}, "exactly one outline box"),
    ({"a_label": (0.9, 2.5)}, {}, "label A at .* has no Metal1 under it"),
    ({}, {"B": "INPUT"}, "no label for pin B"),
    ({"texts": [("Metal1.text", "Z", 1.35, 1.2)]}, {}, "label Z at .* names no pin"),
    ({"a_contact": False}, {}, "input pin A reaches no gate"),
    ({"y_via": False}, {}, "output pin Y reaches no diffusion"),
], ids=["no_outline", "label_without_metal", "pin_without_label", "unknown_label",
        "input_without_gate", "output_without_diffusion"])
def test_rejects_bad_cell(site, tmp_path, build, directions, message):
    path = build_cell(tmp_path / "kutest_buf.gds", **build)
    with pytest.raises(LefError, match=message) as error:
        write_row_lef(path, "kutest_buf", site, {"A": "INPUT", "Y": "OUTPUT", **directions})
    print(f"rejected: {error.value}")
    assert str(error.value).startswith("kutest_buf: ")


@pytest.mark.parametrize("name, content", [
    ("garbled.gds", b"\x00\x06\x00\x02junk"),
    ("missing.gds", None),
], ids=["garbled", "missing"])
def test_rejects_unreadable_gds(site, tmp_path, name, content):
    path = tmp_path / name
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(LefError, match=f"kutest_buf: cannot read {re.escape(str(path))}: ") as error:
        write_row_lef(path, "kutest_buf", site, {"A": "INPUT", "Y": "OUTPUT"})
    print(f"rejected: {error.value}")
