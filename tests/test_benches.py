# Driver bench and second-check tests

import math
import os
from pathlib import Path

import pytest

from kuballast import benchcheck, benches, kit, nwell_lvs, spec, specrun

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kuio.limits.toml"
DRIVER = "kuio_drv_npbal"
TT = spec.load(LIMITS).corner("tt")


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# the decks

def test_committed_decks_are_generated(at_root, capsys):
    assert benches.write(spec.load(LIMITS), check=True) == 0


def test_stale_deck_is_found(tmp_path, monkeypatch, capsys):
    # a copy of the decks with one changed line must fail the check
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{DRIVER}.cdl").write_text((ROOT / "cells" / f"{DRIVER}.cdl").read_text())
    for deck in ("toggle_npbal.sp", "zstate_npbal.sp"):
        (tmp_path / "benches" / deck).write_text((ROOT / "benches" / deck).read_text())
    stale = tmp_path / "benches" / "zstate_npbal.sp"
    stale.write_text(stale.read_text().replace("from=150n", "from=100n"))
    monkeypatch.chdir(tmp_path)
    assert benches.write(spec.load(LIMITS), check=True) == 1
    assert "zstate_npbal.sp differ" in capsys.readouterr().err


def test_decks_take_the_edge_and_swing_of_the_specification(at_root):
    text = (ROOT / "benches" / "toggle_npbal.sp").read_text()
    assert f".param edge={spec.TOGGLE_GATE_EDGE_S:g}" in text
    assert f"let swing = {spec.TOGGLE_SWING_FRACTION:g}" in text
    assert f".param freq={spec.load(LIMITS).limit('toggle_npbal').min * 1e6:g}" in text


@pytest.mark.parametrize("options, message", [
    ({"swing": 1.0}, "is not between 0 and 1"),
    ({"swing": 0.0}, "is not between 0 and 1"),
    ({"lowest": 2e9, "highest": 1e9}, "is no range"),
    ({"steps": 0}, "is no range"),
])
def test_toggle_control_refuses(options, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.toggle_control(50e6, 0.2e-9, **options)


def test_reference_rate_outside_search_fails():
    with pytest.raises(benches.BenchError, match="outside the search"):
        benches.toggle_control(5e6, 0.2e-9)


def test_highest_rate_needs_a_flat_top():
    target = benches.driver_target(DRIVER, benches.DRIVER_PORTS)
    with pytest.raises(benches.BenchError, match="no flat top"):
        benches.toggle_deck(target, 50e6, "t", highest=2.5e9)


def test_wrong_ports_fail():
    with pytest.raises(benches.BenchError, match="a driver bench needs"):
        benches.driver_target(DRIVER, ("PAD", "A", "IOVDD", "IOVSS"))
    with pytest.raises(benches.BenchError, match="the bench expects"):
        benches.kit_target("sg13g2_IOPadOut16mA", ("vss", "vdd", "iovss", "iovdd", "pad"))


def test_variant_of_other_cell_fails():
    assert benches.variant(DRIVER) == "npbal"
    with pytest.raises(benches.BenchError, match="no driver"):
        benches.variant("nokit_drv_npbal")


def test_strip_dantenna_drops_every_dantenna_line():
    text = (kit.kit_dir() / benches.KIT_IO_NETLIST).read_text()
    stripped, dropped = benches.strip_dantenna(text)
    assert dropped == text.lower().count(" dantenna") and dropped > 0
    assert not [line for line in stripped.lower().splitlines() if not line.startswith("*") and "dantenna" in line]


# signoff's variables and the printed figures

def variables(tmp_path) -> dict[str, str]:
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDIO": "3.3"}


def test_environment_reads_signoff_variables(tmp_path):
    found = benches.environment(variables(tmp_path))
    assert (found.corner, found.vdd, found.vddio) == ("tt", 1.2, 3.3)


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_VDDIO", None, r"\$SIGNOFF_VDDIO is not set"),
    ("SIGNOFF_VDDIO", "3.3V", "not a number"),
    ("SIGNOFF_NETLIST", "/nonexistent/cells.spice", "does not exist"),
])
def test_environment_refuses(tmp_path, name, value, message):
    values = variables(tmp_path)
    if value is None:
        values.pop(name)
    else:
        values[name] = value
    with pytest.raises(benches.BenchError, match=message):
        benches.environment(values)


