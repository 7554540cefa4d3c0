"""Tests of the row-cell and block LEF writers."""

import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from kuballast import kit
from kuballast.views.lef import LefError, write_block_lef, write_row_lef

KIT_CELL = "sg13g2_nand2_1"
KIT_DIRECTIONS = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}
TOLERANCE = 0.005

# outline of the synthetic test cell, in um
WIDTH, HEIGHT = 1.92, 3.78

CASES = Path(__file__).parent / "cases" / "lef"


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


BLOCK = "kutest_drv"
BLOCK_DIRECTIONS = {"PAD": "INOUT", "PGATE": "INPUT", "NGATE": "INPUT"}
BLOCK_SUPPLIES = {"IOVDD": "POWER", "IOVSS": "GROUND"}
IO_CELL = "sg13g2_IOPadIn"

# outline of the synthetic test block, in um
BLOCK_WIDTH, BLOCK_HEIGHT = 20.0, 30.0

# hand figures in um2: PGATE's gate is 3 um wide and 0.45 um long, NGATE's 4 by 0.45 um,
# PAD's N+ island 2 by 3 um, the drain beyond its NWell bridge 1.75 by 4 um, and the
# optional gate on PAD 2 by 0.45 um
PGATE_GATE = 3 * 0.45
NGATE_GATE = 4 * 0.45
PAD_ISLAND = 2 * 3
BRIDGED_DRAIN = 1.75 * 4
PAD_GATE = 2 * 0.45

# shapes of the test block by part, as layer name and box in um
BLOCK_PARTS = {
    "pgate device": [
        ("ThickGateOx.drawing", 1.5, 3, 6.5, 9.5),
        ("Activ.drawing", 2, 4, 6, 7),
        ("GatPoly.drawing", 3.8, 3.5, 4.25, 8),
        ("GatPoly.drawing", 3.6, 8, 4.45, 8.8),
        ("Metal1.drawing", 3.7, 8.1, 4.35, 8.7),
        ("Via1.drawing", 3.93, 8.31, 4.12, 8.5),
        ("Metal2.drawing", 3.6, 3.5, 4.45, 8.8),
    ],
    "pgate contact": [("Cont.drawing", 3.95, 8.3, 4.11, 8.46)],
    "ngate device": [
        ("ThickGateOx.drawing", 8.5, 3, 14, 10),
        ("Activ.drawing", 9, 4, 13, 8),
        ("GatPoly.drawing", 10.8, 3.5, 11.25, 8.5),
        ("GatPoly.drawing", 10.6, 8.5, 11.45, 9.3),
        ("Cont.drawing", 10.95, 8.8, 11.11, 8.96),
        ("Metal1.drawing", 10.7, 8.6, 11.35, 9.2),
        ("Via1.drawing", 10.93, 8.8, 11.12, 8.99),
        ("Metal2.drawing", 10.6, 8.5, 11.45, 13),
        ("Cont.drawing", 12, 5, 12.16, 5.16),
        ("Metal1.drawing", 11.8, 4.8, 12.4, 7.6),
    ],
    "bridge": [
        ("NWell.drawing", 12.5, 3.5, 17.5, 8.5),
        ("Activ.drawing", 15, 4.5, 17, 7.5),
        ("Metal1.drawing", 15.5, 5, 16.5, 7),
        ("Via1.drawing", 15.89, 5.89, 16.08, 6.08),
        ("Metal2.drawing", 15.5, 5, 20, 7),
    ],
    "island contact": [("Cont.drawing", 15.9, 5.9, 16.06, 6.06)],
    "pad stack": [
        ("Via2.drawing", 18.5, 5.5, 18.69, 5.69),
        ("Metal3.drawing", 18, 5, 20, 7),
        ("Via3.drawing", 18.5, 5.5, 18.69, 5.69),
        ("Metal4.drawing", 18, 5, 20, 7),
        ("Via4.drawing", 18.5, 5.5, 18.69, 5.69),
        ("Metal5.drawing", 18, 5, 20, 7),
        ("TopVia1.drawing", 18.5, 5.5, 18.92, 5.92),
        ("TopMetal1.drawing", 18, 5, 20, 7),
        ("TopVia2.drawing", 18.4, 5.4, 19.3, 6.3),
        ("TopMetal2.drawing", 17.5, 4.5, 20, 7.5),
    ],
    "supplies": [
        ("Metal3.drawing", 0, 18, 20, 20),
        ("Metal3.drawing", 0, 22, 20, 24.5),
        ("Metal3.drawing", 0, 26, 20, 28.5),
        ("TopMetal2.drawing", 0, 26, 20, 28.5),
    ],
    "obstructions": [
        ("Metal1.drawing", 1, 14, 5, 15),
        ("Metal2.drawing", 1, 14, 5, 15),
        ("Metal3.drawing", 1, 12, 8, 13),
    ],
}

