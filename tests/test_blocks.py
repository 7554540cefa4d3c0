# Pad driver characterisation tests

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from kuballast import spec
from kuballast.characterize import blocks, cells, function, liberty, ngspice, run
from kuballast.characterize.measure import MeasureError
from kuballast.views import libtables, verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "characterize"
TABLE = ROOT / "cells" / "cells.toml"
CORNER = spec.Corner("tt", "tt", 1.2, 25, 3.3, 10e-12, 1000, None, None)

# the switch driver of the cases: 400 and 200 ohm with 1 ohm switches, 0.1 pF on PAD,
# 5 fF on PGATE and 3 fF on NGATE
R_UP, R_DOWN = 401.0, 201.0
C_PAD, C_PGATE, C_NGATE = 0.1e-12, 5e-15, 3e-15
SLEWS, LOADS = (0.1, 0.4), (2.0, 5.0)


def quiet(line):
    pass


def switch_block(name="kutest_switch_driver"):
    return cells.BlockSpec(name, "ideal switches into R and C", ("PAD", "PGATE", "NGATE", "IOVDD", "IOVSS"),
                           ("PGATE", "NGATE"), ("PAD",), {"PAD": function.parse("!(PGATE&NGATE)")},
                           {"PAD": function.parse("PGATE&!NGATE")}, function.parse("PGATE|!NGATE"),
                           ("PGATE", "NGATE"), "IOVDD", "IOVSS", "vddio", "none", 1.0)


def characterize_switch(tmp_path, name="kutest_switch_driver"):
    block = switch_block(name)
    return blocks.characterize([block], [CORNER], {name: CASES / f"{name}.spice"}, tmp_path, jobs=2,
                               slews_ns=SLEWS, loads_pf=LOADS, report=quiet)["tt"][name]


@pytest.fixture(scope="module")
def switch_tables(tmp_path_factory):
    return characterize_switch(tmp_path_factory.mktemp("switch"))


def group(tables, related, kind):
    found = [g for g in tables.groups if g.related == related and g.kind == kind]
    assert len(found) == 1, f"{related} {kind}: {len(found)} groups"
    return found[0]


def test_switch_delays_match_hand_calculation(switch_tables):
    # each switch flips at half of vddio, so PAD crosses its 50 % after ln 2 RC and 20 to 80 % takes ln 4 RC
    for pin in ("PGATE", "NGATE"):
        data = group(switch_tables, pin, "combinational")
        assert data.sense == "negative_unate"
        for j, load_pf in enumerate(LOADS):
            c = load_pf * 1e-12 + C_PAD
            for i in range(len(SLEWS)):
                assert data.tables["cell_rise"][i][j] == pytest.approx(math.log(2) * R_UP * c * 1e9, rel=0.02)
                assert data.tables["cell_fall"][i][j] == pytest.approx(math.log(2) * R_DOWN * c * 1e9, rel=0.02)
                assert data.tables["rise_transition"][i][j] == pytest.approx(math.log(4) * R_UP * c * 1e9, rel=0.02)
                assert data.tables["fall_transition"][i][j] == pytest.approx(math.log(4) * R_DOWN * c * 1e9,
                                                                             rel=0.02)
    print(f"paired rise delays {group(switch_tables, 'PGATE', 'combinational').tables['cell_rise']}")


