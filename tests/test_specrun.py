# Spec runner tests

from pathlib import Path

import pytest

from kuballast import benches, spec, specrun

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "specrun"
LIMITS = ROOT / "signoff" / "kuio.limits.toml"
CONFIG = ROOT / "signoff" / "kuio.toml"
DRIVER = "kuio_drv_npbal"


def row(minimum=None, maximum=None) -> spec.Limit:
    return spec.Limit("toggle_npbal", "toggle_npbal.max_toggle_mhz", minimum, maximum, "MHz", "test row")


def outcome(values=None, garbled=None, problems=None) -> specrun.Outcome:
    bench = specrun.Bench("toggle_npbal", (DRIVER,), Path("benches/toggle_npbal.sp"), None, ())
    job = specrun.Job(bench, DRIVER, spec.load(LIMITS).corner("tt"), Path("none.spice"), Path("none"))
    return specrun.Outcome(job, values or {}, garbled or {}, problems or [])


# limits

@pytest.mark.parametrize("value, passes", [(49.999, False), (50.0, True), (50.001, True)])
def test_min_row(value, passes):
    assert (specrun.judge_value(value, row(minimum=50)) == "") == passes


@pytest.mark.parametrize("value, passes", [(10.001, False), (10.0, True), (9.999, True), (-0.001, False)])
def test_lone_max_row(value, passes):
    # a negative figure meets a lone max only by its sign
    assert (specrun.judge_value(value, row(maximum=10)) == "") == passes


@pytest.mark.parametrize("value, passes", [(0.999, False), (1.001, True), (1.999, True), (2.001, False),
                                           (-0.5, False)])
def test_row_with_min_and_max(value, passes):
    assert (specrun.judge_value(value, row(minimum=1, maximum=2)) == "") == passes


def test_every_printed_value_is_judged():
    verdicts = specrun.judge(outcome({"max_toggle_mhz": [60.0, 49.0]}), [row(minimum=50)], ())
    assert not verdicts[0].passes and "below the row's min 50" in verdicts[0].reason


def test_missing_figure_fails():
    verdicts = specrun.judge(outcome({"other": [1.0]}), [row(minimum=50)], ("swing_pct",))
    assert [verdict.reason for verdict in verdicts] == ["printed no max_toggle_mhz", "printed no swing_pct"]


def test_garbled_figure_fails():
    verdicts = specrun.judge(outcome({}, {"max_toggle_mhz": "max_toggle_mhz = fast"}), [row(minimum=50)], ())
    assert "holds no number" in verdicts[0].reason


def test_failed_run_fails_every_figure():
    verdicts = specrun.judge(outcome({"max_toggle_mhz": [60.0]}, problems=["exited with 1"]),
                             [row(minimum=50)], ("swing_pct",))
    assert [verdict.reason for verdict in verdicts] == ["the run failed"] * 2


def test_expected_figure_without_row_passes_when_printed():
    verdicts = specrun.judge(outcome({"swing_pct": [99.0]}), [], ("swing_pct",))
    assert verdicts[0].passes and verdicts[0].row is None


# output reading

def test_read_output_takes_figures_errors_and_failed_measures():
    text = (CASES / "garbled_run.out").read_text()
    values, garbled, problems = specrun.read_output(text)
    assert values["rise_ns"] == [2.0, 2.5] and values["level"] == [3.1]
    assert "max_toggle_mhz" in garbled and "swing_pct" in garbled
    assert any("Timestep too small" in problem for problem in problems)
    assert "the measure delay_s failed" in problems


def test_listed_failed_measure_is_no_problem():
    _, _, problems = specrun.read_output("meas tran delay_s trig v(a) val=1 rise=1 failed!\n", ("delay_s",))
    assert problems == []


# rows, benches and plans

def test_rows_of_driver_take_its_variant_alone():
    limits = spec.load(LIMITS)
    assert [limit.name for limit in specrun.rows_of(limits, "ballast", DRIVER)] == ["ballast_spread_npbal"]
    assert [limit.name for limit in specrun.rows_of(limits, "toggle_npbal", DRIVER)] == ["toggle_npbal"]


def test_rows_of_unknown_cell_fails():
    with pytest.raises(benches.BenchError, match="no driver of this library"):
        specrun.rows_of(spec.load(LIMITS), "ballast", "nokit_drv")


def test_benches_of_the_configuration():
    names = {bench.name: bench for bench in specrun.read_benches(CONFIG)}
    assert {"toggle_npbal", "zstate_npbal", "drive_npbal", "ballast"} <= set(names)
    assert names["drive_npbal"].command and names["toggle_npbal"].deck == Path("benches/toggle_npbal.sp")


@pytest.mark.parametrize("text, message", [
    ('[[bench]]\nname = "b"\ncell = "c"\n', "either a deck or a command"),
    ('[[bench]]\nname = "b"\ndeck = "d.sp"\ncommand = "true"\ncell = "c"\n', "either a deck or a command"),
    ('[[bench]]\nname = "b"\ndeck = "d.sp"\n', "names no cell"),
    ('[[bench]]\ndeck = "d.sp"\n', "has no name"),
    ('[[bench]\n', "not valid TOML"),
])
def test_garbled_configuration_fails(tmp_path, text, message):
    config = tmp_path / "kuio.toml"
    config.write_text(text)
    with pytest.raises(specrun.RunnerError, match=message):
        specrun.read_benches(config)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(specrun.RunnerError, match="file not found"):
        specrun.read_benches(tmp_path / "none.toml")


