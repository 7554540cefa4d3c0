"""Conductor current check tests"""

import json
import os
import random
import re
import subprocess
import sys
from dataclasses import asdict, replace
from pathlib import Path

import klayout.db as db
import pytest

from kuballast import electromigration as em
from kuballast import kit

ROOT = Path(__file__).parent.parent
IO_GDS = Path("libs.ref/sg13g2_io/gds/sg13g2_io.gds")
IO_CELL = "sg13g2_IOPadOut16mA"
TECH_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")

# outline of the synthetic cell, in um
WIDTH, HEIGHT = 20.0, 40.0


def kit_file(relative: Path) -> Path:
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / relative


def draw(path: Path, shapes: dict, texts=(), pins=(), cell: str = "CASE", child: dict | None = None) -> Path:
    """Write a cell of boxes per layer, with labels (layer, name, x, y) and pin boxes (layer, box)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def put(target, layer, box):
        target.shapes(layout.layer(*kit.layer(f"{layer}.drawing"))).insert(db.DBox(*box))

    for layer, boxes in shapes.items():
        for box in boxes:
            put(top, layer, box)

    # place the child's shapes one level down, moved by 1 um, so the check reads through the hierarchy
    if child:
        below = layout.create_cell("CHILD")
        for layer, boxes in child.items():
            for x0, y0, x1, y1 in boxes:
                put(below, layer, (x0 - 1, y0 - 1, x1 - 1, y1 - 1))
        top.insert(db.DCellInstArray(below.cell_index(), db.DTrans(db.DVector(1, 1))))

    for layer, name, x, y in texts:
        top.shapes(layout.layer(*kit.layer(f"{layer}.text"))).insert(db.DText(name, x, y))
    for layer, box in pins:
        top.shapes(layout.layer(*kit.layer(f"{layer}.pin"))).insert(db.DBox(*box))
    top.shapes(layout.layer(*kit.boundary_layer())).insert(db.DBox(0, 0, WIDTH, HEIGHT))
    layout.write(str(path))
    return path


def grid(count: int, x0: float, y0: float, size: float, pitch: float, per_row: int) -> list:
    return [(x0 + pitch * (k % per_row), y0 + pitch * (k // per_row),
             x0 + pitch * (k % per_row) + size, y0 + pitch * (k // per_row) + size) for k in range(count)]


def chain(strap: float = 8.0, vias: int = 10, contacts: int = 10) -> dict:
    """PAD bar, a Metal2 strap up to a Via1 array, a Metal1 plate and a Cont array on Activ."""
    return {
        "Metal2": [(2, 0, 18, 3), (6, 3, 6 + strap, 24)],
        "Metal1": [(4, 20, 16, 30)],
        "Via1": grid(vias, 6.2, 20.5, 0.19, 0.6, 10),
        "Activ": [(4, 25, 16, 30)],
        "Cont": grid(contacts, 4.5, 25.5, 0.16, 0.5, 20),
    }


PAD_LABEL = [("Metal2", "PAD", 10, 1.5)]
PAD_PIN = [("Metal2", (2, 0, 18, 3))]


def strap_line(current: float = 16.0, name: str = "PAD strap", y: float = 10, x0: float = 0, x1: float = WIDTH):
    return em.Line(name, "PAD", current, x0, y, x1, y, (em.End("Metal2", 10, 1.5), em.End("Metal2", 10, 22)))


def via_array(current: float = 4.0) -> em.CutArray:
    return em.CutArray("PAD Via1", "PAD", current, "Via1", 5.5, 20, 14.5, 24,
                       (em.End("Metal2", 10, 15), em.End("Metal1", 10, 28)))


def contact_array(current: float = 3.0) -> em.CutArray:
    return em.CutArray("PAD Cont", "PAD", current, "Cont", 4.2, 25.2, 15.8, 29.8,
                       (em.End("Metal1", 10, 22), em.End("Activ", 10, 27.5)))


def declare(lines=(), cuts=(), pins=("PAD",), cell="CASE") -> em.Declarations:
    return em.Declarations(cell, tuple(pins), tuple(lines), tuple(cuts))


def run(gds: Path, declarations: em.Declarations) -> tuple[em.Report, str]:
    printed = []
    report = em.check(gds, declarations, report=printed.append)
    text = "\n".join(printed)
    print(text)
    return report, text


def only(report: em.Report, name: str) -> em.ItemResult:
    found = [item for item in report.items if item.name == name]
    assert len(found) == 1, f"no single item {name}"
    return found[0]


# lines

def test_line_at_its_limit_passes_and_narrower_fails(tmp_path):
    print("Metal2 strap of 8 um at 2 mA/um for 16 mA")
    gds = draw(tmp_path / "at_limit.gds", chain(strap=8.0), PAD_LABEL, PAD_PIN)
    report, text = run(gds, declare([strap_line(16.0)]))
    assert report.passed
    assert only(report, "PAD strap").capacity == 16.0
    assert "PASS PAD strap (PAD): Metal2 8.000 um at 2 mA/um = 16.000 mA for 16.000 mA, margin 0.0 %" in text
    assert text.splitlines()[-1] == "electromigration: PASS"

    print("the same strap 10 nm narrower")
    gds = draw(tmp_path / "narrow.gds", chain(strap=7.99), PAD_LABEL, PAD_PIN)
    report, text = run(gds, declare([strap_line(16.0)]))
    assert not report.passed
    assert only(report, "PAD strap").capacity == pytest.approx(15.98)
    assert "FAIL PAD strap (PAD)" in text and text.splitlines()[-1] == "electromigration: FAIL (1 items)"


def test_line_reads_through_hierarchy(tmp_path):
    print("Metal2 strap drawn in a child cell")
    shapes = chain()
    strap = shapes["Metal2"].pop()
    gds = draw(tmp_path / "child.gds", shapes, PAD_LABEL, PAD_PIN, child={"Metal2": [strap]})
    report, _ = run(gds, declare([strap_line(16.0)], [via_array()]))
    assert report.passed and only(report, "PAD strap").capacity == 16.0


def stack(metal1: bool = True, metal2_gap: bool = False) -> dict:
    """A Metal2 strap of 4 um over a Metal1 strap of 4 um, tied by Via1 rows above and below y = 10."""
    shapes = {"Metal2": [(2, 0, 18, 3), (6, 3, 10, 9), (6, 11, 10, 24)] if metal2_gap
              else [(2, 0, 18, 3), (6, 3, 10, 24)]}
    if metal1:
        shapes["Metal1"] = [(6, 4, 10, 17)]
        shapes["Via1"] = grid(6, 6.2, 4.5, 0.19, 0.6, 6) + grid(6, 6.2, 15.5, 0.19, 0.6, 6)
    return shapes


def test_stacked_metals_add_each_at_its_own_density(tmp_path):
    densities = kit.current_densities()
    expected = 4 * densities["Metal2"] + 4 * densities["Metal1"]
    print(f"4 um of Metal2 at {densities['Metal2']} and 4 um of Metal1 at {densities['Metal1']} mA/um: {expected} mA")
    assert expected == 12.0

    gds = draw(tmp_path / "stack.gds", stack(), PAD_LABEL, PAD_PIN)
    report, text = run(gds, declare([strap_line(12.0)]))
    assert report.passed and only(report, "PAD strap").capacity == 12.0
    assert "Metal1 4.000 um at 1 mA/um + Metal2 4.000 um at 2 mA/um = 12.000 mA" in text

    print("Metal1 dropped: Metal2 alone")
    report, _ = run(draw(tmp_path / "metal2.gds", stack(metal1=False), PAD_LABEL, PAD_PIN), declare([strap_line(12.0)]))
    assert not report.passed and only(report, "PAD strap").capacity == 8.0

    print("Metal2 broken at the line: Metal1 alone")
    report, _ = run(draw(tmp_path / "metal1.gds", stack(metal2_gap=True), PAD_LABEL, PAD_PIN),
                    declare([strap_line(12.0)]))
    assert not report.passed and only(report, "PAD strap").capacity == 4.0


@pytest.mark.xfail(strict=True, reason="stacked layers are summed at their own limits, while the current "
                                        "splits by sheet resistance and overloads Metal1")
def test_stacked_metals_share_current_by_resistance(tmp_path):
    text = kit_file(TECH_LEF).read_text()
    sheet = {name: float(re.search(rf"LAYER {name}\n.*?RESISTANCE RPERSQ (\S+) ;", text, re.S).group(1))
             for name in ("Metal1", "Metal2")}
    conductance = {name: 4 / sheet[name] for name in sheet}
    share = 12.0 * conductance["Metal1"] / sum(conductance.values())
    print(f"12 mA splits {share:.2f} mA into 4 um of Metal1, whose limit is 4 mA")
    assert share > 4

    report, _ = run(draw(tmp_path / "stack.gds", stack(), PAD_LABEL, PAD_PIN), declare([strap_line(12.0)]))
    assert not report.passed


def test_line_with_a_path_around_its_end_is_no_true_cut(tmp_path):
    shapes = chain()
    shapes["Metal2"] += [(16, 3, 17, 24), (6, 22, 17, 24)]
    gds = draw(tmp_path / "around.gds", shapes, PAD_LABEL, PAD_PIN)

    print("line over the main strap only, a side strap at x 16..17 passes it by")
    report, text = run(gds, declare([strap_line(16.0, x0=5, x1=15)]))
    item = only(report, "PAD strap")
    assert not report.passed and item.capacity == 16.0
    assert any(fault.startswith("no true cut") for fault in item.faults)
    assert "no true cut: the ends stay connected with it cut out" in text

    print("line over both straps")
    report, _ = run(gds, declare([strap_line(16.0)]))
    assert report.passed and only(report, "PAD strap").capacity == 18.0


def test_line_escaping_through_a_straddling_via_is_no_true_cut(tmp_path):
    # Metal1 ends on the line below it, a Metal2 strip starts on it above, and one Via1 joins them across it
    shapes = chain()
    shapes["Metal1"] += [(16, 2, 17, 10)]
    shapes["Metal2"] += [(16, 10, 17, 24), (6, 22, 17, 24)]
    shapes["Via1"] += [(16.4, 2.4, 16.59, 2.59), (16.4, 9.905, 16.59, 10.095)]
    print("a Via1 straddles the line at y 10 between Metal1 below and Metal2 above")
    report, text = run(draw(tmp_path / "via.gds", shapes, PAD_LABEL, PAD_PIN), declare([strap_line(16.0)]))
    item = only(report, "PAD strap")
    assert not report.passed and item.capacity == 16.0
    assert "no true cut: a Via1 cut at (16.495, 10.000) um straddles the line outside metal crossing it" in text


def test_vias_inside_crossing_metal_do_not_bridge_the_slot(tmp_path):
    # a Via1 row sits on the line where both Metal1 and Metal2 cross it
    shapes = stack()
    shapes["Via1"] += grid(6, 6.2, 9.905, 0.19, 0.6, 6)
    print("Via1 row on the line inside the Metal1 and Metal2 straps")
    report, _ = run(draw(tmp_path / "row.gds", shapes, PAD_LABEL, PAD_PIN), declare([strap_line(12.0)]))
    assert report.passed and only(report, "PAD strap").capacity == 12.0


def test_line_escaping_through_diffusion_is_no_true_cut(tmp_path):
    # Metal1 below and above the line, joined by contacts to one Activ that crosses it
    shapes = chain()
    shapes["Metal1"] += [(16, 2, 17, 8), (16, 12, 17, 18)]
    shapes["Metal2"] += [(16, 12, 17, 24), (6, 22, 17, 24)]
    shapes["Via1"] += [(16.4, 2.4, 16.59, 2.59), (16.4, 15.4, 16.59, 15.59)]
    shapes["Activ"] += [(15.8, 7, 17.2, 13)]
    shapes["Cont"] += [(16.42, 7.42, 16.58, 7.58), (16.42, 12.42, 16.58, 12.58)]
    print("an Activ strip crosses the line at x 15.8..17.2 under no metal")
    report, text = run(draw(tmp_path / "diffusion.gds", shapes, PAD_LABEL, PAD_PIN), declare([strap_line(16.0)]))
    assert not report.passed
    assert "no true cut: the ends stay connected with it cut out" in text


def test_dead_end_stub_across_a_line_is_left_out(tmp_path):
    shapes = chain()
    shapes["Metal2"] += [(15, 3, 17, 14)]
    print("a Metal2 stub of 2 um rises from the bar past the line and ends")
    report, text = run(draw(tmp_path / "stub.gds", shapes, PAD_LABEL, PAD_PIN), declare([strap_line(16.0)]))
    assert report.passed and only(report, "PAD strap").capacity == 16.0
    assert "left out, joining no end: Metal2 2.000 um" in text


def test_metal_across_a_line_at_an_angle_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(draw(tmp_path / "square.gds", chain(), PAD_LABEL, PAD_PIN)))
    top = layout.cell("CASE")
    slanted = db.DPolygon([db.DPoint(16, 3), db.DPoint(17, 3), db.DPoint(18, 12), db.DPoint(17, 12)])
    for shape in (slanted, db.DBox(17, 12, 18, 24), db.DBox(6, 22, 18, 24)):
        top.shapes(layout.layer(*kit.layer("Metal2.drawing"))).insert(shape)
    path = tmp_path / "slanted.gds"
    layout.write(str(path))
    print("a slanted Metal2 strap rises from the bar across the line and joins the top")
    report, text = run(path, declare([strap_line()]))
    assert not report.passed and "Metal2 crosses the line at an angle, so its width is not measured" in text


def test_other_nets_metal_is_not_counted(tmp_path):
    shapes = chain()
    shapes["Metal2"] += [(16, 5, 18, 20)]
    gds = draw(tmp_path / "other.gds", shapes, PAD_LABEL + [("Metal2", "OTHER", 17, 12)], PAD_PIN)
    print("OTHER's 2 um Metal2 strap crosses the line too")
    report, _ = run(gds, declare([strap_line(16.0)]))
    assert report.passed and only(report, "PAD strap").capacity == 16.0
    report, _ = run(gds, declare([strap_line(17.0)]))
    assert not report.passed and only(report, "PAD strap").capacity == 16.0


# cut arrays

def test_via_array_with_exact_count_passes_and_one_short_fails(tmp_path):
    print("10 Via1 cuts at 0.4 mA for 4 mA")
    report, text = run(draw(tmp_path / "vias.gds", chain(vias=10), PAD_LABEL, PAD_PIN),
                       declare([strap_line()], [via_array(4.0)]))
    assert report.passed and only(report, "PAD Via1").capacity == pytest.approx(4.0)
    assert "PASS PAD Via1 (PAD): Via1 10 cuts at 0.4 mA = 4.000 mA for 4.000 mA, margin 0.0 %" in text

    print("9 Via1 cuts")
    report, text = run(draw(tmp_path / "short.gds", chain(vias=9), PAD_LABEL, PAD_PIN),
                       declare([strap_line()], [via_array(4.0)]))
    assert not report.passed
    assert "9 cuts are fewer than the 10 needed" in text


def test_contact_array_with_exact_count_passes_and_one_short_fails(tmp_path):
    # 3.0 / 0.3 is a little above 10 in floating point
    print(f"10 contacts at {kit.CONTACT_CURRENT_MA} mA for 3 mA, 3.0 / 0.3 = {3.0 / 0.3!r}")
    report, text = run(draw(tmp_path / "cont.gds", chain(contacts=10), PAD_LABEL, PAD_PIN),
                       declare([strap_line()], [contact_array(3.0)]))
    assert report.passed
    assert "PASS PAD Cont (PAD): Cont 10 cuts at 0.3 mA = 3.000 mA for 3.000 mA, margin 0.0 %" in text

    print("9 contacts")
    report, text = run(draw(tmp_path / "short.gds", chain(contacts=9), PAD_LABEL, PAD_PIN),
                       declare([strap_line()], [contact_array(3.0)]))
    assert not report.passed and "9 cuts are fewer than the 10 needed" in text


def test_cut_array_leaves_out_a_dead_end_cut(tmp_path):
    # one more Via1 in the box lands on a Metal2 island beside the strap
    def shapes(vias):
        drawn = chain(vias=vias)
        drawn["Metal2"] += [(14.2, 20.2, 14.45, 20.45)]
        drawn["Via1"] += [(14.23, 20.23, 14.42, 20.42)]
        return drawn

    print("10 Via1 cuts and one on an island")
    report, text = run(draw(tmp_path / "island.gds", shapes(10), PAD_LABEL, PAD_PIN),
                       declare([strap_line()], [via_array(4.0)]))
    assert report.passed and only(report, "PAD Via1").size == "10 cuts"
    assert "(left out, joining no end: 1 Via1 cuts)" in text

    print("9 Via1 cuts and one on an island")
    report, text = run(draw(tmp_path / "island_short.gds", shapes(9), PAD_LABEL, PAD_PIN),
                       declare([strap_line()], [via_array(4.0)]))
    assert not report.passed and "9 cuts are fewer than the 10 needed" in text


def test_cut_array_with_a_path_around_it_is_no_true_cut(tmp_path):
    shapes = chain(vias=10)
    shapes["Via1"] += [(15.2, 21.0, 15.39, 21.19)]
    shapes["Metal2"] += [(14, 20, 16, 22)]
    print("one more Via1 outside the declared box joins the same metals")
    report, text = run(draw(tmp_path / "around.gds", shapes, PAD_LABEL, PAD_PIN), declare([strap_line()], [via_array(4.0)]))
    assert not report.passed and "no true cut" in text


# margins

def test_least_margin_ignores_declaration_order(tmp_path):
    gds = draw(tmp_path / "margins.gds", chain(), PAD_LABEL, PAD_PIN)
    items = [strap_line(10.0, "PAD low", y=8), strap_line(12.0, "PAD high", y=12), via_array(2.0)]
    for order in (items, items[::-1]):
        print(f"order: {[item.name for item in order]}")
        report, text = run(gds, declare([i for i in order if isinstance(i, em.Line)],
                                        [i for i in order if isinstance(i, em.CutArray)]))
        assert report.nets["PAD"].name == report.least.name == "PAD high"
        assert report.least.margin == pytest.approx(16 / 12 - 1)
        assert "net PAD: least margin 33.3 % at PAD high, y 12.000 um, x 0.000..20.000 um, 8.000 um wide, 12.000 mA" in text

    # break a tie by name in either order
    tied = [strap_line(12.0, "PAD b", y=8), strap_line(12.0, "PAD a", y=12)]
    for order in (tied, tied[::-1]):
        report, _ = run(gds, declare(order))
        assert report.least.name == "PAD a"


def test_least_margin_of_the_block_over_nets(tmp_path):
    shapes = chain()
    shapes["Metal2"] += [(16, 5, 18, 20)]
    gds = draw(tmp_path / "nets.gds", shapes, PAD_LABEL + [("Metal2", "OTHER", 17, 12)], PAD_PIN)
    other = em.Line("OTHER strap", "OTHER", 2.5, 15, 10, 19, 10, (em.End("Metal2", 17, 6), em.End("Metal2", 17, 19)))
    for lines in ([strap_line(12.0), other], [other, strap_line(12.0)]):
        report, _ = run(gds, declare(lines))
        assert report.nets["OTHER"].margin == pytest.approx(4 / 2.5 - 1)
        assert report.least.name == "PAD strap"


# layout faults

def test_missing_and_garbled_gds_fail(tmp_path):
    print("a missing GDS and one of random bytes")
    declarations = declare([strap_line()])
    with pytest.raises(em.ConductorError, match=f"cannot read {re.escape(str(tmp_path / 'none.gds'))}: no such GDS file"):
        em.check(tmp_path / "none.gds", declarations)

    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(em.ConductorError, match=f"cannot read {re.escape(str(path))}") as error:
        em.check(path, declarations)
    print(error.value)
    assert "\n" not in str(error.value)


def test_gds_without_pad_label_fails(tmp_path):
    gds = draw(tmp_path / "unlabelled.gds", chain(), [("Metal2", "OUT", 10, 1.5)], PAD_PIN)
    with pytest.raises(em.ConductorError, match="the GDS has no net PAD") as error:
        em.check(gds, declare([strap_line()]))
    print(error.value)


def test_label_off_metal_fails(tmp_path):
    gds = draw(tmp_path / "floating.gds", chain(), PAD_LABEL + [("Metal2", "PAD", 1, 30)], PAD_PIN)
    with pytest.raises(em.ConductorError, match=r"label PAD at \(1.000, 30.000\) um has no Metal2 under it") as error:
        em.check(gds, declare([strap_line()]))
    print(error.value)


def test_gds_without_declared_cell_fails(tmp_path):
    gds = draw(tmp_path / "other_cell.gds", chain(), PAD_LABEL, PAD_PIN, cell="OTHER")
    with pytest.raises(em.ConductorError, match=f"{re.escape(str(gds))} has no cell CASE") as error:
        em.check(gds, declare([strap_line()]))
    print(error.value)


def test_unknown_kit_fails(tmp_path):
    gds = draw(tmp_path / "case.gds", chain(), PAD_LABEL, PAD_PIN)
    with pytest.raises(em.ConductorError, match="nokit") as error:
        em.check(gds, declare([strap_line()]), kit_name="nokit")
    print(error.value)


def test_ends_off_conductors_or_nets_fail(tmp_path):
    shapes = chain()
    shapes["Metal2"] += [(16, 5, 18, 20)]
    gds = draw(tmp_path / "ends.gds", shapes, PAD_LABEL + [("Metal2", "OTHER", 17, 12)], PAD_PIN)
    lines = [
        replace(strap_line(name="off"), ends=(em.End("Metal2", 10, 1.5), em.End("Metal3", 10, 22))),
        replace(strap_line(name="split"), ends=(em.End("Metal2", 10, 1.5), em.End("Metal2", 17, 12))),
        em.Line("misnamed", "PAD", 1.0, 15, 10, 19, 10, (em.End("Metal2", 17, 6), em.End("Metal2", 17, 19))),
        strap_line(name="good"),
    ]
    report, text = run(gds, declare(lines))
    assert "FAIL off (PAD): end on Metal3 at (10.000, 22.000) um lies on no conductor" in text
    assert "FAIL split (PAD): its ends lie on nets that are not connected" in text
    assert "FAIL misnamed (PAD): its ends lie off the net labelled PAD in the GDS" in text
    assert only(report, "good").passed and report.failures == 3


def test_two_declared_nets_on_one_layout_net_fail(tmp_path):
    gds = draw(tmp_path / "names.gds", chain(), PAD_LABEL, PAD_PIN)
    report, text = run(gds, declare([strap_line()], [replace(via_array(), net="DRN1")]))
    assert not report.passed
    assert "its net also holds the items of net PAD" in text


# pin coverage

def test_undeclared_pin_fails(tmp_path):
    shapes = chain()
    shapes["Metal2"] += [(0, 0, 2, 7)]
    gds = draw(tmp_path / "side_pin.gds", shapes, PAD_LABEL + [("Metal2", "PAD", 1, 6)],
               PAD_PIN + [("Metal2", (0, 5, 2, 7))])
    report, text = run(gds, declare([strap_line()]))
    assert not report.passed and report.failures == 1
    assert ("FAIL pin PAD on Metal2 at (0.000, 5.000; 2.000, 7.000) um: no declared item ends in it, "
            "so its current escapes the count") in text
    assert "PASS pin PAD on Metal2 at (2.000, 0.000; 18.000, 3.000) um: holds an end of 'PAD strap'" in text


def core_pin(top: float) -> dict:
    shapes = chain()
    shapes["Metal2"] += [(9, 24, 11, top)]
    return shapes


def test_pad_pin_on_the_core_side_edge_is_exempt(tmp_path):
    gds = draw(tmp_path / "core_pin.gds", core_pin(HEIGHT), PAD_LABEL + [("Metal2", "PAD", 10, 39)],
               PAD_PIN + [("Metal2", (9, 38, 11, HEIGHT))])
    report, text = run(gds, declare([strap_line()]))
    assert report.passed
    assert ("EXEMPT pin PAD on Metal2 at (9.000, 38.000; 11.000, 40.000) um: core-side edge: "
            "carries only the input block's current") in text
    assert [pin.status for pin in report.pins] == ["covered", "exempt"]

    print("the same pin 0.1 um short of the edge")
    gds = draw(tmp_path / "near_pin.gds", core_pin(HEIGHT - 0.1), PAD_LABEL + [("Metal2", "PAD", 10, 39)],
               PAD_PIN + [("Metal2", (9, 38, 11, HEIGHT - 0.1))])
    report, text = run(gds, declare([strap_line()]))
    assert not report.passed and "FAIL pin PAD on Metal2 at (9.000, 38.000; 11.000, 39.900) um" in text


def test_other_pin_on_the_core_side_edge_is_not_exempt(tmp_path):
    shapes = core_pin(HEIGHT)
    shapes["Metal2"] += [(16, 30, 18, HEIGHT)]
    gds = draw(tmp_path / "out_pin.gds", shapes, PAD_LABEL + [("Metal2", "OUT", 17, 39)],
               PAD_PIN + [("Metal2", (16, 38, 18, HEIGHT))])
    report, text = run(gds, declare([strap_line()], pins=("PAD", "OUT")))
    assert not report.passed and "FAIL pin OUT on Metal2" in text


# declarations

def sample() -> em.Declarations:
    return declare([strap_line(16.0), strap_line(8.5, "PAD upper", y=15)], [via_array(), contact_array()])


def test_declarations_round_trip(tmp_path):
    path = tmp_path / "declarations.json"
    em.write_declarations(path, sample())
    first = path.read_bytes()
    print(first.decode()[:300])
    assert em.read_declarations(path) == sample()
    em.write_declarations(path, em.read_declarations(path))
    assert path.read_bytes() == first and first.endswith(b"}\n")
    assert list(json.loads(first)) == ["cell", "cuts", "lines", "pins"]


def edited(tmp_path: Path, change) -> Path:
    raw = json.loads(json.dumps(asdict(sample())))
    change(raw)
    path = tmp_path / "declarations.json"
    path.write_text(json.dumps(raw))
    return path


@pytest.mark.parametrize("change, reason", [
    (lambda raw: raw.pop("pins"), "the file has no key pins"),
    (lambda raw: raw["lines"][0].pop("current"), "line 1 has no key current"),
    (lambda raw: raw["cuts"][0].update(extra=1), "cut array 1 has an unknown key extra"),
    (lambda raw: raw["lines"][0].update(current=0), "line 'PAD strap' has current 0 mA, it must be above 0"),
    (lambda raw: raw["cuts"][1].update(current=-1), "cut array 'PAD Cont' has current -1 mA"),
    (lambda raw: raw["lines"][0].update(current=True), "current of line 'PAD strap' is not a number: True"),
    (lambda raw: raw["lines"][0].update(current="16"), "current of line 'PAD strap' is not a number: '16'"),
    (lambda raw: raw["lines"][0].update(y1=11), "line 'PAD strap' is neither horizontal nor vertical"),
    (lambda raw: raw["lines"][0].update(x1=0), "line 'PAD strap' has zero length"),
    (lambda raw: raw["cuts"][0].update(y1=20), "cut array 'PAD Via1' has an empty box"),
    (lambda raw: raw["cuts"][0].update(layer="Via9"), "cut array 'PAD Via1' is on unknown layer 'Via9'"),
    (lambda raw: raw["cuts"][0].update(layer="Metal1"), "cut array 'PAD Via1' is on unknown layer 'Metal1'"),
    (lambda raw: raw["lines"][1]["ends"][0].update(layer="Metal9"), "an end of line 'PAD upper' is on unknown layer"),
    (lambda raw: raw["lines"][1]["ends"].pop(), "line 'PAD upper' has 1 ends, expected 2 or more"),
    (lambda raw: raw["lines"][1].update(name="PAD strap"), "two items are named 'PAD strap'"),
    (lambda raw: raw["cuts"][0].update(name="PAD strap"), "two items are named 'PAD strap'"),
    (lambda raw: raw.update(lines=[], cuts=[]), "declares no line and no cut array"),
])
def test_bad_declarations_fail(tmp_path, change, reason):
    path = edited(tmp_path, change)
    print(f"expect: {reason}")
    with pytest.raises(em.ConductorError, match=re.escape(reason)) as error:
        em.read_declarations(path)
    assert str(error.value).startswith(f"{path}: ")


def test_unreadable_declarations_fail(tmp_path):
    with pytest.raises(em.ConductorError, match=f"cannot read {re.escape(str(tmp_path / 'none.json'))}"):
        em.read_declarations(tmp_path / "none.json")
    path = tmp_path / "bad.json"
    path.write_text('{"cell": "CASE", "pins": [')
    with pytest.raises(em.ConductorError, match=f"{re.escape(str(path))} is not valid JSON") as error:
        em.read_declarations(path)
    print(error.value)
    path.write_bytes(random.Random(3).randbytes(256))
    with pytest.raises(em.ConductorError, match="is not valid JSON"):
        em.read_declarations(path)


@pytest.mark.parametrize("declarations, reason", [
    (declare([replace(strap_line(), y1=11)]), "line 'PAD strap' is neither horizontal nor vertical"),
    (declare([replace(strap_line(), current="16")]), "current of line 'PAD strap' is not a number: '16'"),
    (declare([replace(strap_line(), ends=(em.End("Metal2", 10, 1.5),))]), "line 'PAD strap' needs a near end and at least one far end"),
    (declare([via_array()]), "CutArray .* is given as a line"),
])
def test_check_validates_declarations_built_in_code(tmp_path, declarations, reason):
    print(f"declarations built in code, handed straight to the check: expect {reason}")
    gds = draw(tmp_path / "case.gds", chain(), PAD_LABEL, PAD_PIN)
    with pytest.raises(em.ConductorError, match=f"declarations: {reason}"):
        em.check(gds, declarations)


# command line

def test_command_exit_codes(tmp_path, capsys):
    print("exit 0 on a pass, 1 on a failed item, 2 on a missing file")
    gds = draw(tmp_path / "case.gds", chain(), PAD_LABEL, PAD_PIN)
    good, bad = tmp_path / "good.json", tmp_path / "bad.json"
    em.write_declarations(good, declare([strap_line(16.0)], [via_array()]))
    em.write_declarations(bad, declare([strap_line(17.0)]))

    assert em.main([str(gds), str(good)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "electromigration: PASS"
    assert em.main([str(gds), str(bad)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "electromigration: FAIL (1 items)"
    assert em.main([str(tmp_path / "none.gds"), str(good)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("electromigration: cannot read") and error.count("\n") == 1
    assert em.main([str(gds), str(tmp_path / "none.json")]) == 2
    assert "none.json" in capsys.readouterr().err


# the kit's own output cell

def pad_line(current: float) -> em.Declarations:
    # cross the pad net just above the bar, from the bar to one of the lines going up
    line = em.Line("PAD above the pad bar", "pad", current, 5, 4, 75, 4,
                   (em.End("Metal2", 40, 1.5), em.End("Metal2", 50, 10)))
    return em.Declarations(IO_CELL, ("pad",), (line,), ())


def test_kit_output_cell_carries_its_rating(tmp_path):
    gds = kit_file(IO_GDS)
    rating = kit.drive_current(IO_CELL)

    # measure the Metal2 across y = 4 um straight from the GDS shapes
    layout = db.Layout()
    layout.read(str(gds))
    dbu = layout.dbu
    index = layout.find_layer(*kit.layer("Metal2.drawing"))
    metal2 = db.Region(layout.cell(IO_CELL).begin_shapes_rec(index)).merged()
    across = metal2 & db.Region(db.DBox(5, 3.999, 75, 4.001).to_itype(dbu))
    pieces = sorted((round(box.left * dbu, 3), round(box.right * dbu, 3))
                    for box in (polygon.bbox() for polygon in across.each()))
    width = sum(right - left for left, right in pieces)
    print(f"Metal2 at y 4 um: {pieces}, {width:.3f} um")
    assert pieces == [(35.165, 35.775), (38.185, 38.795), (41.205, 41.815), (44.225, 44.835), (48.14, 53.89)]

    # read the Metal2 limit straight from the LEF text
    lef = kit_file(TECH_LEF).read_text()
    density = float(re.search(r"LAYER Metal2\n.*?DCCURRENTDENSITY AVERAGE (\S+) ;", lef, re.S).group(1))

    report, text = run(gds, pad_line(rating))
    item = only(report, "PAD above the pad bar")
    assert rating == 16 and report.passed and not item.faults
    printed = float(re.search(r"PASS PAD above the pad bar \(pad\): .* = (\S+) mA for 16.000 mA", text).group(1))
    print(f"printed {printed} mA, by hand {width:.3f} um x {density} mA/um = {width * density:.3f} mA")
    assert printed == pytest.approx(width * density, abs=1e-6)
    assert printed == pytest.approx(16.38, abs=1e-6)
    assert item.capacity == pytest.approx(width * density, abs=1e-6)
    assert "Metal2 8.190 um at 2 mA/um = 16.380 mA for 16.000 mA, margin 2.4 %" in text
    seconds = float(re.search(r"run time (\S+) s", text).group(1))
    assert seconds < 30

    print("the same line at 17 mA")
    report, text = run(gds, pad_line(17.0))
    assert not report.passed and text.splitlines()[-1] == "electromigration: FAIL (1 items)"


def test_kit_output_cell_line_must_span_every_path():
    # stop the line short of the widest Metal2 line at x 48.14..53.89
    declarations = pad_line(4.0)
    short = replace(declarations.lines[0], x1=45)
    report, text = run(kit_file(IO_GDS), replace(declarations, lines=(short,)))
    assert not report.passed and "no true cut" in text


def test_command_runs_as_module(tmp_path):
    path = tmp_path / "pad.json"
    em.write_declarations(path, pad_line(16.0))
    result = subprocess.run([sys.executable, "-m", "kuballast.electromigration", str(kit_file(IO_GDS)), str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "electromigration: PASS"


# several far ends

def fan() -> dict:
    """A PAD bar with two 3 um Metal2 branches up to two Activ islands, each through its own Via1 and Cont."""
    shapes = {"Metal2": [(2, 0, 18, 3)], "Metal1": [], "Via1": [], "Activ": [], "Cont": []}
    for x in (3.0, 12.0):
        shapes["Metal2"].append((x, 3, x + 3, 24))
        shapes["Metal1"].append((x, 20, x + 3, 30))
        shapes["Via1"] += grid(4, x + 0.2, 20.5, 0.19, 0.6, 4)
        shapes["Activ"].append((x, 25, x + 3, 30))
        shapes["Cont"] += grid(4, x + 0.2, 25.5, 0.16, 0.5, 4)
    return shapes


def fan_line(*islands) -> em.Line:
    ends = (em.End("Metal2", 10, 1.5), *(em.End("Activ", x, 27.5) for x in islands))
    return em.Line("PAD fan", "PAD", 12.0, 0, 10, WIDTH, 10, ends)


def test_line_counts_every_branch_to_a_far_end(tmp_path):
    gds = draw(tmp_path / "fan.gds", fan(), PAD_LABEL, PAD_PIN)

    # both islands as far ends: both 3 um branches count, 12 mA at 2 mA/um
    report, _ = run(gds, declare([fan_line(4.5, 13.5)]))
    print(f"two far ends: {only(report, 'PAD fan').capacity} mA")
    assert report.passed and only(report, "PAD fan").capacity == 12.0

    # one island as far end, in either order of the branches: the other branch joins no end and is left out
    for island in (4.5, 13.5):
        report, text = run(gds, declare([fan_line(island)]))
        print(f"far end at x {island}: {only(report, 'PAD fan').capacity} mA")
        assert only(report, "PAD fan").capacity == 6.0 and not report.passed
        assert "left out, joining no end: Metal2 3.000 um" in text


def test_near_end_beside_a_far_end_is_no_true_cut(tmp_path):
    gds = draw(tmp_path / "fan.gds", fan(), PAD_LABEL, PAD_PIN)

    # a far end on the bar lies on the near side, so the line cuts nothing between them
    line = replace(fan_line(4.5, 13.5), ends=(em.End("Metal2", 10, 1.5), em.End("Activ", 4.5, 27.5),
                                               em.End("Metal2", 16, 1.5)))
    report, text = run(gds, declare([line]))
    assert not report.passed
    assert "no true cut" in text
