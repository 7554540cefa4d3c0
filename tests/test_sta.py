# Static timing runner tests

import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from kuballast import kit, spec, sta
from kuballast.views import libtables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sta"
PERIOD_NS = 10.0
CLOCK_SLEW_NS = 0.1
WIRE_PF = 0.004


@dataclass
class Result:
    returncode: int
    stdout: str
    stderr: str


@pytest.fixture
def run(monkeypatch, capsys):
    """The command's main() in this process, from the project's root."""
    monkeypatch.chdir(ROOT)

    def call(tmp_path, *extra, design="kuio_sta_swap", netlist=CASES / "swap.v", spef=CASES / "swap.spef",
             sdc=CASES / "swap.sdc", corner="tt"):
        capsys.readouterr()
        code = sta.main(["--netlist", str(netlist), "--spef", str(spef), "--sdc", str(sdc), "--design", design,
                         "--corner", corner, "--work", str(tmp_path / "sta"), *extra])
        captured = capsys.readouterr()
        return Result(code, captured.out, captured.err)
    return call


def time_swap(tmp_path, sdc=CASES / "swap.sdc"):
    corner = spec.load(ROOT / spec.DEFAULT_PATH).corner("tt")
    return sta.run_corner(corner, [], CASES / "swap.v", CASES / "swap.spef", sdc, "kuio_sta_swap", tmp_path)


def with_uncertainty(tmp_path, kind, ns):
    sdc = tmp_path / f"{kind}_{ns:.4f}.sdc"
    sdc.write_text((CASES / "swap.sdc").read_text() + f"set_clock_uncertainty -{kind} {ns:.4f} [get_clocks clk]\n")
    return sdc


def test_slacks_match_a_hand_calculation(tmp_path):
    # each flip-flop's Q drives the other's D over a 4 fF wire, with an ideal clock
    library = libtables.load(kit.stdcell_liberty("tt", 1.2, 25))
    dff = libtables.cell(library, "sg13g2_dfrbpq_1")
    load = WIRE_PF + dff.capacitance["D"]
    arc = dff.timing[("CLK", "Q")]
    hold, setup = [], []
    for edge in ("rise", "fall"):
        delay = libtables.lookup(arc[f"cell_{edge}"], CLOCK_SLEW_NS, load)
        slew = libtables.lookup(arc[f"{edge}_transition"], CLOCK_SLEW_NS, load)
        # the constraint tables take the data slew first, then the clock slew
        hold.append(delay - libtables.lookup(dff.constraints[("CLK", "D", "hold_rising")][f"{edge}_constraint"],
                                             slew, CLOCK_SLEW_NS))
        setup.append(PERIOD_NS - delay - libtables.lookup(
            dff.constraints[("CLK", "D", "setup_rising")][f"{edge}_constraint"], slew, CLOCK_SLEW_NS))

    timing = time_swap(tmp_path)
    assert timing.hold.ns == pytest.approx(min(hold), abs=0.002)
    assert timing.setup.ns == pytest.approx(min(setup), abs=0.002)
    assert timing.hold.endpoint in ("ff0/D", "ff1/D")
    assert timing.untimed == 0
    assert timing.met


@pytest.mark.parametrize("kind", ["hold", "setup"])
def test_uncertainty_just_past_the_slack_fails(tmp_path, run, kind):
    slack = getattr(time_swap(tmp_path / "clean"), kind).ns
    inside = run(tmp_path / "inside", sdc=with_uncertainty(tmp_path, kind, slack - 0.002))
    assert inside.returncode == 0, inside.stderr
    past = run(tmp_path / "past", sdc=with_uncertainty(tmp_path, kind, slack + 0.002))
    assert past.returncode == 1
    assert f"worst {kind} slack -0.002 ns" in past.stdout
    assert f"sta: FAIL, negative slack: {kind} at tt" in past.stdout


