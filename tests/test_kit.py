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


def kit_file(relative: Path) -> Path:
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / relative


def lef_macro(name: str) -> str:
    text = kit_file(LEF).read_text()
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
