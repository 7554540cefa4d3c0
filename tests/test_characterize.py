# Characteriser tests

import math
import shutil
from pathlib import Path

import pytest

from kuballast import kit, spec
from kuballast.characterize import __main__ as command
from kuballast.characterize import cells, decks, function, grid, measure, ngspice, run

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "characterize"
EXTRACTED = ROOT / "build" / "extracted"

# ideal switches of the RC case, 10 kOhm up and 4 kOhm down, with 1 Ohm on
R_UP = 10e3 + 1
R_DOWN = 4e3 + 1
ROFF = 1e12
CORNER = spec.Corner("tt", "tt", 1.2, 25, 3.3, 10e-12, 1000, None, None)


def quiet(line):
    pass


def rc_cell(name="rc_inverter"):
    return cells.CellSpec(name, "ideal switches into R and C", ("A", "Y", "VDD", "VSS"), ("A",), ("Y",),
                          {"Y": function.parse("!A")}, "none", 1.0)


def characterize_rc(tmp_path, name="rc_inverter", slews=(0.001, 0.05), loads=(0.01, 0.02)):
    return run.characterize([rc_cell(name)], [CORNER], {name: CASES / f"{name}.spice"}, tmp_path,
                            slews_ns=slews, loads_pf=loads, report=quiet)["tt"][name]


def test_rc_delay_and_slew_match_hand_calculation(tmp_path):
    tables = characterize_rc(tmp_path)
    arc = tables.arcs[0]
    print(f"rise delays {arc.rise.delay_ns}, fall delays {arc.fall.delay_ns}")
    assert (arc.related, arc.output, arc.sense) == ("A", "Y", "negative_unate")

    # the switch flips at 50 % of the input, so the 50 % delay is ln 2 RC and 20 to 80 % is ln 4 RC
    for j, load_pf in enumerate((0.01, 0.02)):
        c = load_pf * 1e-12
        for i in range(2):
            assert arc.rise.delay_ns[i][j] == pytest.approx(math.log(2) * R_UP * c * 1e9, rel=0.01)
            assert arc.fall.delay_ns[i][j] == pytest.approx(math.log(2) * R_DOWN * c * 1e9, rel=0.01)
            assert arc.rise.slew_ns[i][j] == pytest.approx(math.log(4) * R_UP * c * 1e9, rel=0.01)
            assert arc.fall.slew_ns[i][j] == pytest.approx(math.log(4) * R_DOWN * c * 1e9, rel=0.01)

            # all supply energy of a rising edge goes into the load, which is taken off
            assert abs(arc.rise.energy_pj[i][j]) < 0.01 * c * 1.2 ** 2 * 1e12
            assert abs(arc.fall.energy_pj[i][j]) < 0.01 * c * 1.2 ** 2 * 1e12


def test_rc_leakage_and_capacitance_match_hand_calculation(tmp_path):
    tables = characterize_rc(tmp_path, slews=(0.001, 0.05), loads=(0.01, 0.02))
    print(f"leakage {tables.leakage_pw}")

    # one switch is off in either state: V^2 over its off resistance and the two resistors
    for state, power in tables.leakage_pw:
        assert power == pytest.approx(1.2 ** 2 / (ROFF + R_UP + R_DOWN) * 1e12, rel=0.01), state
    assert tables.capacitance["A"].mean_pf == pytest.approx(0, abs=1e-6)


def test_output_that_never_crosses_fails(tmp_path):
    print("characterising an output whose resistance is 1 GOhm")
    with pytest.raises(ngspice.SimulationError, match="did not resolve"):
        characterize_rc(tmp_path, name="rc_slow")


def test_missing_netlist_fails(tmp_path):
    cell = rc_cell()
    print("characterising a cell without its netlist")
    with pytest.raises(decks.DeckError, match="no such netlist"):
        run.characterize([cell], [CORNER], {cell.name: tmp_path / "absent.spice"}, tmp_path, report=quiet)
    with pytest.raises(decks.DeckError, match="no netlist given"):
        run.characterize([cell], [CORNER], {}, tmp_path, report=quiet)


