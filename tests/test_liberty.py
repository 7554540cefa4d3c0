# Liberty writer and reader tests

import re
from pathlib import Path

import pytest

from kuballast import kit, spec
from kuballast.characterize import cells, function, liberty, measure
from kuballast.views import libtables

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "liberty"
CORNER = spec.Corner("ss", "ss", 1.08, 125, 3.0, 10e-12, 1500, "wcs", "wcs")


def nand_tables():
    cell = cells.CellSpec("demo_nand2", "demo", ("A", "B", "Y", "VDD", "VSS"), ("A", "B"), ("Y",),
                          {"Y": function.parse("!(A&B)")}, "sg13g2_nand2_1", 7.2576)
    tables = measure.CellTables(cell, "ss", 1.08, 125, (0.01, 0.1), (0.001, 0.01))
    for related in ("A", "B"):
        rise = measure.EdgeTables("B1", [[0.011, 0.012], [0.021, 0.022]], [[0.031, 0.032], [0.041, 0.042]],
                                  [[0.001, 0.002], [0.003, -0.0]], [[0.003, 0.003], [0.003, 0.003]])
        fall = measure.EdgeTables("B1", [[0.051, 0.052], [0.061, 0.062]], [[0.071, 0.072], [0.081, 0.082]],
                                  [[0.004, 0.005], [0.006, 0.007]], [[0.003, 0.003], [0.003, 0.003]])
        tables.arcs.append(measure.Arc(related, "Y", "negative_unate", rise, fall))
        tables.capacitance[related] = measure.PinCapacitance(0.003, 0.004, (0.0029, 0.0031), (0.0039, 0.0041))
    tables.leakage_pw = [(state, 10.0 * (k + 1)) for k, state in enumerate(function.states(["A", "B"]))]
    return tables


@pytest.mark.parametrize("kit_cell", ["sg13g2_nand2_1", "sg13g2_nor2_1"])
def test_kit_cell_leakage_is_mean_of_states(kit_cell):
    # read the kit's convention from its typical library
    library = libtables.load(kit.stdcell_liberty("tt", 1.2, 25))
    cell = libtables.cell(library, kit_cell)
    states = list(cell.leakage_states.values())
    print(f"{kit_cell}: cell_leakage_power {cell.leakage}, states {states}")
    assert len(states) == 4
    assert cell.leakage == pytest.approx(sum(states) / len(states), rel=1e-3)
    assert cell.leakage < max(states)


# name one committed library for each corner of the specification, so that a missing one fails
SPEC_CORNERS = spec.load(ROOT / spec.DEFAULT_PATH).corners


@pytest.mark.parametrize("corner", SPEC_CORNERS, ids=lambda corner: corner.name)
def test_committed_cell_leakage_is_mean_of_states(corner):
    library_path = ROOT / "lib" / f"{liberty.library_name(corner)}.lib"
    assert library_path.is_file(), f"no committed library {library_path} for corner {corner.name}"
    library = libtables.load(library_path)
    for name in ("kuio_pre_nand2", "kuio_pre_nor2"):
        cell = libtables.cell(library, name)
        states = list(cell.leakage_states.values())
        print(f"{library_path.name} {name}: cell_leakage_power {cell.leakage}, states {states}")
        assert len(states) == 4
        assert cell.leakage == pytest.approx(sum(states) / len(states), rel=1e-3)


def test_written_library_reads_back(tmp_path):
    text = liberty.write(CORNER, [nand_tables()], "case netlists")
    path = tmp_path / "kuio_ss.lib"
    path.write_text(text)
    print(text[:400])

    library = libtables.load(path)
    cell = libtables.cell(library, "demo_nand2")
    assert library.name == "kuio_ss"
    assert (library.voltage, library.temperature) == (1.08, 125)
    assert cell.area == 7.2576
    assert cell.leakage == 25.0
    assert cell.leakage_states == {"!A&!B": 10.0, "!A&B": 20.0, "A&!B": 30.0, "A&B": 40.0}
    assert cell.functions == {"Y": "!(A&B)"}
    assert cell.capacitance == {"A": pytest.approx(0.0035), "B": pytest.approx(0.0035)}
    assert cell.senses[("A", "Y")] == "negative_unate"

    # check that rise and fall tables keep their sense and position
    timing = cell.timing[("A", "Y")]
    assert timing["cell_rise"].values == ((0.011, 0.012), (0.021, 0.022))
    assert timing["cell_fall"].values == ((0.051, 0.052), (0.061, 0.062))
    assert timing["rise_transition"].values[1] == (0.041, 0.042)
    assert timing["fall_transition"].index_1 == (0.01, 0.1)
    assert timing["fall_transition"].index_2 == (0.001, 0.01)
    power = cell.power[("B", "Y")]
    assert power["rise_power"].values == ((0.001, 0.002), (0.003, 0.0))
    assert power["fall_power"].values[0] == (0.004, 0.005)
    assert "-0," not in text and "-0 " not in text

    # name the operating conditions and the pg pins
    assert "operating_conditions (ss_1p08V_125C)" in text
    assert "pg_type : primary_power;" in text and "voltage_map (VDD, 1.08);" in text