def test_switch_moves_from_z_match_hand_calculation(switch_tables):
    # leaving Z, PGATE pulls PAD up and NGATE pulls it down, each from the other rail
    up = group(switch_tables, "PGATE", "three_state_enable")
    down = group(switch_tables, "NGATE", "three_state_enable")
    assert (up.sense, down.sense) == ("negative_unate", "positive_unate")
    assert set(up.tables) == {"cell_rise", "rise_transition"} and set(down.tables) == {"cell_fall", "fall_transition"}
    for j, load_pf in enumerate(LOADS):
        c = load_pf * 1e-12 + C_PAD
        for i in range(len(SLEWS)):
            assert up.tables["cell_rise"][i][j] == pytest.approx(math.log(2) * R_UP * c * 1e9, rel=0.02)
            assert down.tables["cell_fall"][i][j] == pytest.approx(math.log(2) * R_DOWN * c * 1e9, rel=0.02)

    # an ideal switch lets go of the pull's current at the input's 50 % point, within the time step
    off_high = group(switch_tables, "PGATE", "three_state_disable")
    off_low = group(switch_tables, "NGATE", "three_state_disable")
    assert (off_high.sense, off_low.sense) == ("positive_unate", "negative_unate")
    assert set(off_high.tables) == {"cell_fall", "fall_transition"}
    assert set(off_low.tables) == {"cell_rise", "rise_transition"}
    for values in (off_high.tables["cell_fall"], off_low.tables["cell_rise"]):
        assert all(abs(v) < 0.02 for row in values for v in row), values


def test_switch_capacitance_and_energy_match_hand_calculation(switch_tables):
    # charge over the vddio swing; over vdd it would be 2.75 times as high
    caps = switch_tables.capacitance
    assert caps["PAD"].rise_pf == pytest.approx(C_PAD * 1e12, rel=0.02)
    assert caps["PAD"].fall_pf == pytest.approx(C_PAD * 1e12, rel=0.02)
    assert caps["PGATE"].mean_pf == pytest.approx(C_PGATE * 1e12, rel=0.02)
    assert caps["NGATE"].mean_pf == pytest.approx(C_NGATE * 1e12, rel=0.02)

    # a rising PAD charges the block's own PAD capacitance from IOVDD, shared by the two paired pins;
    # it is a small difference of the supply's energy and the load's, so allow 0.1 % of the supply's
    energy = switch_tables.power["PGATE"]
    for row in energy["rise_power"]:
        for j, value in enumerate(row):
            supplied = (LOADS[j] * 1e-12 + C_PAD) * 3.3 ** 2 * 1e12
            assert value == pytest.approx(C_PAD * 3.3 ** 2 / 2 * 1e12, abs=0.001 * supplied)
    assert all(abs(v) < 0.01 for row in energy["fall_power"] for v in row)
    assert [function.when(state) for state, _ in switch_tables.leakage_pw] == ["!PGATE&!NGATE", "PGATE&!NGATE",
                                                                            "PGATE&NGATE"]


def test_output_that_stays_in_z_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=r"kutest_switch_stuck\.tt\.z0 .*did not resolve") as error:
        characterize_switch(tmp_path, "kutest_switch_stuck")
    print(f"refused: {str(error.value)[:300]}")


def test_paired_edge_that_never_resolves_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=r"kutest_switch_nodown\.tt\.data0 .*did not resolve") as error:
        characterize_switch(tmp_path, "kutest_switch_nodown")
    print(f"refused: {str(error.value)[:300]}")


@pytest.mark.parametrize("current, fails", [(0.99 * blocks.FLOATING_CURRENT_A, False),
                                            (1.01 * blocks.FLOATING_CURRENT_A, True),
                                            (-1.01 * blocks.FLOATING_CURRENT_A, True)])
def test_pad_that_the_block_drives_in_z_fails(current, fails):
    values = {"qr": 3.3e-13, "qf": -3.3e-13, "iup": 0.0, "idown": current}
    if fails:
        with pytest.raises(MeasureError, match="so the block drives it"):
            blocks.pad_capacitance(values, "PAD", 3.3, "case")
    else:
        assert blocks.pad_capacitance(values, "PAD", 3.3, "case").mean_pf == pytest.approx(0.1)


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_picks_greater_delay_at_each_point(order):
    fast = {"cell_rise": [[1.0, 5.0]], "rise_transition": [[0.1, 0.5]]}
    slow = {"cell_rise": [[2.0, 3.0]], "rise_transition": [[0.2, 0.3]]}
    candidates = [fast, slow] if order == 0 else [slow, fast]
    delay, transition = blocks.slowest(candidates, "rise")
    assert delay == [[2.0, 5.0]] and transition == [[0.2, 0.5]]