def test_command_names_missing_netlist(tmp_path, capsys):
    print("running the command on an empty netlist folder")
    status = command.main(["kuio_pre_nand2", "--netlists", str(tmp_path), "--lef", str(ROOT / "lef"),
                           "--table", str(ROOT / "cells" / "cells.toml"), "--cdl", str(ROOT / "cells"),
                           "--limits", str(ROOT / "signoff" / "kuio.limits.toml"),
                           "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib")])
    assert status == 1
    assert "kuio_pre_nand2.spice: no such netlist" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


# ngspice output

def test_parse_reads_marked_values():
    text = "noise\nkuchar d0r 1.5E-11\nkuchar s0r -2e-12\nkuchar end\nngspice done\n"
    assert ngspice.parse(text, ["d0r", "s0r"], "case") == {"d0r": 1.5e-11, "s0r": -2e-12}


@pytest.mark.parametrize("text, message", [
    ("kuchar d0r \nkuchar end\n", "'d0r' did not resolve"),
    ("kuchar d0r 1.5E-1x\nkuchar end\n", "not a number"),
    ("kuchar d0r 1e-11\n", "no end mark"),
    ("kuchar d0r 1e-11\nkuchar d0r 2e-11\nkuchar end\n", "given twice"),
    ("kuchar d0r 1e-11\nkuchar x9 1\nkuchar end\n", "unexpected measure"),
    ("kuchar d0r 1e-11 extra\nkuchar end\n", "unreadable line"),
    ("kuchar end\nkuchar d0r 1e-11\n", "after the end mark"),
    ("kuchar d0r nan\nkuchar end\n", "is nan"),
    ("kuchar end\n", "did not resolve"),
    ("", "no end mark"),
])
def test_parse_rejects_garbled_output(text, message):
    print(f"parsing {text!r}")
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.parse(text, ["d0r"], "case")


def test_ngspice_error_lines_are_found():
    text = "Note: No compatibility mode selected!\n  Error: timestep too small\nerror: no such vector d0r\n"
    assert ngspice.error_lines(text) == ["Error: timestep too small", "error: no such vector d0r"]
    assert ngspice.error_lines("Note: No compatibility mode selected!\n") == []


def test_aborted_transient_fails_though_its_measures_resolved():
    # ngspice prints the abort without the word error, and the measures then read 0
    text = ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node \"x1\"\n"
            "tran simulation(s) aborted\nkuchar d0r 0\nkuchar end\n")
    assert len(ngspice.error_lines(text)) == 2
    with pytest.raises(ngspice.SimulationError, match="ngspice reported: doAnalyses: TRAN:  Timestep too small"):
        ngspice.read(text, text, ["d0r"], "case")


def test_unresolved_value_names_ngspice_error():
    text = "kuchar d0r \nkuchar end\nError: measure d0r out of interval\n"
    with pytest.raises(ngspice.SimulationError, match="'d0r' did not resolve; ngspice reported: Error: measure"):
        ngspice.read(text, text, ["d0r"], "case")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    run = ngspice.Run("any", tmp_path / "any", "* any\n.end\n", "", ("d0r",))
    with pytest.raises(ngspice.SimulationError, match="ngspice not found"):
        ngspice.run_one(run)


def test_failed_run_is_reported(tmp_path):
    broken = ngspice.Run("broken", tmp_path / "broken", "* broken\nx1 a b nosuchcell\n.end\n", "", ("d0r",))
    print("running a deck that names an unknown subcircuit")
    with pytest.raises(ngspice.SimulationError, match="1 of 1 runs failed"):
        ngspice.run_all([broken], 1, quiet)


# picks of worst and mean

def edge_tables(side, delays):
    return measure.EdgeTables(side, [list(delays)], [[d * 2 for d in delays]], [[d * 3 for d in delays]],
                              [[d * 4 for d in delays]])


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_picks_greater_delay_at_each_point(order):
    first = edge_tables("B0", [5.0, 1.0])
    second = edge_tables("B1", [2.0, 7.0])
    candidates = [first, second] if order == 0 else [second, first]
    picked = measure.slowest(candidates)
    print(f"order {order}: picked {picked.delay_ns}")
    assert picked.delay_ns == [[5.0, 7.0]]
    assert picked.slew_ns == [[10.0, 14.0]]
    assert picked.energy_pj == [[15.0, 21.0]]
    assert picked.input_pf == [[20.0, 28.0]]


@pytest.mark.parametrize("values, expected", [([1.0, 3.0, 2.0], 2.0), ([3.0, 1.0, 2.0], 2.0),
                                              ([40.0, 90.0], 65.0), ([90.0, 40.0], 65.0), ([-1.0, -2.0], -1.5)])