@pytest.mark.parametrize("text, message", [
    ("a = 1\n", "printed no b"),
    ("a = 1\nb = 2\nb = 3\n", "printed twice"),
    ("a = 1\nb = fast\n", "not a number"),
])
def test_printed_figures_refuse(text, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.printed_figures(text, ("a", "b"), "test")


# toggle deck on ideal switches against the hand calculation

def test_hand_rate_of_equal_switches_is_the_closed_form():
    for resistance in (50.0, 100.0, 400.0):
        rate = benchcheck.hand_rate(resistance, resistance, 10e-12, 3.3)
        assert rate == pytest.approx(benchcheck.hand_equal_rate(resistance, 10e-12), rel=1e-9)


def test_hand_levels_of_equal_switches_swing_tanh():
    high, low = benchcheck.hand_levels(100e6, 100.0, 100.0, 10e-12, 3.3)
    assert high - low == pytest.approx(3.3 * math.tanh(1 / (4 * 100e6 * 100.0 * 10e-12)), rel=1e-12)


def test_hand_levels_refuse_nonpositive_values():
    with pytest.raises(benchcheck.CheckError, match="must be positive"):
        benchcheck.hand_levels(100e6, 0.0, 100.0, 10e-12, 3.3)


@pytest.fixture(scope="module")
def switch_runs(tmp_path_factory):
    """The committed toggle deck on unequal switches, in both orders."""
    folder = tmp_path_factory.mktemp("switches")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        return {order: benchcheck.run_switch_toggle(DRIVER, *order, TT, folder / f"{order[0]:g}_{order[1]:g}")
                for order in ((80.0, 160.0), (160.0, 80.0))}
    finally:
        os.chdir(cwd)


@pytest.mark.parametrize("order", [(80.0, 160.0), (160.0, 80.0)])
def test_switch_toggle_matches_hand_calculation(switch_runs, order):
    checks = benchcheck.compare_toggle(switch_runs[order], *order, TT.cpad, TT.vddio)
    for check in checks:
        print(check.line())
    assert len(checks) == 8 and all(check.passes for check in checks)


def test_swapped_switches_miss_the_hand_calculation(switch_runs):
    # the hand calculation with rise and fall swapped must find the edges and the low level wrong
    checks = benchcheck.compare_toggle(switch_runs[(80.0, 160.0)], 160.0, 80.0, TT.cpad, TT.vddio)
    missed = {check.figure for check in checks if not check.passes}
    assert {"rise_ns", "fall_ns", "delay_rise_ns", "delay_fall_ns", "max_low_pct"} <= missed


def test_doubled_capacitance_misses_the_hand_calculation(switch_runs):
    checks = benchcheck.compare_toggle(switch_runs[(80.0, 160.0)], 80.0, 160.0, 2 * TT.cpad, TT.vddio)
    missed = {check.figure for check in checks if not check.passes}
    assert {"max_toggle_mhz", "rise_ns", "fall_ns"} <= missed


@pytest.mark.parametrize("ohms, message", [
    (1.0, "every rate up to 2000 MHz passed"),
    (100e3, "no rate from 10 MHz up swung PAD"),
])
def test_search_without_a_bracket_fails(tmp_path, at_root, ohms, message):
    with pytest.raises(benchcheck.CheckError, match=message):
        benchcheck.run_switch_toggle(DRIVER, ohms, ohms, TT, tmp_path)


# drive currents

@pytest.fixture(scope="module")
def switch_drive(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drive")
    netlist = folder / "switches.spice"
    netlist.write_text(benchcheck.switch_netlist(DRIVER, benches.DRIVER_PORTS, 100.0, 200.0))
    return benchcheck.drive_figures(DRIVER, netlist, TT, folder)


@pytest.mark.parametrize("figure", ["kit16_sink_ma", "kit16_source_ma"])
def test_kit_cell_drives_16_ma_at_the_opposite_rail(switch_drive, figure):
    # the kit's own drive-strength notes give IOPadOut16mA 16.0 mA with PAD at the opposite rail
    assert switch_drive[figure] == pytest.approx(16.0, rel=0.05)


def test_drive_deck_holds_pad_where_it_says(switch_drive):
    # switches of 100 and 200 Ohm give vddio over R at the opposite rail, and 0.4 V over R beside the rail
    assert switch_drive["sink_ma"] == pytest.approx(TT.vddio / 200.0 * 1e3, rel=1e-4)
    assert switch_drive["source_ma"] == pytest.approx(TT.vddio / 100.0 * 1e3, rel=1e-4)
    assert switch_drive["sink_offset_ma"] == pytest.approx(0.4 / 200.0 * 1e3, rel=1e-4)
    assert switch_drive["source_offset_ma"] == pytest.approx(0.4 / 100.0 * 1e3, rel=1e-4)


def test_driver_current_against_a_second_simulation(tmp_path, at_root):
    netlist = nwell_lvs.own_netlist_path(DRIVER)

    # fail, never skip, when make has not built the own netlist
    if not netlist.is_file():
        pytest.fail(f"{netlist} is not built; 'make own_extract' writes it")
    checks = benchcheck.compare_drive(benchcheck.drive_methods(DRIVER, netlist, TT, tmp_path))
    for check in checks:
        print(check.line())
    assert all(check.passes for check in checks)


def test_second_simulation_catches_a_factor_of_two():
    currents = benchcheck.Currents(26.0, 13.0, 26.0)
    assert [check.passes for check in benchcheck.compare_drive(currents)] == [False, True]


# zstate deck on drivers whose IOVDD current follows the open PAD's history

ZSTATE_CELL = """* kuio_drv_npbal whose IOVDD current depends on where PAD was left, for the zstate deck's test
.subckt kuio_drv_npbal PAD PGATE NGATE IOVDD IOVSS
sup IOVDD PAD IOVDD PGATE pull_up
sdown PAD IOVSS NGATE IOVSS pull_down
.model pull_up sw vt={{vddio / 2}} vh=0 ron=100 roff=1e12
.model pull_down sw vt={{vddio / 2}} vh=0 ron=100 roff=1e12
chold PAD IOVSS 1n
{leak}
.ends kuio_drv_npbal
"""


@pytest.mark.parametrize("leak, high_ua, low_ua", [
    # draws vddio over 1 MOhm once PAD was left low, nothing once it was left high
    ("rleak IOVDD PAD 1meg", 0.0, 3.3),
    # draws 1 uA per volt of PAD, so once PAD was left high
    ("gleak IOVDD IOVSS PAD IOVSS 1u", 3.3, 0.0),
    # gives 1 uA per volt of PAD back into IOVDD, which the row's figure takes by magnitude
    ("gleak IOVSS IOVDD PAD IOVSS 1u", -3.3, 0.0),
])
def test_zstate_takes_the_larger_magnitude(tmp_path, capsys, at_root, leak, high_ua, low_ua):
    netlist = tmp_path / "history.spice"
    netlist.write_text(ZSTATE_CELL.format(leak=leak))
    code = specrun.main([DRIVER, "--config", str(ROOT / "signoff" / "kuio.toml"), "--limits", str(LIMITS),
                         "--corner", "tt", "--bench", "zstate_npbal", "--netlist", f"{DRIVER}={netlist}",
                         "--work", str(tmp_path / "work"), "--jobs", "1"])
    print(capsys.readouterr().out)
    values = specrun.read_values(tmp_path / "work" / "values.csv")
    found = {name: values[("zstate_npbal", "tt", name)]
             for name in ("iovdd_ua", "iovdd_from_high_ua", "iovdd_from_low_ua")}
    assert code == 0
    assert found["iovdd_from_high_ua"] == pytest.approx(high_ua, abs=0.01)
    assert found["iovdd_from_low_ua"] == pytest.approx(low_ua, abs=0.01)
    assert found["iovdd_ua"] == pytest.approx(max(abs(high_ua), abs(low_ua)), abs=0.01)


def test_drive_command_outside_a_bench_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert benches.main(["drive", DRIVER]) == 1
    assert "$SIGNOFF_HEADER is not set" in capsys.readouterr().err


# the toggle deck's worst level over the checked periods

DRIFTING_CELL = """* kuio_drv_npbal whose pull-up and pull-down rails drift through the run, for the toggle deck's test
.subckt kuio_drv_npbal PAD PGATE NGATE IOVDD IOVSS
sup top PAD IOVDD PGATE pull_up
sdown PAD bottom NGATE IOVSS pull_down
vtop top IOVSS pwl(0 {top[0]} 140n {top[1]})
vbottom bottom IOVSS pwl(0 {bottom[0]} 140n {bottom[1]})
.model pull_up sw vt={{vddio / 2}} vh=0 ron=10 roff=1e12
.model pull_down sw vt={{vddio / 2}} vh=0 ron=10 roff=1e12
.ends kuio_drv_npbal
"""


@pytest.mark.parametrize("top, bottom", [((3.3, 3.05), (0.0, 0.02)), ((3.05, 3.3), (0.02, 0.0))])
def test_toggle_levels_are_the_worst_of_the_checked_periods(tmp_path, at_root, top, bottom):
    # the peaks fall or rise through the run, so the worst one is the last or the first checked period's
    netlist = tmp_path / "drifting.spice"
    netlist.write_text(DRIFTING_CELL.format(top=top, bottom=bottom))
    bench = next(bench for bench in specrun.read_benches(ROOT / "signoff" / "kuio.toml")
                 if bench.name == "toggle_npbal")
    outcome = specrun.run_job(specrun.Job(bench, DRIVER, TT, netlist, tmp_path / "toggle"), ROOT)
    assert outcome.problems == [], outcome.problems

    # the reference run measures a peak, then a trough, for each of the four checked periods
    levels = [float(line.split()[2]) for line in outcome.log.read_text().splitlines()
              if line.startswith("level ")][:8]
    peaks, troughs = levels[0::2], levels[1::2]
    assert max(peaks) - min(peaks) > 0.1 and max(troughs) - min(troughs) > 0.005
    assert outcome.values["high_pct"][0] == pytest.approx(min(peaks) / TT.vddio * 100, abs=1e-3)
    assert outcome.values["low_pct"][0] == pytest.approx(max(troughs) / TT.vddio * 100, abs=1e-3)