def test_slowest_of_nothing_fails():
    with pytest.raises(MeasureError, match="no move"):
        blocks.slowest([], "rise")


def driver_block():
    return cells.load_block("kuio_drv_npbal", TABLE, ROOT / "cells" / "kuio_drv_npbal.cdl",
                            ROOT / "lef" / "kuio_drv_npbal.lef", {"vdd", "vddio"})


def test_driver_sequences_follow_the_decode_table():
    block = driver_block()
    assert (block.power, block.ground, block.level) == ("IOVDD", "IOVSS", "vddio")
    data = blocks.data_sequence(block, "PAD")
    assert [(m.pins, m.state, m.after_level) for m in data.moves] == [
        (("PGATE", "NGATE"), {"PGATE": 1, "NGATE": 1}, 0), (("PGATE", "NGATE"), {"PGATE": 0, "NGATE": 0}, 1)]
    z = blocks.z_sequence(block, "PAD")
    assert [(m.pins, m.before_level, m.after_level) for m in z.moves] == [
        (("NGATE",), 0, None), (("PGATE",), None, 1), (("PGATE",), 1, None), (("NGATE",), None, 0)]


@pytest.mark.parametrize("text, message", [
    ('legal = "!PGATE|!NGATE"', "is not legal"),
    ('three_state = { PAD = "!PGATE&NGATE" }', "exactly one paired input"),
])
def test_driver_sequences_refuse_a_table_without_z(tmp_path, text, message):
    key = text.split(" = ")[0]
    table = TABLE.read_text().replace(next(line for line in TABLE.read_text().splitlines()
                                           if line.startswith(f"{key} = ") and "PGATE" in line), text)
    (tmp_path / "cells.toml").write_text(table)
    block = cells.load_block("kuio_drv_npbal", tmp_path / "cells.toml", ROOT / "cells" / "kuio_drv_npbal.cdl",
                             ROOT / "lef" / "kuio_drv_npbal.lef", {"vddio"})
    with pytest.raises(blocks.DeckError, match=message):
        blocks.data_sequence(block, "PAD")
        blocks.z_sequence(block, "PAD")


@pytest.mark.parametrize("change, message", [
    (("supplies = { IOVDD = \"vddio\", IOVSS = \"0\" }", "supplies = { IOVDD = \"vnokit\", IOVSS = \"0\" }"),
     "no corner parameter"),
    (("supplies = { IOVDD = \"vddio\", IOVSS = \"0\" }", "supplies = { IOVDD = \"vddio\" }"), "one ground port"),
    (('three_state = { PAD = "PGATE&!NGATE" }', 'three_state = { PGATE = "NGATE" }'), "no output"),
    (('legal = "PGATE|!NGATE"', 'legal = "PGATE|!OE"'), "not inputs of the CDL"),
    (('together = ["PGATE", "NGATE"]', 'together = ["PGATE"]'), "two or more inputs"),
    (('together = ["PGATE", "NGATE"]', 'togethr = ["PGATE", "NGATE"]'), "has no list 'together'"),
    (('legal = "PGATE|!NGATE"', 'legal = "PGATE|"'), "ends early"),
])
def test_block_table_refuses_bad_entries(tmp_path, change, message):
    text = TABLE.read_text()
    assert change[0] in text
    (tmp_path / "cells.toml").write_text(text.replace(change[0], change[1]))
    with pytest.raises(cells.CellError, match=message) as error:
        cells.load_block("kuio_drv_npbal", tmp_path / "cells.toml", ROOT / "cells" / "kuio_drv_npbal.cdl",
                         ROOT / "lef" / "kuio_drv_npbal.lef", {"vdd", "vddio"})
    print(f"refused: {error.value}")