def test_mean_in_any_order(values, expected):
    assert measure.mean(values) == pytest.approx(expected)


def test_empty_picks_fail():
    with pytest.raises(measure.MeasureError, match="no values to take the mean of"):
        measure.mean([])
    with pytest.raises(measure.MeasureError):
        measure.slowest([])


@pytest.mark.parametrize("states, expected", [
    ([({"A": 0}, 40.0), ({"A": 1}, 90.0)], 65.0),
    ([({"A": 1}, 90.0), ({"A": 0}, 40.0)], 65.0),
    ([({"A": 0, "B": 0}, 10.0), ({"A": 0, "B": 1}, 20.0), ({"A": 1, "B": 0}, 30.0), ({"A": 1, "B": 1}, 100.0)],
     40.0),
    ([({"A": 0}, 55.0)], 55.0),
])
def test_cell_leakage_is_mean_of_states(states, expected):
    tables = measure.CellTables(rc_cell(), "tt", 1.2, 25, (0.01,), (0.01,))
    tables.leakage_pw = states
    print(f"states {[value for _, value in states]}: cell leakage {tables.cell_leakage_pw} pW")
    assert tables.cell_leakage_pw == pytest.approx(expected)


def test_cell_leakage_without_states_fails():
    tables = measure.CellTables(rc_cell(), "tt", 1.2, 25, (0.01,), (0.01,))
    with pytest.raises(measure.MeasureError, match="no values to take the mean of"):
        tables.cell_leakage_pw


@pytest.mark.parametrize("order", [0, 1])
def test_capacitance_range_in_any_order(order):
    job = decks.timing_job(rc_cell(), "tt", "A", "Y", {}, (0.01,), (0.01, 0.02))
    rise = edge_tables("none", [0.0, 0.0])
    fall = edge_tables("none", [0.0, 0.0])
    fall.input_pf = [[0.002, 0.004]] if order == 0 else [[0.004, 0.002]]
    rise.input_pf = [[0.003, 0.001]] if order == 0 else [[0.001, 0.003]]

    # the falling output comes from the rising input of this inverter
    found = measure.capacitance("A", [(job, {True: rise, False: fall})])
    print(f"order {order}: {found}")
    assert found.rise_range == (0.002, 0.004) and found.rise_pf == pytest.approx(0.003)
    assert found.fall_range == (0.001, 0.003) and found.fall_pf == pytest.approx(0.002)


def test_sense_from_edges():
    cell = cells.CellSpec("buf", "", ("A", "B", "Y", "VDD", "VSS"), ("A", "B"), ("Y",),
                          {"Y": function.parse("A^B")}, "none", 1.0)
    positive = decks.timing_job(cell, "tt", "A", "Y", {"B": 0}, (0.01,), (0.01,))
    negative = decks.timing_job(cell, "tt", "A", "Y", {"B": 1}, (0.01,), (0.01,))
    assert measure.sense([positive]) == "positive_unate"
    assert measure.sense([negative]) == "negative_unate"
    assert measure.sense([positive, negative]) == "non_unate"
    assert run.sensitising_sides(cell, "A", "Y") == [{"B": 0}, {"B": 1}]


def test_function_mismatch_fails():
    job = decks.leakage_job(rc_cell(), "tt")
    values = {"i_dd0": -1e-12, "i_in0_A": 0.0, "o_out0_Y": 0.0, "i_dd1": -1e-12, "i_in1_A": 0.0,
              "o_out1_Y": 0.0}
    print("reading an inverter whose output stays low")
    with pytest.raises(measure.MeasureError, match="function gives 1.2 V"):
        measure.leakage(rc_cell(), job, values, 1.2, "case")


def test_unsettled_output_fails():
    job = decks.timing_job(rc_cell(), "tt", "A", "Y", {}, (0.01,), (0.01,))
    values = {name: 1e-11 for name in decks.timing_names(job)}
    values["v0f"], values["v0r"] = 0.0, 1.2 * (1 - grid.SETTLED_FRACTION) + 1e-3
    leakages = [({"A": 0}, 1.0), ({"A": 1}, 1.0)]
    measure.edges(job, values, 1.2, leakages, "case")

    # just past the settling limit
    values["v0r"] = 1.2 * (1 - grid.SETTLED_FRACTION) - 1e-3
    with pytest.raises(measure.MeasureError, match="short of 1.2 V"):
        measure.edges(job, values, 1.2, leakages, "case")