# a receiver gate on PAD, reached from the island's Metal1
PAD_GATE_PART = [
    ("ThickGateOx.drawing", 14.5, 8.55, 18.5, 12.5),
    ("Activ.drawing", 15, 10, 18, 12),
    ("GatPoly.drawing", 16.3, 9.5, 16.75, 12.5),
    ("GatPoly.drawing", 16.1, 8.6, 16.95, 9.5),
    ("Cont.drawing", 16.45, 8.9, 16.61, 9.06),
    ("Metal1.drawing", 16.2, 7, 16.9, 9.4),
]

# labels of the test block by place, as layer name, text and position in um
BLOCK_LABELS = {
    "PGATE": ("Metal2.text", "PGATE", 4, 5.5),
    "NGATE": ("Metal2.text", "NGATE", 11, 12),
    "PAD Metal2": ("Metal2.text", "PAD", 19.5, 6),
    "PAD Metal3": ("Metal3.text", "PAD", 19.5, 6),
    "PAD Metal4": ("Metal4.text", "PAD", 19.5, 6),
    "PAD Metal5": ("Metal5.text", "PAD", 19.5, 6),
    "PAD TopMetal1": ("TopMetal1.text", "PAD", 19.5, 6),
    "PAD TopMetal2": ("TopMetal2.text", "PAD", 19.5, 6),
    "IOVDD Metal3 low": ("Metal3.text", "IOVDD", 10, 19),
    "IOVDD Metal3 high": ("Metal3.text", "IOVDD", 10, 27.25),
    "IOVDD TopMetal2": ("TopMetal2.text", "IOVDD", 10, 27.25),
    "IOVSS": ("Metal3.text", "IOVSS", 10, 23.25),
}