def test_plan_refuses_unknown_bench_and_cell(tmp_path):
    found = specrun.read_benches(CONFIG)
    corners = spec.load(LIMITS).corners
    with pytest.raises(specrun.RunnerError, match="is named nosuch"):
        specrun.plan([DRIVER], found, corners, {DRIVER: Path("x")}, tmp_path, ["nosuch"])
    with pytest.raises(specrun.RunnerError, match="no bench names"):
        specrun.plan(["kuio_drv_plain"], found, corners, {"kuio_drv_plain": Path("x")}, tmp_path, None)


def test_deck_body_reads_includes_and_refuses_lib(tmp_path):
    (tmp_path / "part.inc").write_text("* a part\nr1 a 0 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include part.inc\nv1 a 0 1\n.end\n")
    assert specrun.deck_body(deck) == ["r1 a 0 1k", "v1 a 0 1"]
    deck.write_text("* title\n.lib models.lib tt\n")
    with pytest.raises(specrun.RunnerError, match="no .lib of its own"):
        specrun.deck_body(deck)
    deck.write_text("no title\n")
    with pytest.raises(specrun.RunnerError, match="title line"):
        specrun.deck_body(deck)
    deck.write_text("* title\n.include deck.sp\n")
    with pytest.raises(specrun.RunnerError, match="includes itself"):
        specrun.deck_body(deck)
    deck.write_text("* title\n.include nosuch.inc\n")
    with pytest.raises(specrun.RunnerError, match="names no file"):
        specrun.deck_body(deck)


# committed figures

def test_compare_committed_within_share_and_floor():
    committed = {("b", "tt", "big"): 100.0, ("b", "tt", "small"): 0.0}
    assert specrun.compare_committed({("b", "tt", "big"): 100.99, ("b", "tt", "small"): 0.0009}, committed) == []
    found = specrun.compare_committed({("b", "tt", "big"): 101.01, ("b", "tt", "small"): 0.0011}, committed)
    assert len(found) == 2
    found = specrun.compare_committed({("b", "tt", "big"): 98.99, ("b", "tt", "small"): -0.0011}, committed)
    assert len(found) == 2


def test_compare_committed_finds_a_figure_on_one_side():
    found = specrun.compare_committed({("b", "tt", "new"): 1.0}, {("b", "tt", "old"): 1.0})
    assert found == ["b.new at tt is 1 and not in the committed file",
                     "b.old at tt is in the committed file but was not measured"]


def test_values_file_keeps_its_comment_and_reads_back(tmp_path):
    path = tmp_path / "values.csv"
    verdict = specrun.Verdict("toggle_npbal", "tt", "max_toggle_mhz", (169.5,), row(minimum=50), "")
    specrun.write_values([verdict], path)
    assert path.read_text().startswith("# Written by python -m kuballast.specrun")
    assert specrun.read_values(path) == {("toggle_npbal", "tt", "max_toggle_mhz"): 169.5}


@pytest.mark.parametrize("text, message", [("bench,corner,figure\n", "not a values file"),
                                           ("# only a comment\n", "not a values file"),
                                           ("bench,corner,figure,value\nb,tt,f\n", "expected 4 fields"),
                                           ("bench,corner,figure,value\nb,tt,f,fast\n", "not a number")])
def test_garbled_values_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(specrun.RunnerError, match=message):
        specrun.read_values(path)


# whole runs on small decks and commands

def write_setup(folder: Path, bench: str) -> Path:
    config = folder / "kuio.toml"
    config.write_text(f'[[cell]]\nname = "{DRIVER}"\nextracted = "{CASES / "resistor_driver.spice"}"\n\n' + bench)
    return config


def run_main(folder: Path, config: Path, capsys, *more) -> tuple[int, str]:
    code = specrun.main([DRIVER, "--config", str(config), "--limits", str(LIMITS), "--corner", "tt",
                         "--work", str(folder / "work"), "--jobs", "2", *more])
    out, err = capsys.readouterr()
    print(out + err)
    return code, out + err


def echo_deck(folder: Path, line: str) -> Path:
    deck = folder / "echo.sp"
    deck.write_text("* echo deck\nxdut pad a a io 0 kuio_drv_npbal\nvio io 0 {vddio}\nva a 0 0\n"
                    f"rload pad 0 1k\n.control\nop\necho \"{line}\"\n.endc\n.end\n")
    return deck