def test_edge_energy_sign_and_load():
    job = decks.timing_job(rc_cell(), "tt", "A", "Y", {}, (0.01,), (0.01,))
    values = {name: 0.0 for name in decks.timing_names(job)}
    values.update({"v0r": 1.2, "v0f": 0.0, "e0r": -20e-15, "e0f": -1e-15, "q0f": -3.6e-15, "q0r": 2.4e-15})
    found = measure.edges(job, values, 1.2, [({"A": 0}, 0.0), ({"A": 1}, 0.0)], "case")

    # a rising output loses the load's C V^2 of 14.4 fJ from the 24 fJ supplied
    assert found[True].energy_pj[0][0] == pytest.approx(24e-3 - 14.4e-3)
    assert found[False].energy_pj[0][0] == pytest.approx(1.2e-3)
    assert found[False].input_pf[0][0] == pytest.approx(3e-3)
    assert found[True].input_pf[0][0] == pytest.approx(2e-3)


# accuracy of the time steps

def test_steps_agree_with_fixed_1ps_steps(tmp_path, monkeypatch):
    assert (EXTRACTED / "kuio_pre_nand2.spice").is_file(), "run 'make' first: it extracts kuio_pre_nand2"
    table = ROOT / "cells" / "cells.toml"
    cell = cells.load("kuio_pre_nand2", table, ROOT / "cells" / "kuio_pre_nand2.cdl", ROOT / "lef" / "kuio_pre_nand2.lef")
    netlists = {cell.name: EXTRACTED / "kuio_pre_nand2.spice"}
    slews, loads = (grid.SLEWS_NS[0], grid.SLEWS_NS[3]), (grid.LOADS_PF[0], grid.LOADS_PF[2])

    print("characterising kuio_pre_nand2 with the product's steps")
    normal = run.characterize([cell], [CORNER], netlists, tmp_path / "normal", 2, slews, loads, report=quiet)
    monkeypatch.setattr(grid, "MAX_STEP_NS", 0.001)
    print("characterising kuio_pre_nand2 with 1 ps steps")
    fine = run.characterize([cell], [CORNER], netlists, tmp_path / "fine", 2, slews, loads, report=quiet)

    for a, b in zip(normal["tt"][cell.name].arcs, fine["tt"][cell.name].arcs):
        for edge in ("rise", "fall"):
            for kind in ("delay_ns", "slew_ns"):
                ours, reference = getattr(getattr(a, edge), kind), getattr(getattr(b, edge), kind)
                for row, fine_row in zip(ours, reference):
                    for x, y in zip(row, fine_row):
                        assert abs(x - y) <= max(0.01 * abs(y), 0.0005), (a.related, edge, kind, x, y)


def test_error_with_resolved_values_fails():
    text = "kuchar d0r 1e-11\nkuchar end\nError: singular matrix\n"
    with pytest.raises(ngspice.SimulationError, match="singular matrix"):
        ngspice.read(text, text, ["d0r"], "case")
    assert ngspice.read(text[:-23], text[:-23], ["d0r"], "case") == {"d0r": 1e-11}


# cell descriptions

def load_nand(table):
    return cells.load("kuio_pre_nand2", table, ROOT / "cells" / "kuio_pre_nand2.cdl", ROOT / "lef" / "kuio_pre_nand2.lef")


def test_project_cells_load():
    nand = load_nand(ROOT / "cells" / "cells.toml")
    print(f"loaded {nand}")
    assert (nand.inputs, nand.outputs, nand.kit_cell) == (("A", "B"), ("Y",), "sg13g2_nand2_1")
    assert nand.area_um2 == pytest.approx(1.92 * 3.78)
    assert function.to_liberty(nand.functions["Y"]) == "!(A&B)"


@pytest.mark.parametrize("case, message", [
    ("cells_unknown_pin.toml", r"names \['C'\], which are not inputs"),
    ("cells_wrong_output.toml", "exactly the outputs"),
    ("cells_extra_key.toml", "unknown keys"),
    ("cells_no_kit_cell.toml", "has no str .kit_cell."),
    ("cells_garbled_function.toml", "ends early"),
    ("cells_garbled.toml", "not valid TOML"),
    ("absent.toml", "file not found"),
])
def test_bad_cell_tables_fail(case, message):
    print(f"loading {case}")
    with pytest.raises(cells.CellError, match=message):
        load_nand(CASES / case)