def build_block(path, drop=(), shapes=(), polygons=(), texts=(), outline=(0, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(BLOCK)

    def add(name, *box):
        top.shapes(layout.layer(*name)).insert(db.DBox(*box))

    # draw the outline, the kept parts and the extra shapes
    if outline is not None:
        x, y = outline
        add(kit.boundary_layer(), x, y, x + BLOCK_WIDTH, y + BLOCK_HEIGHT)
    for part, pieces in BLOCK_PARTS.items():
        if part not in drop:
            for name, *box in pieces:
                add(kit.layer(name), *box)
    for name, *box in shapes:
        add(kit.layer(name), *box)
    for name, points in polygons:
        top.shapes(layout.layer(*kit.layer(name))).insert(
            db.DPolygon([db.DPoint(x, y) for x, y in points]))

    # label the pins
    labels = [label for place, label in BLOCK_LABELS.items() if place not in drop]
    for name, string, x, y in [*labels, *texts]:
        top.shapes(layout.layer(*kit.layer(name))).insert(db.DText(string, x, y))
    layout.write(str(path))
    print(f"built {path.name}" + (f" without {', '.join(sorted(drop))}" if drop else ""))
    return path


def block_lef(tmp_path, **build):
    path = build_block(tmp_path / f"{BLOCK}.gds", **build)
    return write_block_lef(path, BLOCK, BLOCK_DIRECTIONS, BLOCK_SUPPLIES)


def read_obstructions(text, name):
    # return the layer and rectangle of every RECT under OBS
    lines = read_block(text.splitlines(), "MACRO", name)
    start = [line.split() for line in lines].index(["OBS"])
    rectangles, layer = [], None
    for line in lines[start + 1:]:
        words = line.replace(";", " ").split()
        if words == ["END"]:
            break
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            rectangles.append((layer, *(float(word) for word in words[1:5])))
    return rectangles


def block_figures(text, pin):
    # return the area of each ANTENNA statement of the pin, by statement and layer
    figures = {}
    for line in read_pin_header(text, BLOCK, pin):
        words = line.replace(";", " ").split()
        if words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            figures[words[0], words[3]] = float(words[1])
    return figures


def test_block_matches_expected_lef(tmp_path):
    path = build_block(tmp_path / f"{BLOCK}.gds")
    text = write_block_lef(path, BLOCK, BLOCK_DIRECTIONS, BLOCK_SUPPLIES)
    expected = (CASES / f"{BLOCK}.lef").read_text()
    print(f"{len(text.splitlines())} lines against {CASES / f'{BLOCK}.lef'}")
    assert text.replace(str(path), f"{BLOCK}.gds") == expected


def test_block_header_and_pins(tmp_path):
    text = block_lef(tmp_path)
    macro = [line.strip() for line in read_block(text.splitlines(), "MACRO", BLOCK)]
    size, pins = read_macro(text, BLOCK)
    print(f"SIZE {size}, pins {sorted(pins)}")
    assert macro[:5] == ["CLASS BLOCK ;", "ORIGIN 0 0 ;", f"FOREIGN {BLOCK} 0 0 ;",
                         "SIZE 20 BY 30 ;", "SYMMETRY X Y R90 ;"]
    assert not any(line.startswith(("SITE", "SHAPE")) for line in macro)
    assert size == (BLOCK_WIDTH, BLOCK_HEIGHT)

    # give the supplies their use and every labelled strip
    for pin, use in BLOCK_SUPPLIES.items():
        assert [line.strip() for line in read_pin_header(text, BLOCK, pin)] == [
            "DIRECTION INOUT ;", f"USE {use} ;"]
    assert pins["IOVDD"] == [("Metal3", 0, 18, 20, 20), ("Metal3", 0, 26, 20, 28.5),
                             ("TopMetal2", 0, 26, 20, 28.5)]
    assert pins["IOVSS"] == [("Metal3", 0, 22, 20, 24.5)]

    # give PAD its pieces from Metal2 to TopMetal2, and the inputs their Metal2
    assert {r[0] for r in pins["PAD"]} == {"Metal2", "Metal3", "Metal4", "Metal5",
                                           "TopMetal1", "TopMetal2"}
    assert ("TopMetal2", 17.5, 4.5, 20, 7.5) in pins["PAD"]
    assert pins["PGATE"] == [("Metal2", 3.6, 3.5, 4.45, 8.8)]
    assert pins["NGATE"] == [("Metal2", 10.6, 8.5, 11.45, 13)]
    for pin, direction in BLOCK_DIRECTIONS.items():
        assert read_pin_header(text, BLOCK, pin)[:2] == [f"    DIRECTION {direction} ;",
                                                         "    USE SIGNAL ;"]


def test_block_symmetry_matches_kit_io_cells():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_io", "lef", "sg13g2_io.lef")
    assert path.is_file(), f"missing kit file {path}"
    symmetry = [line.split(";")[0].split()[1:] for line in
                read_block(path.read_text().splitlines(), "MACRO", IO_CELL)
                if line.split()[:1] == ["SYMMETRY"]]
    print(f"SYMMETRY of {IO_CELL}: {symmetry}")
    assert symmetry == [["X", "Y", "R90"]]


def test_block_obstructions(tmp_path):
    text = block_lef(tmp_path)
    obstructions = read_obstructions(text, BLOCK)
    print(f"OBS {obstructions}")

    # cover the outline on Metal1 in one RECT, and keep the unlabelled rest above
    assert [r for r in obstructions if r[0] == "Metal1"] == [("Metal1", 0, 0, 20, 30)]
    assert [r for r in obstructions if r[0] != "Metal1"] == [("Metal2", 1, 14, 5, 15),
                                                            ("Metal3", 1, 12, 8, 13)]
    assert "POLYGON" not in text


def test_block_input_gate_area_by_hand(tmp_path):
    text = block_lef(tmp_path)
    for pin, expected in (("PGATE", PGATE_GATE), ("NGATE", NGATE_GATE)):
        figures = block_figures(text, pin)
        print(f"{pin}: written {figures}, by hand {expected:.4f} um2")
        assert figures == {("ANTENNAGATEAREA", "Metal2"): pytest.approx(expected, abs=1e-9)}
        assert read_pin_header(text, BLOCK, pin)[2] == "    ANTENNAMODEL OXIDE1 ;"


def test_block_inout_stops_at_nwell_bridge(tmp_path):
    path = build_block(tmp_path / f"{BLOCK}.gds")
    text = write_block_lef(path, BLOCK, BLOCK_DIRECTIONS, BLOCK_SUPPLIES)
    figures = block_figures(text, "PAD")

    # check that the test's NWell does join the island and the drain diffusion
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    nwell = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("NWell.drawing"))))
    active = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("Activ.drawing"))))
    assert len(active.interacting(nwell)) == 2

    # count the island alone, not the drain beyond the bridge
    print(f"PAD: written {figures}, island {PAD_ISLAND} um2, "
          f"with the bridged drain {PAD_ISLAND + BRIDGED_DRAIN} um2")
    assert figures == {("ANTENNADIFFAREA", name): pytest.approx(PAD_ISLAND, abs=1e-9) for name in
                       ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}


