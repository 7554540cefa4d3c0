"""Kit dimension tests"""

import json
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from kuballast import kit

CASES = Path(__file__).parent / "cases" / "kit"
LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
GDS = Path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
LYP = Path("libs.tech/klayout/tech/sg13g2.lyp")
RULES = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
IO_LEF = Path("libs.ref/sg13g2_io/lef/sg13g2_io.lef")
IO_GDS = Path("libs.ref/sg13g2_io/gds/sg13g2_io.gds")


def kit_file(relative: Path) -> Path:
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / relative


def lef_macro(name: str) -> str:
    text = kit_file(LEF).read_text()
    return text[text.index(f"MACRO {name}\n"):text.index(f"END {name}\n")]


def io_macro(name: str) -> str:
    text = kit_file(IO_LEF).read_text()
    return text[text.index(f"MACRO {name}\n"):text.index(f"END {name}\n")]


def lyp_source(name: str) -> tuple[int, int]:
    match = re.search(rf"<name>{re.escape(name)}</name>\s*<source>(\d+)/(\d+)", kit_file(LYP).read_text())
    return int(match.group(1)), int(match.group(2))


def test_row_geometry_matches_lef():
    geometry = kit.row_geometry()

    # read the site and the nand2_1 rails straight from the LEF text
    site = re.search(r"SITE\s+CoreSite\s+CLASS.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", kit_file(LEF).read_text(), re.S)
    macro = lef_macro("sg13g2_nand2_1")
    width = re.search(r"SIZE\s+(\S+)\s+BY", macro).group(1)
    rails = {}
    for pin in ("VSS", "VDD"):
        block = macro[macro.index(f"PIN {pin}\n"):macro.index(f"END {pin}\n")]
        rect = re.search(rf"RECT 0 (\S+) {re.escape(width)} (\S+) ;", block)
        rails[pin] = (float(rect.group(1)), float(rect.group(2)))

    assert geometry.site == "CoreSite"
    assert (geometry.site_width, geometry.row_height) == (float(site.group(1)), float(site.group(2)))
    assert geometry.vss_rail == rails["VSS"]
    assert geometry.vdd_rail == rails["VDD"]
    assert geometry == kit.RowGeometry("CoreSite", 0.48, 3.78, (-0.22, 0.22), (3.56, 4.0))


def test_rule_and_layer_match_kit_files():
    rules = json.loads(kit_file(RULES).read_text())["drc_rules"]
    for name in ("Cnt_a", "M1_b", "NW_c"):
        assert kit.rule(name) == rules[name]
    assert (kit.rule("Cnt_a"), kit.rule("M1_b"), kit.rule("NW_c")) == (0.16, 0.18, 0.31)

    for name in ("Activ.drawing", "NWell.drawing", "pSD.drawing", "Cont.drawing"):
        assert kit.layer(name) == lyp_source(name)
    assert kit.layer("Activ.drawing") == (1, 0)


def test_boundary_layer_holds_lef_outline():
    boundary = kit.boundary_layer()
    assert boundary == lyp_source("prBoundary.boundary") == (189, 4)


def test_row_edges_match_nand2_shapes():
    edges = kit.row_edges()

    # measure nand2_1 directly with the layer numbers of the lyp
    layout = db.Layout()
    layout.read(str(kit_file(GDS)))
    cell = layout.cell("sg13g2_nand2_1")

    def boxes(name):
        index = layout.find_layer(*lyp_source(name))
        return [shape.dbbox() for shape in cell.shapes(index).each()]

    outline, = boxes("prBoundary.boundary")
    nwell, = boxes("NWell.drawing")
    ties = {y: box for box in boxes("Activ.drawing") for y in (0, outline.top) if box.bottom <= y <= box.top}
    assert edges.nwell == pytest.approx((-nwell.left, nwell.bottom, nwell.top))
    assert edges.tie_vss == pytest.approx((ties[0].bottom, ties[0].top))
    assert edges.tie_vdd == pytest.approx((ties[outline.top].bottom, ties[outline.top].top))

    assert edges == kit.RowEdges(nwell=(0.24, 1.75, 4.17), psd_pmos=(0.07, 1.76, 3.6),
                                 psd_tie=(0.07, -0.18, 0.18), tie_vss=(-0.15, 0.15), tie_vdd=(3.63, 3.93),
                                 tie_contact_size=0.16, tie_contact_pitch=0.48, tie_contact_offset=0.24)
    assert kit.row_edges(reference="sg13g2_nand2_1") == edges
    assert kit.gds_dbu() == layout.dbu == 0.001