def test_cell_without_lef_fails(tmp_path):
    with pytest.raises(cells.CellError, match="cannot read"):
        cells.load("kuio_pre_nand2", ROOT / "cells" / "cells.toml", ROOT / "cells" / "kuio_pre_nand2.cdl",
                   tmp_path / "absent.lef")


def test_output_level_just_inside_and_past_the_logic_margin():
    job = decks.leakage_job(rc_cell(), "tt")
    inside = 1.2 * (1 - measure.LOGIC_MARGIN) + 1e-3
    values = {"i_dd0": -1e-12, "i_in0_A": 0.0, "o_out0_Y": inside, "i_dd1": -1e-12, "i_in1_A": 0.0,
              "o_out1_Y": 1.2 - inside}
    print(f"reading a high output at {inside:.3f} V")
    measure.leakage(rc_cell(), job, values, 1.2, "case")

    # just past the margin, on the high and on the low side
    values["o_out0_Y"] = 1.2 * (1 - measure.LOGIC_MARGIN) - 1e-3
    with pytest.raises(measure.MeasureError, match="with !A"):
        measure.leakage(rc_cell(), job, values, 1.2, "case")
    values["o_out0_Y"], values["o_out1_Y"] = 1.2, 1.2 * measure.LOGIC_MARGIN + 1e-3
    with pytest.raises(measure.MeasureError, match="with A,"):
        measure.leakage(rc_cell(), job, values, 1.2, "case")


# decks and their inputs

def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(decks.DeckError, match="no .subckt rc_inverter"):
        decks.subckt_ports(netlist, "rc_inverter")


def test_netlist_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "rc_inverter.spice"
    netlist.write_text(".subckt rc_inverter A Z VDD VSS\n.ends\n")
    job = decks.leakage_job(rc_cell(), "tt")
    with pytest.raises(decks.DeckError, match="has ports"):
        decks.leakage_deck(rc_cell(), job, CORNER, netlist, kit.spice_models())


def test_input_that_does_not_switch_the_output_fails():
    cell = cells.CellSpec("and2", "", ("A", "B", "Y", "VDD", "VSS"), ("A", "B"), ("Y",),
                          {"Y": function.parse("A&B")}, "none", 1.0)
    with pytest.raises(decks.DeckError, match="A does not switch Y with !B"):
        decks.timing_job(cell, "tt", "A", "Y", {"B": 0}, (0.01,), (0.01,))
    assert run.sensitising_sides(cell, "A", "Y") == [{"B": 1}]


def test_command_takes_one_job_and_refuses_none(tmp_path, capsys):
    with pytest.raises(SystemExit):
        command.main(["kuio_pre_nand2", "--jobs", "0", "--work", str(tmp_path)])
    assert "--jobs must be at least 1" in capsys.readouterr().err
    status = command.main(["kuio_pre_nand2", "--jobs", "1", "--netlists", str(tmp_path),
                           "--lef", str(ROOT / "lef"), "--table", str(ROOT / "cells" / "cells.toml"),
                           "--cdl", str(ROOT / "cells"), "--limits", str(ROOT / "signoff" / "kuio.limits.toml")])
    assert status == 1 and "no such netlist" in capsys.readouterr().err


def test_capacitance_without_runs_and_leakage_without_state_fail():
    with pytest.raises(measure.MeasureError, match="no run switched input A"):
        measure.capacitance("A", [])
    job = decks.timing_job(rc_cell(), "tt", "A", "Y", {}, (0.01,), (0.01,))
    values = {name: 0.0 for name in decks.timing_names(job)}
    values.update({"v0r": 1.2})
    with pytest.raises(measure.MeasureError, match="no leakage for state A"):
        measure.edges(job, values, 1.2, [({"A": 0}, 1.0)], "case")


def test_unknown_cell_in_table_fails():
    with pytest.raises(cells.CellError, match=r"no cell \[kuio_pre_nand2\]"):
        cells.read_entry("kuio_pre_nand2", CASES / "cells_other_cell.toml", ROOT / "cells" / "kuio_pre_nand2.cdl")