def test_block_inout_through_top_vias(tmp_path):
    drop = {"PAD Metal2", "PAD Metal3", "PAD Metal4", "PAD Metal5", "PAD TopMetal1"}
    text = block_lef(tmp_path, drop=drop)
    figures = block_figures(text, "PAD")

    # reach the island from TopMetal2 down through every via
    print(f"PAD on TopMetal2 alone: written {figures}")
    assert figures == {("ANTENNADIFFAREA", "TopMetal2"): pytest.approx(PAD_ISLAND, abs=1e-9)}


def test_block_inout_with_gate(tmp_path):
    text = block_lef(tmp_path, shapes=PAD_GATE_PART)
    header = [line.strip() for line in read_pin_header(text, BLOCK, "PAD")]
    figures = block_figures(text, "PAD")

    # write the diffusion area, then the gate area under the oxide model
    print(f"PAD with a gate: written {figures}, by hand {PAD_ISLAND} and {PAD_GATE} um2")
    assert header[2:4] == [f"ANTENNADIFFAREA {PAD_ISLAND:g} LAYER Metal2 ;",
                           f"ANTENNADIFFAREA {PAD_ISLAND:g} LAYER Metal3 ;"]
    assert header[8:10] == ["ANTENNAMODEL OXIDE1 ;", f"ANTENNAGATEAREA {PAD_GATE:g} LAYER Metal2 ;"]
    assert figures["ANTENNAGATEAREA", "TopMetal2"] == pytest.approx(PAD_GATE, abs=1e-9)


@pytest.mark.parametrize("build, message", [
    ({"drop": {"NGATE"}}, "no label for pin NGATE"),
    ({"texts": [("Metal3.text", "VDD", 4, 12.5)]}, "label VDD at .* names no pin"),
    ({"texts": [("Metal3.text", "IOVSS", 5, 27)]},
     "labels (IOVDD and IOVSS|IOVSS and IOVDD) lie on one Metal3 region"),
    ({"drop": {"pgate contact"}}, "input pin PGATE reaches no gate"),
    ({"drop": {"island contact"}}, "inout pin PAD reaches no diffusion"),
    ({"texts": [("Metal4.text", "IOVSS", 4, 12.5)]}, "label IOVSS at .* has no Metal4 under it"),
    ({"polygons": [("Metal4.drawing", [(1, 12), (8, 12), (1, 13)])]},
     "Metal4 near \\(1, 12\\) um is not Manhattan"),
    ({"polygons": [("Metal1.drawing", [(1, 12), (8, 12), (1, 13)])]},
     "Metal1 near \\(1, 12\\) um is not Manhattan"),
    ({"outline": None}, "exactly one outline box"),
    ({"outline": (1, 0)}, "outline box starts at \\(1, 0\\) um, not at the origin"),
], ids=["missing_label", "label_naming_no_pin", "two_labels_on_one_polygon",
        "input_without_gate", "inout_without_diffusion", "label_without_metal",
        "slanted_metal4", "slanted_metal1", "no_outline", "misplaced_outline"])
def test_block_rejects_bad_layout(tmp_path, build, message):
    with pytest.raises(LefError, match=message) as error:
        block_lef(tmp_path, **build)
    print(f"rejected: {error.value}")
    assert str(error.value).startswith(f"{BLOCK}: ")


@pytest.mark.parametrize("directions, supplies, message", [
    ({**BLOCK_DIRECTIONS, "PAD": "FEEDTHRU"}, BLOCK_SUPPLIES, "pin PAD has direction 'FEEDTHRU'"),
    (BLOCK_DIRECTIONS, {**BLOCK_SUPPLIES, "IOVSS": "SIGNAL"}, "supply IOVSS has use 'SIGNAL'"),
    ({**BLOCK_DIRECTIONS, "IOVDD": "INOUT"}, BLOCK_SUPPLIES,
     "pin IOVDD is given both a direction and a supply use"),
], ids=["feedthru", "supply_as_signal", "supply_with_direction"])
def test_block_rejects_bad_pins(tmp_path, directions, supplies, message):
    path = build_block(tmp_path / f"{BLOCK}.gds")
    with pytest.raises(LefError, match=message) as error:
        write_block_lef(path, BLOCK, directions, supplies)
    print(f"rejected: {error.value}")
    assert str(error.value).startswith(f"{BLOCK}: ")