@pytest.mark.parametrize("value, code", [(9.99, 0), (10.01, 1)])
def test_deck_figure_against_row(tmp_path, capsys, value, code):
    deck = echo_deck(tmp_path, f"iovdd_ua = {value}")
    config = write_setup(tmp_path, f'[[bench]]\nname = "zstate_npbal"\ncell = "{DRIVER}"\ndeck = "{deck}"\n')
    found, text = run_main(tmp_path, config, capsys)

    # the deck prints the row's figure alone, so the other zstate figures are missing either way
    assert found == 1
    assert ("above the row's max 10" in text) == (code == 1)
    assert "printed no iovdd_from_high_ua" in text


def test_corner_parameters_win_over_deck_defaults(tmp_path, capsys):
    deck = tmp_path / "defaults.sp"
    deck.write_text("* deck with its own default\n.param vddio=1\nxdut pad a a io 0 kuio_drv_npbal\n"
                    "vio io 0 {vddio}\nva a 0 0\n.control\nop\nlet iovdd_ua = v(io)\n"
                    "echo \"iovdd_ua = $&iovdd_ua\"\n.endc\n.end\n")
    config = write_setup(tmp_path, f'[[bench]]\nname = "zstate_npbal"\ncell = "{DRIVER}"\ndeck = "{deck}"\n')
    run_main(tmp_path, config, capsys)
    text = (tmp_path / "work" / "zstate_npbal" / "tt" / "run.log").read_text()
    assert "iovdd_ua = 3.3" in text


def test_ngspice_error_fails_the_run(tmp_path, capsys):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad deck\nxdut pad a a io 0 kuio_drv_npbal\nvio io 0 {vddio}\n"
                    ".control\nop\nlet x = nosuchvector\necho \"iovdd_ua = 1\"\n.endc\n.end\n")
    config = write_setup(tmp_path, f'[[bench]]\nname = "zstate_npbal"\ncell = "{DRIVER}"\ndeck = "{deck}"\n')
    code, text = run_main(tmp_path, config, capsys)
    assert code == 1 and "failed zstate_npbal at tt" in text and "the run failed" in text


def test_command_bench_sees_signoff_variables(tmp_path, capsys):
    command = ('test -s "$SIGNOFF_NETLIST" && grep -q rsh_nwell "$SIGNOFF_HEADER" && test -d "$SIGNOFF_DIR" && '
               'echo "npbal_spread_pct = $SIGNOFF_VDDIO" && echo "npbal_least_ohm = $SIGNOFF_RSH_NWELL" && '
               'echo "npbal_greatest_ohm = $SIGNOFF_TEMP"')
    config = write_setup(tmp_path, f'[[bench]]\nname = "ballast"\ncell = "{DRIVER}"\ncommand = \'{command}\'\n')
    code, text = run_main(tmp_path, config, capsys)

    # vddio 3.3 V is within the spread row's 5, and the other figures carry rsh_nwell and the temperature
    assert code == 0, text
    values = specrun.read_values(tmp_path / "work" / "values.csv")
    assert values[("ballast", "tt", "npbal_spread_pct")] == 3.3
    assert values[("ballast", "tt", "npbal_least_ohm")] == 1000.0
    assert values[("ballast", "tt", "npbal_greatest_ohm")] == 25.0


def test_failing_command_fails(tmp_path, capsys):
    config = write_setup(tmp_path, f'[[bench]]\nname = "ballast"\ncell = "{DRIVER}"\n'
                                   'command = "echo npbal_spread_pct = 1; exit 3"\n')
    code, text = run_main(tmp_path, config, capsys)
    assert code == 1 and "exited with 3" in text


def test_committed_figures_that_differ_fail(tmp_path, capsys):
    command = 'echo "npbal_spread_pct = 1"; echo "npbal_least_ohm = 100"; echo "npbal_greatest_ohm = 101"'
    config = write_setup(tmp_path, f'[[bench]]\nname = "ballast"\ncell = "{DRIVER}"\ncommand = \'{command}\'\n')
    committed = tmp_path / "figures.csv"
    committed.write_text("bench,corner,figure,value\nballast,tt,npbal_spread_pct,1\n"
                         "ballast,tt,npbal_least_ohm,100\nballast,tt,npbal_greatest_ohm,102.1\n")
    code, text = run_main(tmp_path, config, capsys, "--committed", str(committed))
    assert code == 1 and "npbal_greatest_ohm at tt is 101, the committed file gives 102.1" in text
    committed.write_text(committed.read_text().replace("102.1", "101.5"))
    code, text = run_main(tmp_path, config, capsys, "--committed", str(committed))
    assert code == 0 and "equals this run's figures" in text


def test_missing_netlist_fails(tmp_path, capsys):
    config = write_setup(tmp_path, f'[[bench]]\nname = "ballast"\ncell = "{DRIVER}"\ncommand = "true"\n')
    code, text = run_main(tmp_path, config, capsys, "--netlist", f"{DRIVER}={tmp_path / 'none.spice'}")
    assert code == 1 and "no such netlist" in text


def test_garbled_netlist_option_fails(tmp_path, capsys):
    config = write_setup(tmp_path, f'[[bench]]\nname = "ballast"\ncell = "{DRIVER}"\ncommand = "true"\n')
    code, text = run_main(tmp_path, config, capsys, "--netlist", "nokit")
    assert code == 1 and "is not CELL=PATH" in text