def test_library_rejects_mixed_grids():
    other = nand_tables()
    other.loads_pf = (0.001, 0.02)
    with pytest.raises(liberty.LibertyError, match="another grid"):
        liberty.write(CORNER, [nand_tables(), other], "case")
    with pytest.raises(liberty.LibertyError, match="no cells"):
        liberty.write(CORNER, [], "case")


def test_lookup_matches_hand_interpolation():
    table = libtables.Table((0.1, 0.3, 0.9), (1.0, 3.0), ((1.0, 2.0), (3.0, 5.0), (7.0, 11.0)))

    # midway between four entries is their mean
    assert libtables.lookup(table, 0.2, 2.0) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert libtables.lookup(table, 0.3, 1.0) == 3.0
    assert libtables.lookup(table, 0.6, 3.0) == pytest.approx(8.0)
    assert libtables.lookup(table, 0.9, 3.0) == 11.0

    # just past each end of the index
    for slew, load in ((0.0999, 2.0), (0.9001, 2.0), (0.2, 0.999), (0.2, 3.001)):
        with pytest.raises(libtables.LibertyReadError, match="outside"):
            libtables.lookup(table, slew, load)


def test_committed_library_entry_by_text():
    text = (ROOT / "lib" / "kuio_tt.lib").read_text()
    cell = text[text.index("cell (kuio_pre_nand2)"):]
    block = cell[cell.index('related_pin : "A"'):]
    block = block[block.index("cell_fall"):]
    rows = re.findall(r'"([-0-9.e, ]+)"', block[block.index("values"):])
    slews = [float(v) for v in re.search(r'index_1 \("([^"]+)"\)', block).group(1).split(",")]
    loads = [float(v) for v in re.search(r'index_2 \("([^"]+)"\)', block).group(1).split(",")]
    expected = float(rows[slews.index(0.05)].split(",")[loads.index(0.01)])
    print(f"cell_fall A to Y at 50 ps and 10 fF by text: {expected} ns")

    library = libtables.load(ROOT / "lib" / "kuio_tt.lib")
    table = libtables.cell(library, "kuio_pre_nand2").timing[("A", "Y")]["cell_fall"]
    assert libtables.lookup(table, 0.05, 0.01) == expected


def test_missing_and_garbled_libraries_fail(tmp_path):
    with pytest.raises(libtables.LibertyReadError, match="no such Liberty file"):
        libtables.load(tmp_path / "absent.lib")
    with pytest.raises(libtables.LibertyReadError, match="not a readable Liberty file"):
        libtables.load(CASES / "garbled.lib")
    short = libtables.load(CASES / "short_table.lib")
    with pytest.raises(libtables.LibertyReadError, match=r"values are \(2, 2\), indices 2 by 0"):
        libtables.cell(short, "demo")
    library = libtables.load(ROOT / "lib" / "kuio_tt.lib")
    with pytest.raises(libtables.LibertyReadError, match="has no cell nocell"):
        libtables.cell(library, "nocell")


def test_tables_of_one_index_and_scalars_read():
    power = libtables.cell(libtables.load(CASES / "one_index.lib"), "demo").power[("A", "Y")]
    print(f"read {power}")
    assert power["rise_power"].index_1 == (0.01, 0.1, 1.0) and power["rise_power"].index_2 == ()
    assert power["rise_power"].values == ((0.1,), (0.2,), (0.3,))
    assert power["fall_power"].values == ((0.4,),) and power["fall_power"].index_1 == ()
    with pytest.raises(libtables.LibertyReadError, match="two indices"):
        libtables.lookup(power["rise_power"], 0.05, 0.01)


def test_every_kit_cell_reads():
    library = libtables.load(kit.stdcell_liberty("tt", 1.2, 25))
    for name in library.groups:
        libtables.cell(library, name)
    print(f"read {len(library.groups)} kit cells")
    assert "sg13g2_dfrbp_1" in library.cells


def test_missing_header_and_cell_figures_fail(tmp_path):
    text = (CASES / "one_index.lib").read_text()
    no_voltage = tmp_path / "no_voltage.lib"
    no_voltage.write_text(text.replace("  nom_voltage : 1.2;\n", ""))
    with pytest.raises(libtables.LibertyReadError, match="has no nom_voltage"):
        libtables.load(no_voltage)

    no_area = tmp_path / "no_area.lib"
    no_area.write_text(text.replace("    area : 1;\n", ""))
    with pytest.raises(libtables.LibertyReadError, match="cell demo has no area"):
        libtables.cell(libtables.load(no_area), "demo")

    bad_area = tmp_path / "bad_area.lib"
    bad_area.write_text(text.replace("    area : 1;\n", '    area : "wide";\n'))
    with pytest.raises(libtables.LibertyReadError, match="area is not a number"):
        libtables.cell(libtables.load(bad_area), "demo")