def test_unknown_kit_names_folder():
    with pytest.raises(kit.KitError, match=re.escape(str(Path(os.environ["PDK_ROOT"]) / "nokit"))):
        kit.row_geometry(kit="nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_dir()
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.rule("Cnt_a")


@pytest.mark.parametrize("case, reason", [
    ("garbled_stdcell.lef", "SITE CoreSite .* has no SIZE"),
    ("garbled_stdcell_no_vss.lef", "PIN VSS is missing"),
])
def test_garbled_lef_names_file(case, reason):
    path = CASES / case
    with pytest.raises(kit.KitError, match=reason) as error:
        kit.row_geometry(lef_path=path)
    assert str(path) in str(error.value)


def test_bad_rules_fail():
    path = CASES / "rules_bad_value.json"
    assert kit.rule("M1_a", json_path=path) == 0.2
    with pytest.raises(kit.KitError, match=f"M1_b in {re.escape(str(path))} is not a number"):
        kit.rule("M1_b", json_path=path)
    with pytest.raises(kit.KitError, match="rule Xyz_a is missing in .*sg13g2_tech_default.json"):
        kit.rule("Xyz_a")


def test_missing_layer_fails():
    path = CASES / "layers_small.lyp"
    assert kit.layer("Cont.drawing", lyp_path=path) == (6, 0)
    with pytest.raises(kit.KitError, match=f"NWell.drawing is missing in {re.escape(str(path))}"):
        kit.layer("NWell.drawing", lyp_path=path)


def write_case_gds(path: Path, nwell: bool = True, nand_nwell_top: float = 4.4) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    layers = {name: layout.layer(*kit.layer(name))
              for name in ("NWell.drawing", "pSD.drawing", "Activ.drawing", "Cont.drawing")}
    boundary = layout.layer(*kit.boundary_layer())

    # draw two made-up cells of 2 and 3 um on a 4 um row
    for name, width in (("sg13g2_inv_1", 2.0), ("sg13g2_nand2_1", 3.0)):
        cell = layout.create_cell(name)
        top = nand_nwell_top if name == "sg13g2_nand2_1" else 4.4
        cell.shapes(boundary).insert(db.DBox(0, 0, width, 4))
        if nwell:
            cell.shapes(layers["NWell.drawing"]).insert(db.DBox(-0.3, 2, width + 0.3, top))
        cell.shapes(layers["pSD.drawing"]).insert(db.DBox(-0.1, -0.2, width + 0.1, 0.2))
        cell.shapes(layers["pSD.drawing"]).insert(db.DBox(-0.1, 2.1, width + 0.1, 3.7))
        for y in (0, 4):
            cell.shapes(layers["Activ.drawing"]).insert(db.DBox(0, y - 0.15, width, y + 0.15))
            for k in range(int(width / 0.5)):
                cell.shapes(layers["Cont.drawing"]).insert(db.DBox(0.15 + 0.5 * k, y - 0.1, 0.35 + 0.5 * k, y + 0.1))
    layout.write(str(path))
    return path


def test_row_edges_on_case_gds(tmp_path):
    edges = kit.row_edges(gds_path=write_case_gds(tmp_path / "rows.gds"))
    assert edges == kit.RowEdges(nwell=(0.3, 2.0, 4.4), psd_pmos=(0.1, 2.1, 3.7), psd_tie=(0.1, -0.2, 0.2),
                                 tie_vss=(-0.15, 0.15), tie_vdd=(3.85, 4.15), tie_contact_size=0.2,
                                 tie_contact_pitch=0.5, tie_contact_offset=0.25)


def test_row_edges_without_nwell_fails(tmp_path):
    path = write_case_gds(tmp_path / "no_nwell.gds", nwell=False)
    with pytest.raises(kit.KitError, match="no NWell.drawing"):
        kit.row_edges(gds_path=path)


def test_row_edges_of_unequal_cells_fail(tmp_path):
    path = write_case_gds(tmp_path / "unequal.gds", nand_nwell_top=4.5)
    with pytest.raises(kit.KitError, match="sg13g2_nand2_1 and sg13g2_inv_1 .* differ in nwell"):
        kit.row_edges(gds_path=path)


def test_spice_models_and_liberty_of_the_kit():
    models = kit.spice_models()
    assert sorted(models.corner_libs) == ["CAP", "MOShv", "MOSlv", "RES"]
    assert all(path.is_file() for path in models.corner_libs.values())
    assert {path.name for path in models.osdi} >= {"psp103.osdi"}
    assert kit.stdcell_liberty("tt", 1.2, 25).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert kit.stdcell_liberty("ss", 1.08, 125).name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert kit.stdcell_liberty("ff", 1.32, -40).name == "sg13g2_stdcell_fast_1p32V_m40C.lib"


def test_simulation_files_of_a_missing_kit_fail():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.spice_models("nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.stdcell_liberty("tt", 1.2, 25, "nokit")
    with pytest.raises(kit.KitError, match="no Liberty file for process 'sf'"):
        kit.stdcell_liberty("sf", 1.2, 25)
    with pytest.raises(kit.KitError, match="has no Liberty file"):
        kit.stdcell_liberty("tt", 1.3, 25)


def test_io_geometry_matches_lef():
    geometry = kit.io_geometry()

    # read every full-width supply RECT of the 16 mA output straight from the LEF text
    strips = set()
    for pin, body in re.findall(r"PIN (\w+)\n(.*?)END \1\n", io_macro("sg13g2_IOPadOut16mA"), re.S):
        if re.search(r"USE (POWER|GROUND) ;", body):
            for port in body.split("PORT")[1:]:
                name = re.search(r"LAYER (\w+) ;", port).group(1)
                for y0, y1 in re.findall(r"RECT 0\.000 (\S+) 80\.000 (\S+) ;", port):
                    strips.add(kit.RailStrip(pin.upper(), name, float(y0), float(y1)))
    assert set(geometry.strips) == strips
    assert len(geometry.strips) == len(strips) == 33

    assert (geometry.site, geometry.pitch, geometry.height) == ("sg13g2_ioSite", 80.0, 180.0)
    assert geometry.bands("IOVSS", "Metal3") == ((7.0, 32.5), (34.5, 60.0), (126.0, 134.0))
    assert geometry.bands("IOVDD", "Metal3") == ((66.0, 91.5), (93.5, 119.0))
    assert geometry.bands("VSS", "Metal3") == ((140.0, 158.0),)
    assert geometry.bands("VSS", "Metal4") == ((162.2, 178.0),)
    assert geometry.bands("VDD", "Metal3") == ((160.0, 178.0),)
    assert geometry.bands("VDD", "Metal4") == ((140.0, 155.8),)
    assert geometry.pad == tuple((name, 5.0, 0.0, 75.0, 3.0)
                                 for name in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"))
    with pytest.raises(kit.KitError, match="no VDD strip on Metal2"):
        geometry.bands("VDD", "Metal2")


def test_io_cells_of_unknown_kit_fail():
    with pytest.raises(kit.KitError, match=re.escape(str(Path(os.environ["PDK_ROOT"]) / "nokit"))):
        kit.io_geometry(kit="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.io_edges(kit="nokit")


def test_io_geometry_of_small_lef():
    geometry = kit.io_geometry(lef_path=CASES / "io_small.lef")
    assert geometry == kit.IoGeometry(
        site="sg13g2_ioSite", pitch=40.0, height=120.0,
        strips=(kit.RailStrip("IOVSS", "Metal3", 5.0, 20.0), kit.RailStrip("IOVSS", "Metal3", 50.0, 60.0),
                kit.RailStrip("IOVSS", "Metal4", 5.0, 20.0), kit.RailStrip("VDD", "Metal3", 100.0, 110.0)),
        pad=(("Metal2", 5.0, 0.0, 35.0, 2.0), ("Metal3", 5.0, 0.0, 35.0, 2.0)))


@pytest.mark.parametrize("case, reason", [
    ("garbled_io_rect_without_layer.lef", "RECT of pin iovss .* comes before any LAYER"),
    ("garbled_io_rect_three_values.lef", "RECT of pin vdd .* does not hold four numbers: RECT 0 100 40"),
    ("garbled_io_short_strip.lef", "Metal3 RECT of pin vdd .* spans x 0.0..30.0, not the cell width 0..40.0"),
    ("garbled_io_no_pad.lef", "PIN pad is missing in MACRO sg13g2_IOPadOut16mA"),
    ("garbled_io_bad_size.lef", "SIZE of MACRO sg13g2_IOPadOut16mA .* is not 'SIZE w BY h'"),
    ("garbled_io_no_site.lef", "MACRO sg13g2_IOPadOut16mA .* names no single SITE"),
    ("garbled_io_site_height.lef", "is 120.0 high, but its SITE sg13g2_ioSite is 100.0 high"),
    ("garbled_io_no_supply.lef", "has no pin with USE POWER or USE GROUND"),
])
def test_garbled_io_lef_names_file(case, reason):
    path = CASES / case
    with pytest.raises(kit.KitError, match=reason) as error:
        kit.io_geometry(lef_path=path)
    assert str(path) in str(error.value)


def test_missing_io_macro_fails():
    with pytest.raises(kit.KitError, match="MACRO sg13g2_IOPadOut8mA is missing in .*io_small.lef"):
        kit.io_geometry(reference="sg13g2_IOPadOut8mA", lef_path=CASES / "io_small.lef")


def test_io_edges_match_kit_gds():
    edges = kit.io_edges()

    # measure the 16 mA output directly with the layer numbers of the lyp
    layout = db.Layout()
    layout.read(str(kit_file(IO_GDS)))
    cell = layout.cell("sg13g2_IOPadOut16mA")
    dbu = layout.dbu

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.find_layer(*lyp_source(name)))).merged()

    def measured(name):
        return [(e.y0, e.y1, e.overhang) for e in edges if e.layer == name]

    def units(name):
        return [tuple(round(value / dbu) for value in strip) for strip in measured(name)]

    # take what lies left of x=0 for the wells, and the vertical edges on x=0 for Activ and Metal1
    for name in ("NWell.drawing", "pSD.drawing"):
        outside = region(name) & db.Region(db.DBox(-10, 0, 0, 200).to_itype(dbu))
        found = sorted((box.bottom, box.top, -box.left) for box in (polygon.bbox() for polygon in outside.each()))
        assert units(name) == found
    for name in ("Activ.drawing", "Metal1.drawing"):
        found = sorted((min(edge.y1, edge.y2), max(edge.y1, edge.y2), 0)
                       for edge in region(name).edges().each() if edge.x1 == edge.x2 == 0)
        assert units(name) == found

    # compare with the values measured by hand
    assert measured("NWell.drawing") == [(5.38, 61.62, 0.62), (147.73, 149.27, 0.62), (166.23, 167.77, 0.62)]
    assert measured("pSD.drawing") == [(64.82, 140.35, 0.18), (156.67, 157.33, 0.18)]
    assert measured("Activ.drawing") == [(6.0, 61.0, 0.0), (65.0, 140.17, 0.0), (148.35, 148.65, 0.0),
                                         (156.85, 157.15, 0.0), (166.85, 167.15, 0.0)]
    assert measured("Metal1.drawing") == [(6.0, 61.0, 0.0), (65.0, 140.17, 0.0), (148.42, 148.58, 0.0),
                                          (156.92, 157.08, 0.0), (166.92, 167.08, 0.0)]
    assert kit.io_edges(reference="sg13g2_IOPadIn") == edges


def write_io_gds(path: Path, cells=(kit.IO_REFERENCE,) + kit.IO_CHECK_CELLS, one_sided: str = "",
                 taller: str = "") -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    layers = {name: layout.layer(*kit.layer(name)) for name in kit.IO_EDGE_LAYERS}

    # place Metal1 in a child cell, so the edges are read through the hierarchy
    rail = layout.create_cell("rail")
    rail.shapes(layers["Metal1.drawing"]).insert(db.DBox(0, 10, 80, 50))

    # draw made-up cells as wide as the kit's 80 um pitch
    for name in cells:
        cell = layout.create_cell(name)
        top = 62 if name == taller else 60
        cell.shapes(layers["NWell.drawing"]).insert(db.DBox(-0.62, 5, 80.62, top))
        cell.shapes(layers["pSD.drawing"]).insert(db.DBox(-0.18, 70, 80.18, 100))
        cell.shapes(layers["Activ.drawing"]).insert(db.DBox(0, 10, 80, 50))
        cell.insert(db.CellInstArray(rail.cell_index(), db.Trans()))
        if name == one_sided:
            cell.shapes(layers["pSD.drawing"]).insert(db.DBox(-0.18, 120, 3, 125))
    layout.write(str(path))
    return path


def test_io_edges_on_case_gds(tmp_path):
    edges = kit.io_edges(gds_path=write_io_gds(tmp_path / "io.gds"))
    assert edges == (kit.EdgeStrip("Activ.drawing", 10.0, 50.0, 0.0), kit.EdgeStrip("Metal1.drawing", 10.0, 50.0, 0.0),
                     kit.EdgeStrip("NWell.drawing", 5.0, 60.0, 0.62), kit.EdgeStrip("pSD.drawing", 70.0, 100.0, 0.18))


def test_io_edges_of_one_sided_piece_fail(tmp_path):
    path = write_io_gds(tmp_path / "one_sided.gds", one_sided=kit.IO_REFERENCE)
    with pytest.raises(kit.KitError, match="pSD.drawing on the left and right edges of cell sg13g2_IOPadOut16mA "
                                           f"of {re.escape(str(path))} is not mirrored"):
        kit.io_edges(gds_path=path)


def test_io_edges_of_unequal_cells_fail(tmp_path):
    path = write_io_gds(tmp_path / "unequal.gds", taller="sg13g2_IOPadIn")
    with pytest.raises(kit.KitError, match="sg13g2_IOPadIn and sg13g2_IOPadOut16mA .* differ in their "
                                           "NWell.drawing edge strips"):
        kit.io_edges(gds_path=path)


def test_io_edges_without_reference_fail(tmp_path):
    path = write_io_gds(tmp_path / "no_reference.gds", cells=kit.IO_CHECK_CELLS)
    with pytest.raises(kit.KitError, match=f"cell sg13g2_IOPadOut16mA is missing in {re.escape(str(path))}"):
        kit.io_edges(gds_path=path)


# current limits, drive currents and pad diodes

TECH_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
IO_LIBERTY = Path("libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib")


def test_current_densities_match_tech_lef():
    densities = kit.current_densities()

    # read every layer's DC limit straight from the LEF text
    found = {}
    for name, body in re.findall(r"^LAYER (\w+)\n(.*?)^END \1", kit_file(TECH_LEF).read_text(), re.S | re.M):
        match = re.search(r"^\s*DCCURRENTDENSITY AVERAGE (\S+) ;", body, re.M)
        if match:
            found[name] = float(match.group(1))
    print(f"LEF limits: {found}")
    assert {name: value for name, value in densities.items() if name != "Cont"} == found
    assert densities["Cont"] == kit.CONTACT_CURRENT_MA == 0.3
    assert set(kit.METAL_LAYERS + kit.CUT_LAYERS) <= set(densities)
    assert [densities[name] for name in kit.METAL_LAYERS] == [1, 2, 2, 2, 2, 15, 16]
    assert [densities[name] for name in kit.CUT_LAYERS] == [0.3, 0.4, 0.4, 0.4, 0.4, 1.4, 10]


def edited_lef(tmp_path: Path, layer: str, old: str, new: str) -> Path:
    text = kit_file(TECH_LEF).read_text()
    start = text.index(f"\nLAYER {layer}\n")
    stop = text.index(f"\nEND {layer}\n", start)
    assert old in text[start:stop], f"no '{old}' in LAYER {layer}"
    path = tmp_path / "tech.lef"
    path.write_text(text[:start] + text[start:stop].replace(old, new) + text[stop:])
    return path


@pytest.mark.parametrize("layer, old, new, reason", [
    ("Via2", "DCCURRENTDENSITY AVERAGE 0.4 ;", "", "has no DCCURRENTDENSITY AVERAGE for LAYER Via2"),
    ("Metal4", "DCCURRENTDENSITY AVERAGE 2 ;", "", "has no DCCURRENTDENSITY AVERAGE for LAYER Metal4"),
    ("Metal3", "AVERAGE 2 ;", "AVERAGE two ;", "DCCURRENTDENSITY of LAYER Metal3 .* is not a positive number"),
    ("TopVia1", "AVERAGE 1.4 ;", "AVERAGE -1.4 ;", "DCCURRENTDENSITY of LAYER TopVia1 .* is not a positive number"),
    ("Metal1", "AVERAGE 1 ;", "AVERAGE 0 ;", "DCCURRENTDENSITY of LAYER Metal1 .* is not a positive number"),
    ("Metal5", "AVERAGE 2 ;", "AVERAGE ;", "DCCURRENTDENSITY of LAYER Metal5 .* is not a positive number"),
])
def test_garbled_current_densities_fail(tmp_path, layer, old, new, reason):
    path = edited_lef(tmp_path, layer, old, new)
    print(f"LAYER {layer}: '{old}' made '{new}'")
    with pytest.raises(kit.KitError, match=reason) as error:
        kit.current_densities(lef_path=path)
    assert str(path) in str(error.value)


def test_current_densities_of_missing_lef_fail(tmp_path):
    path = tmp_path / "none.lef"
    print(f"limits from {path} and from kit nokit")
    with pytest.raises(kit.KitError, match=f"cannot read {re.escape(str(path))}"):
        kit.current_densities(lef_path=path)
    with pytest.raises(kit.KitError, match="nokit"):
        kit.current_densities("nokit")


def test_drive_currents_match_liberty():
    text = kit_file(IO_LIBERTY).read_text()
    for cell, rated in (("sg13g2_IOPadOut4mA", 4), ("sg13g2_IOPadOut16mA", 16), ("sg13g2_IOPadOut30mA", 30)):
        # read the pad pin's figure straight from the Liberty text
        body = text[text.index(f"cell ({cell})"):]
        pin = body[body.index("pin (pad)"):]
        written = float(re.search(r"drive_current : (\S+);", pin).group(1))
        print(f"{cell}: {kit.drive_current(cell)} mA, Liberty says {written}")
        assert kit.drive_current(cell) == written == rated
    assert kit.drive_current("sg13g2_IOPadInOut30mA") == 30


LIBERTY = """library (small) {
  current_unit : "1uA";
  /* a comment with { braces } and drive_current : 99; */
  cell (out8) {
    pg_pin (pad) { pg_type : primary_power; }
    leakage_power () { value : 1; when : "!pad"; }
    pin (pad) {
      direction : "output";
      function : "a { b";
      timing () { related_pin : "a"; drive_current : 77; }
      drive_current : %s;
    }
    pin (a) { direction : input; }
  }
}
"""


def write_liberty(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


def test_drive_current_of_small_liberty(tmp_path):
    path = write_liberty(tmp_path, LIBERTY % "8")
    print(f"small Liberty: {kit.drive_current('out8', lib_path=path)} mA")
    assert kit.drive_current("out8", lib_path=path) == 8


@pytest.mark.parametrize("text, cell, pin, reason", [
    (LIBERTY % "8", "out9", "pad", "cell out9 is missing in"),
    (LIBERTY % "8", "out8", "y", "pin y of cell out8 is missing in"),
    ((LIBERTY % "8").replace("pin (pad)", "pin (q)"), "out8", "pad", "pin pad of cell out8 is missing in"),
    (LIBERTY % "8", "out8", "a", "pin a of cell out8 in .* has no drive_current"),
    (LIBERTY % "-8", "out8", "pad", "drive_current of pin pad of cell out8 in .* is not a positive number: -8"),
    (LIBERTY % "0", "out8", "pad", "is not a positive number: 0"),
    (LIBERTY % "eight", "out8", "pad", "is not a positive number: eight"),
    (LIBERTY.replace("drive_current : %s;", ""), "out8", "pad", "pin pad of cell out8 in .* has no drive_current"),
    ((LIBERTY % "8")[:-2], "out8", "pad", "unclosed '{' from line 1"),
    ((LIBERTY % "8") + "}\n", "out8", "pad", "unmatched '}' on line 16"),
])
def test_garbled_liberty_fails(tmp_path, text, cell, pin, reason):
    path = write_liberty(tmp_path, text)
    print(f"{cell} pin {pin}: expect '{reason}'")
    with pytest.raises(kit.KitError, match=reason) as error:
        kit.drive_current(cell, pin, lib_path=path)
    assert str(path) in str(error.value)


def test_drive_current_of_missing_files_fails(tmp_path):
    print("drive current from a missing Liberty, an input cell and kit nokit")
    with pytest.raises(kit.KitError, match="cannot read .*none.lib"):
        kit.drive_current("sg13g2_IOPadOut16mA", lib_path=tmp_path / "none.lib")
    with pytest.raises(kit.KitError, match="pin pad of cell sg13g2_IOPadIn in .* has no drive_current"):
        kit.drive_current("sg13g2_IOPadIn")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.drive_current("sg13g2_IOPadOut16mA", kit="nokit")


def test_diode_junctions_match_kit_gds():
    layout = db.Layout()
    layout.read(str(kit_file(IO_GDS)))
    for name in kit.DIODE_CELLS:
        junction = kit.diode_junction(name)

        # measure the Activ under Recog.diode directly with the layer numbers of the lyp
        cell = layout.cell(name)
        active = db.Region(cell.begin_shapes_rec(layout.find_layer(*lyp_source("Activ.drawing"))))
        marker = db.Region(cell.begin_shapes_rec(layout.find_layer(*lyp_source("Recog.diode"))))
        stripes = sorted((box.left, box.bottom, box.right, box.top)
                         for box in (polygon.bbox() for polygon in (active & marker).merged().each()))
        print(f"{name}: {junction}")
        assert [tuple(round(value * 1000) for value in stripe) for stripe in junction.stripes] == stripes
        assert junction.stripes == ((2.64, 2.25, 30.42, 3.51), (2.64, 6.75, 30.42, 8.01))
        assert junction.area == pytest.approx(2 * 27.78 * 1.26) and round(junction.area, 1) == 70.0
        assert junction.perimeter == pytest.approx(116.16)
        assert junction.width == 1.26


def test_diode_junction_without_stripes_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sg13g2_DCNDiode")
    cell.shapes(layout.layer(*kit.layer("Activ.drawing"))).insert(db.DBox(0, 0, 10, 2))
    path = tmp_path / "diodes.gds"
    layout.write(str(path))
    print(f"a diode with no Recog.diode in {path}")
    with pytest.raises(kit.KitError, match="cell sg13g2_DCNDiode in .* has no Activ .* under its diode marker"):
        kit.diode_junction("sg13g2_DCNDiode", gds_path=path)
    with pytest.raises(kit.KitError, match=f"cell sg13g2_DCPDiode is missing in {re.escape(str(path))}"):
        kit.diode_junction("sg13g2_DCPDiode", gds_path=path)
    with pytest.raises(kit.KitError, match="nokit"):
        kit.diode_junction("sg13g2_DCPDiode", kit="nokit")


# interconnect resistance

INTERCONNECT = Path("libs.tech/parasitics/itf/sg13g2_typ.itf")


def test_interconnect_resistance_matches_kit_file():
    text = kit_file(INTERCONNECT).read_text()

    # read the entries straight from the file's text
    for kind, name, key, reader in (("CONDUCTOR", "Metal1", "RPSQ", kit.sheet_resistance),
                                    ("CONDUCTOR", "Metal2", "RPSQ", kit.sheet_resistance),
                                    ("VIA", "ContIntActiv", "RPV", kit.cut_resistance),
                                    ("VIA", "Via1", "RPV", kit.cut_resistance)):
        written = float(re.search(rf"^{kind}\s+{name}\s+\{{[^}}]*\b{key}=(\S+)", text, re.M).group(1))
        print(f"{kind} {name}: {key} {reader(name)}, the file says {written}")
        assert reader(name) == written
    assert (kit.sheet_resistance("Metal1"), kit.sheet_resistance("Metal2")) == (0.110, 0.088)
    assert (kit.cut_resistance("ContIntActiv"), kit.cut_resistance("Via1"), kit.cut_resistance("Cont")) == (17, 9, 15)


@pytest.mark.parametrize("entry, old, new, reader, name, reason", [
    ("VIA Via1 ", "Via1", "Via9", kit.cut_resistance, "Via1", "VIA Via1 is missing in"),
    ("CONDUCTOR Metal1 ", "RPSQ=0.110", "", kit.sheet_resistance, "Metal1", "CONDUCTOR Metal1 in .* has no RPSQ"),
    ("VIA ContIntActiv ", "RPV=17.0", "RPV=seventeen", kit.cut_resistance, "ContIntActiv",
     "RPV of VIA ContIntActiv in .* is not a positive number: seventeen"),
    ("CONDUCTOR Metal2 ", "RPSQ=0.088", "RPSQ=-0.088", kit.sheet_resistance, "Metal2",
     "RPSQ of CONDUCTOR Metal2 in .* is not a positive number: -0.088"),
    ("VIA Via2 ", "Via2", "Via1", kit.cut_resistance, "Via1", "VIA Via1 appears twice in"),
    ("CONDUCTOR Metal2 ", "CONDUCTOR", "$ CONDUCTOR", kit.sheet_resistance, "Metal2", "CONDUCTOR Metal2 is missing in"),
])
def test_garbled_interconnect_file_fails(tmp_path, entry, old, new, reader, name, reason):
    # edit the one line of the entry
    lines = kit_file(INTERCONNECT).read_text().splitlines(keepends=True)
    found = [k for k, line in enumerate(lines) if line.startswith(entry)]
    assert len(found) == 1 and old in lines[found[0]], f"no single '{entry}' line holding '{old}'"
    lines[found[0]] = lines[found[0]].replace(old, new, 1)
    path = tmp_path / "typ.itf"
    path.write_text("".join(lines))
    print(f"{entry.strip()}: '{old}' made '{new}', reading {name}")
    with pytest.raises(kit.KitError, match=reason) as error:
        reader(name, itf_path=path)
    assert str(path) in str(error.value)


def test_interconnect_of_missing_file_fails(tmp_path):
    path = tmp_path / "none.itf"
    print(f"interconnect values from {path} and from kit nokit")
    with pytest.raises(kit.KitError, match=f"cannot read {re.escape(str(path))}"):
        kit.sheet_resistance("Metal1", itf_path=path)
    with pytest.raises(kit.KitError, match="nokit"):
        kit.cut_resistance("Via1", "nokit")


def test_diode_library_lies_beside_the_mos_libraries(tmp_path):
    assert kit.diode_library(kit.spice_models()).name == kit.DIODE_LIBRARY
    assert kit.BRIDGE_MODEL.is_file()

    # a model folder without the diode library must fail
    (tmp_path / "cornerMOShv.lib").write_text("* stands for the kit's library\n")
    models = kit.SpiceModels({"MOShv": tmp_path / "cornerMOShv.lib"}, ())
    with pytest.raises(kit.KitError, match="cornerDIO.lib does not exist"):
        kit.diode_library(models)