def test_every_corner_of_the_specification_is_timed(tmp_path, run):
    result = run(tmp_path, "--liberty", "lib/kuio_{corner}.lib", design="kuio_sta_swap_nand",
                 netlist=CASES / "swap_nand.v", spef=CASES / "swap_nand.spef", corner="ff")
    assert result.returncode == 0, result.stderr
    assert "sta: ff worst hold slack" in result.stdout
    # without a corner, all three of the specification, through the command line
    command = [sys.executable, "-m", "kuballast.sta", "--netlist", str(CASES / "swap.v"), "--spef",
               str(CASES / "swap.spef"), "--sdc", str(CASES / "swap.sdc"), "--design", "kuio_sta_swap",
               "--work", str(tmp_path / "all")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert [line.split()[1] for line in result.stdout.splitlines() if " worst hold " in line] == ["tt", "ss", "ff"]


# a disabled clock-to-Q arc of ff0 leaves ff1's D without a timed path
@pytest.mark.parametrize("disabled, expected, code", [
    (False, 0, 0), (False, 1, 1), (True, 1, 0), (True, 0, 1),
], ids=["none of none", "one of none", "one of one", "none of one"])
def test_untimed_endpoints_must_be_those_expected(tmp_path, run, disabled, expected, code):
    sdc = tmp_path / "swap.sdc"
    extra = "set_disable_timing -from CLK -to Q [get_cells ff0]\n" if disabled else ""
    sdc.write_text((CASES / "swap.sdc").read_text() + extra)
    result = run(tmp_path, "--untimed", str(expected), sdc=sdc)
    assert result.returncode == code, result.stderr
    if code:
        assert f"{int(disabled)} endpoints are untimed, but the block leaves {expected} untimed" in result.stderr


def test_negative_untimed_count_is_refused(tmp_path, run):
    with pytest.raises(SystemExit) as stop:
        run(tmp_path, "--untimed", "-1")
    assert stop.value.code == 2
    assert run(tmp_path, "--untimed", "0").returncode == 0


def test_missing_spef_fails(tmp_path, run):
    result = run(tmp_path, spef=tmp_path / "none.spef")
    assert result.returncode == 1
    assert "none.spef: no such SPEF" in result.stderr


def test_missing_liberty_fails(tmp_path, run):
    result = run(tmp_path, "--liberty", str(tmp_path / "kuio_{corner}.lib"))
    assert result.returncode == 1
    assert "cannot read Liberty file" in result.stderr


def test_liberty_without_a_cell_of_the_netlist_fails(tmp_path, run):
    # OpenSTA would time the block with the row cell as a black box
    result = run(tmp_path, design="kuio_sta_swap_nand", netlist=CASES / "swap_nand.v",
                 spef=CASES / "swap_nand.spef")
    assert result.returncode == 1
    assert "module kuio_pre_nand2 not found" in result.stderr


def test_liberty_of_another_corner_fails(tmp_path, run):
    result = run(tmp_path, "--liberty", "lib/kuio_ss.lib", corner="ff")
    assert result.returncode == 1
    assert "lib/kuio_ss.lib: nom_voltage is missing or differs from corner ff's 1.32" in result.stderr


def test_liberty_path_with_a_space_fails(tmp_path, run):
    folder = tmp_path / "two words"
    folder.mkdir()
    shutil.copy(ROOT / "lib" / "kuio_tt.lib", folder)
    result = run(tmp_path, "--liberty", str(folder / "kuio_{corner}.lib"))
    assert result.returncode == 1
    assert "a Liberty path holds a space" in result.stderr


def test_spef_without_a_net_fails(tmp_path, run):
    text = (CASES / "swap.spef").read_text()
    start = text.index("*D_NET q1 ")
    spef = tmp_path / "short.spef"
    spef.write_text(text[:start] + text[text.index("*D_NET hi ", start):])
    result = run(tmp_path, spef=spef)
    assert result.returncode == 1
    assert "found 1 unannotated drivers" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("create_clock -name clk -period [get_ports clk\n", "OpenSTA exited with 1"),
    ("set_load 0.01 [all_outputs]\n", "unclocked register"),
], ids=["garbled", "no clock"])
def test_bad_constraints_fail(tmp_path, run, text, message):
    sdc = tmp_path / "bad.sdc"
    sdc.write_text(text)
    result = run(tmp_path, sdc=sdc)
    assert result.returncode == 1
    assert message in result.stderr