def test_block_cdl_must_exist_and_carry_pininfo(tmp_path):
    with pytest.raises(cells.CellError, match="no such netlist"):
        cells.read_pininfo(tmp_path / "none.cdl", "kuio_drv_npbal")
    (tmp_path / "bad.cdl").write_text(".SUBCKT kuio_drv_npbal PAD PGATE\n*.PININFO PAD:X PGATE:I\n.ENDS\n")
    with pytest.raises(cells.CellError, match="direction 'X'"):
        cells.read_pininfo(tmp_path / "bad.cdl", "kuio_drv_npbal")


def rc_tables(work):
    """The row-cell case beside which a block's Liberty is written."""
    cell = cells.CellSpec("rc_inverter", "ideal switches into R and C", ("A", "Y", "VDD", "VSS"), ("A",), ("Y",),
                          {"Y": function.parse("!A")}, "none", 1.0)
    return run.characterize([cell], [CORNER], {"rc_inverter": CASES / "rc_inverter.spice"}, work,
                            slews_ns=(0.001, 0.05), loads_pf=(0.01, 0.02), report=quiet)["tt"]["rc_inverter"]


def write_switch_library(tables, tmp_path) -> Path:
    text = liberty.write(CORNER, [rc_tables(tmp_path / "rc")], "cases", [tables])
    path = tmp_path / "kuio_tt.lib"
    path.write_text(text)
    return path


def test_block_liberty_reads_back_and_states_z(switch_tables, tmp_path):
    path = write_switch_library(switch_tables, tmp_path)
    text = path.read_text()
    assert "voltage_map (IOVDD, 3.3);" in text and 'three_state : "PGATE&!NGATE";' in text
    cell = libtables.cell(libtables.load(path), "kutest_switch_driver")
    assert cell.three_state == {"PAD": "PGATE&!NGATE"} and cell.pg_pins == ("IOVDD", "IOVSS")
    assert cell.capacitance["PAD"] == pytest.approx(C_PAD * 1e12, rel=0.02)
    assert {key[2] for key in cell.tristate_timing} == {"three_state_enable", "three_state_disable"}

    # OpenSTA must read it without a word
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    said = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    print(said.stdout + said.stderr)
    assert "Warning" not in said.stdout + said.stderr and "Error" not in said.stdout + said.stderr


def test_block_liberty_refuses_two_levels_of_one_supply(switch_tables, tmp_path):
    rc = rc_tables(tmp_path / "rc")
    other = blocks.BlockTables(switch_tables.block, "tt", 1.2, 2.5, 25, SLEWS, LOADS)
    with pytest.raises(liberty.LibertyError, match="two levels"):
        liberty.write(CORNER, [rc], "cases", [switch_tables, other])


def test_block_verilog_floats_pad_in_z(switch_tables, tmp_path):
    path = write_switch_library(switch_tables, tmp_path)
    text = verilog.write(path, "kutest_switch_driver", ["PAD", "PGATE", "NGATE", "IOVDD", "IOVSS"], 0.4, 5.0)
    assert "bufif0 (PAD, PAD_data, PAD_off);" in text and "output PAD;" in text
    print(text)

    # simulate every legal state with Icarus Verilog
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    (tmp_path / "cell.v").write_text(text)
    (tmp_path / "bench.v").write_text(
        "module bench; reg pg, ng; wire pad; kutest_switch_driver dut (.PAD(pad), .PGATE(pg), .NGATE(ng));\n"
        "initial begin pg = 0; ng = 0; #10 $display(\"00 %b\", pad); pg = 1; #10 $display(\"10 %b\", pad);\n"
        "ng = 1; #10 $display(\"11 %b\", pad); $finish; end endmodule\n")
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"), str(tmp_path / "cell.v")],
                   check=True)
    out = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True, check=True).stdout
    assert out.split("\n")[:3] == ["00 1", "10 z", "11 0"], out