def test_unknown_corner_fails(tmp_path, run):
    result = run(tmp_path, corner="nokit")
    assert result.returncode == 1
    assert "unknown corner 'nokit'" in result.stderr


def test_missing_opensta_fails(tmp_path, run, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "OpenSTA (sta) is not on PATH" in result.stderr


def output(*lines):
    return "\n".join(["Found 0 unannotated drivers.", "Found 0 partially unannotated drivers.", *lines])


@pytest.mark.parametrize("order", [(0.5, 0.2), (0.2, 0.5)])
def test_parse_takes_the_least_slack_in_either_order(order):
    lines = [f"kuio_sta: hold {value} end{value}" for value in order]
    lines += [f"kuio_sta: setup {value + 5} end{value}" for value in order]
    worst = sta.parse(output(*lines), "case")
    assert worst["hold"] == sta.Slack("hold", 0.2, "end0.2")
    assert worst["setup"] == sta.Slack("setup", 5.2, "end0.2")


@pytest.mark.parametrize("hold, met", [(0.0, True), (-0.001, False)])
def test_zero_slack_is_met_and_just_below_is_not(hold, met):
    worst = sta.parse(output(f"kuio_sta: hold {hold} a/D", "kuio_sta: setup 1.0 b/D"), "case")
    timing = sta.CornerTiming("tt", worst["hold"], worst["setup"], 0, Path("paths.rpt"))
    assert timing.met is met


@pytest.mark.parametrize("text, message", [
    (output("kuio_sta: hold 0.1 a/D"), "timed no setup path"),
    (output("kuio_sta: hold none", "kuio_sta: setup 1.0 b/D"), "timed no hold path"),
    (output("kuio_sta: hold INF a/D", "kuio_sta: setup 1.0 b/D"), "so no path was timed"),
    (output("kuio_sta: hold 0.1x a/D", "kuio_sta: setup 1.0 b/D"), "hold slack is not a number"),
    (output("kuio_sta: hold 0.1 a/D", "kuio_sta: setup 1.0 b/D", "Warning: something"), "OpenSTA printed: Warning"),
    (output("kuio_sta: hold 0.1 a/D", "kuio_sta: setup 1.0 b/D", "stray words"), "OpenSTA printed: stray words"),
    ("kuio_sta: hold 0.1 a/D\nkuio_sta: setup 1.0 b/D", "did not report the parasitic annotation"),
    ("", "did not report the parasitic annotation"),
], ids=["no setup", "hold none", "infinite", "not a number", "warning", "stray line", "no annotation", "empty"])
def test_parse_refuses_incomplete_or_garbled_output(text, message):
    with pytest.raises(sta.StaError, match=message):
        sta.parse(text, "case")


def test_untimed_endpoints_are_counted(tmp_path):
    report = tmp_path / "paths.rpt"
    report.write_text("Warning: There are 4 unconstrained endpoints.\n  a/D\nStartpoint: x\n")
    assert sta.untimed_endpoints(report) == 4
    report.write_text("Startpoint: x\n")
    assert sta.untimed_endpoints(report) == 0


def test_missing_or_empty_path_report_fails(tmp_path):
    with pytest.raises(sta.StaError, match="cannot read"):
        sta.untimed_endpoints(tmp_path / "none.rpt")
    (tmp_path / "empty.rpt").write_text("")
    with pytest.raises(sta.StaError, match="holds no path report"):
        sta.untimed_endpoints(tmp_path / "empty.rpt")

