# Datasheet tests

import os
import re
import subprocess
import sys
from pathlib import Path

from kuballast import datasheet

ROOT = Path(__file__).resolve().parent.parent
PAGES = ROOT / "doc" / "cells"
CASES = ROOT / "tests" / "cases" / "datasheet"
CELLS = ("kuio_pre_nand2", "kuio_pre_nor2")
KIT_TT = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


def liberty_table(text, cell, related, name):
    # cut out the cell, then the first table of that name after the related pin
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    table = body.index(f"{name} (", body.index(f'related_pin : "{related}"'))
    strings = re.findall(r'"([^"]*)"', body[table:body.index("}", table)])
    index_1, index_2, *rows = [[float(word) for word in string.split(",")] for string in strings]
    return index_1, index_2, rows


def page_figure(cell, corner, figure):
    # find the corner's table, then the figure's row
    text = (PAGES / f"{cell}.rst").read_text(encoding="utf-8")
    section = text[text.index(f"Figures at {corner},"):]
    match = re.search(rf"\* - {re.escape(figure)}\n +- \w+\n +- (\S+)\n +- (\S+)\n", section)
    assert match, f"no row '{figure}' at {corner} in the page of {cell}"
    return float(match.group(1)), float(match.group(2))


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "kuballast.datasheet", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_pages_match_the_committed_files(tmp_path):
    print(f"regenerating {', '.join(CELLS)} into {tmp_path}")
    result = run_command(*CELLS, "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    print(result.stdout, end="")

    # compare every file byte for byte
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(f"{cell}{suffix}" for cell in CELLS for suffix in (".rst", "_delay.svg"))
    assert len(result.stdout.splitlines()) == len(written)
    for name in written:
        print(f"comparing {name}")
        assert (tmp_path / name).read_bytes() == (PAGES / name).read_bytes(), \
            f"doc/cells/{name} differs from a fresh run; run the datasheet command and commit the result"


def test_our_delay_is_the_table_entry():
    print("reading kuio_pre_nand2 A to Y cell_fall from lib/kuio_tt.lib as text")
    index_1, index_2, rows = liberty_table((ROOT / "lib" / "kuio_tt.lib").read_text(), "kuio_pre_nand2", "A",
                                           "cell_fall")

    # the reference point lies on the project's grid, so no interpolation is needed
    expected_ps = 1000 * rows[index_1.index(0.05)][index_2.index(0.01)]
    shown_ps, _ = page_figure("kuio_pre_nand2", "tt", "Delay, A to Y, falling output")
    print(f"table entry {expected_ps} ps, page shows {shown_ps} ps")
    assert abs(shown_ps - expected_ps) <= 0.0005 * expected_ps


def test_kit_delay_is_a_hand_interpolation():
    path = Path(os.environ["PDK_ROOT"]) / KIT_TT
    print(f"reading sg13g2_nand2_1 A to Y cell_rise from {path} as text")
    index_1, index_2, rows = liberty_table(path.read_text(), "sg13g2_nand2_1", "A", "cell_rise")

    # take the four neighbours of 0.05 ns and 0.01 pF
    row = max(number for number, slew in enumerate(index_1) if slew <= 0.05)
    column = max(number for number, load in enumerate(index_2) if load <= 0.01)
    slew_0, slew_1 = index_1[row], index_1[row + 1]
    load_0, load_1 = index_2[column], index_2[column + 1]
    print(f"neighbours at slews {slew_0} and {slew_1} ns, loads {load_0} and {load_1} pF")

    # interpolate along the load at both slews, then along the slew
    share = (0.01 - load_0) / (load_1 - load_0)
    at_slew_0 = rows[row][column] + (rows[row][column + 1] - rows[row][column]) * share
    at_slew_1 = rows[row + 1][column] + (rows[row + 1][column + 1] - rows[row + 1][column]) * share
    expected_ps = 1000 * (at_slew_0 + (at_slew_1 - at_slew_0) * (0.05 - slew_0) / (slew_1 - slew_0))
    _, shown_ps = page_figure("kuio_pre_nand2", "tt", "Delay, A to Y, rising output")
    _, shown_fall_ps = page_figure("kuio_pre_nand2", "tt", "Delay, A to Y, falling output")
    print(f"hand interpolation {expected_ps:.4f} ps, page shows {shown_ps} ps (falling {shown_fall_ps} ps)")
    assert abs(shown_ps - expected_ps) <= 0.0005 * expected_ps
    assert abs(shown_fall_ps - expected_ps) > 0.05 * expected_ps


def test_missing_liberty_file(tmp_path, capsys, monkeypatch):
    print(f"running with an empty Liberty folder {tmp_path}")
    monkeypatch.chdir(ROOT)
    assert datasheet.main(["kuio_pre_nand2", "--lib", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    print(error, end="")
    assert len(error.splitlines()) == 1
    assert error.startswith(f"error: {tmp_path / 'kuio_tt.lib'}") and "no such" in error
    assert not (tmp_path / "out").exists()


def test_garbled_liberty_file(tmp_path, capsys, monkeypatch):
    folder = CASES / "garbled"
    print(f"running with the garbled Liberty file in {folder}")
    monkeypatch.chdir(ROOT)
    assert datasheet.main(["kuio_pre_nand2", "--lib", str(folder), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error, end="")
    assert len(error.splitlines()) == 1
    assert error.startswith(f"error: {folder / 'kuio_tt.lib'}") and "Liberty" in error
    assert list(tmp_path.iterdir()) == []


def test_unknown_cell(tmp_path, capsys, monkeypatch):
    print("running for a cell that the table does not name")
    monkeypatch.chdir(ROOT)
    assert datasheet.main(["kuio_pre_nand2", "kuio_pre_xor9", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error, end="")
    assert error.splitlines() == ["error: cells/cells.toml: no cell [kuio_pre_xor9]"]
    assert list(tmp_path.iterdir()) == []


def test_library_of_other_conditions_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "kuio_ss.lib").write_text((ROOT / "lib" / "kuio_ss.lib").read_text())
    text = (ROOT / "lib" / "kuio_tt.lib").read_text()
    (folder / "kuio_tt.lib").write_text(text.replace("nom_voltage : 1.2;", "nom_voltage : 1.08;"))
    print("running on a tt library that states 1.08 V")
    assert datasheet.main(["kuio_pre_nand2", "--lib", str(folder), "--out", str(tmp_path / "out")]) == 1
    assert "is for 1.08 V and 25 C, but corner tt is 1.2 V and 25 C" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_kit_library_of_other_units_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    real = datasheet.kit.stdcell_liberty
    changed = tmp_path / "kit_tt.lib"
    changed.write_text(real("tt", 1.2, 25).read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";'))

    # hand the command a kit file whose time unit is 1 ps
    def liberty(process, vdd, temp, kit_name=datasheet.kit.DEFAULT_KIT):
        return changed if process == "tt" else real(process, vdd, temp)

    monkeypatch.setattr(datasheet.kit, "stdcell_liberty", liberty)
    print("running on a kit library in ps")
    assert datasheet.main(["kuio_pre_nand2", "--out", str(tmp_path / "out")]) == 1
    assert "time_unit is missing or differs from 1ns" in capsys.readouterr().err


# pad driver

DRIVER = "kuio_drv_npbal"
FIGURES = PAGES / f"{DRIVER}_figures.csv"
WAVE_CASES = CASES / "waves"
CASE_RATE_MHZ = 100


def figure_lines(changes=None, dropped=lambda line: False):
    # copy the committed figures, changing the named values and dropping some rows
    changes = changes or {}
    kept = []
    for line in FIGURES.read_text().splitlines():
        if dropped(line):
            continue
        if line.startswith("#"):
            kept.append(line)
            continue
        bench, corner, figure, value = line.split(",")
        kept.append(",".join((bench, corner, figure, changes.get((bench, corner, figure), value))))
    return "\n".join(kept) + "\n"


def run_driver(tmp_path, capsys, monkeypatch, *options):
    monkeypatch.chdir(ROOT)
    code = datasheet.main([DRIVER, "--out", str(tmp_path / "out"), *options])
    error = capsys.readouterr().err
    print(error, end="")
    return code, error


def case_figures(tmp_path):
    # give every corner the rate of the waveform case
    path = tmp_path / "case_figures.csv"
    changes = {("toggle_npbal", corner, "max_toggle_mhz"): str(CASE_RATE_MHZ) for corner in ("tt", "ss", "ff")}
    path.write_text(figure_lines(changes))
    return path


def test_driver_page_matches_the_committed_files(tmp_path):
    print(f"regenerating {DRIVER} into {tmp_path} from the committed files")
    result = run_command(DRIVER, "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    print(result.stdout, end="")

    # expect the page alone, because the plot needs the waveforms
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"{DRIVER}.rst"]
    assert (tmp_path / f"{DRIVER}.rst").read_bytes() == (PAGES / f"{DRIVER}.rst").read_bytes(), \
        f"doc/cells/{DRIVER}.rst differs from a fresh run; run the datasheet command and commit the result"

    # the committed plot that the page shows names the command that drew it
    plot = (PAGES / f"{DRIVER}_toggle.svg").read_text()
    print(f"checking doc/cells/{DRIVER}_toggle.svg")
    assert f"Generated by {datasheet.COMMAND} {DRIVER} --waves " in plot
    assert plot.count("<polyline") == 3


def test_driver_is_reached_with_the_row_cells(tmp_path):
    print("running the command with both row cells and the driver")
    result = run_command(*CELLS, DRIVER, "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    print(result.stdout, end="")
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted([f"{DRIVER}.rst"] + [f"{cell}{suffix}" for cell in CELLS
                                                  for suffix in (".rst", "_delay.svg")])


def test_figures_missing_one_figure_fails(tmp_path, capsys, monkeypatch):
    path = tmp_path / "figures.csv"
    path.write_text(figure_lines(dropped=lambda line: line == next(
        row for row in FIGURES.read_text().splitlines() if row.startswith("drive_npbal,ss,kit30_fall_ns,"))))
    print(f"running on {path}, without drive_npbal.kit30_fall_ns at ss")
    code, error = run_driver(tmp_path, capsys, monkeypatch, "--figures", str(path))
    assert code == 1
    assert error.splitlines() == [f"error: {path} lacks 1 figures: drive_npbal.kit30_fall_ns at ss"]
    assert not (tmp_path / "out").exists()


def test_garbled_figures_file_fails(tmp_path, capsys, monkeypatch):
    path = CASES / "figures_garbled.csv"
    print(f"running on {path}, whose third line has three fields")
    code, error = run_driver(tmp_path, capsys, monkeypatch, "--figures", str(path))
    assert code == 1
    assert error.splitlines() == [f"error: {path}:3: expected 4 fields, found 3"]
    assert not (tmp_path / "out").exists()


def test_figures_without_a_corner_fail(tmp_path, capsys, monkeypatch):
    path = tmp_path / "figures.csv"
    path.write_text(figure_lines(dropped=lambda line: ",ff," in line))
    print(f"running on {path}, without the rows at ff")
    code, error = run_driver(tmp_path, capsys, monkeypatch, "--figures", str(path))
    assert code == 1
    assert error.splitlines() == [f"error: {path} holds no figures at ff"]
    assert not (tmp_path / "out").exists()


def test_figure_that_misses_its_row_fails(tmp_path, capsys, monkeypatch):
    path = tmp_path / "figures.csv"
    path.write_text(figure_lines({("toggle_npbal", "ss", "max_toggle_mhz"): "40"}))
    print(f"running on {path}, with a highest toggle rate of 40 MHz at ss")
    code, error = run_driver(tmp_path, capsys, monkeypatch, "--figures", str(path))
    assert code == 1
    assert "toggle_npbal.max_toggle_mhz at ss misses row toggle_npbal" in error
    assert "below the row's min 50" in error
    assert not (tmp_path / "out").exists()


def test_figure_that_is_no_number_fails(tmp_path, capsys, monkeypatch):
    path = tmp_path / "figures.csv"
    path.write_text(figure_lines({("zstate_npbal", "tt", "pad_0v_ua"): "nan"}))
    print(f"running on {path}, with pad_0v_ua at tt given as nan")
    code, error = run_driver(tmp_path, capsys, monkeypatch, "--figures", str(path))
    assert code == 1
    assert error.splitlines() == [f"error: {path}: zstate_npbal.pad_0v_ua at tt is nan, not a finite number"]


def test_ratio_that_disagrees_with_its_currents_fails(tmp_path, capsys, monkeypatch):
    path = tmp_path / "figures.csv"
    path.write_text(figure_lines({("drive_npbal", "ff", "ratio_kit16_sink"): "2.5"}))
    print(f"running on {path}, with a ratio that is not the sink current over the kit's")
    code, error = run_driver(tmp_path, capsys, monkeypatch, "--figures", str(path))
    assert code == 1
    assert "drive_npbal.ratio_kit16_sink at ff is 2.5, not sink_ma over kit16_sink_ma" in error


def test_pending_list_without_an_open_item_fails(tmp_path, capsys, monkeypatch):
    path = tmp_path / "pending"
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("kuio:spec:zstate_npbal ")) + "\n")
    print(f"running on {path}, without kuio:spec:zstate_npbal")
    code, error = run_driver(tmp_path, capsys, monkeypatch, "--pending", str(path))
    assert code == 1
    assert error.splitlines() == [f"error: {path} does not list kuio:spec:zstate_npbal, which the page names "
                                  f"as open items"]


def test_toggle_plot_from_the_waveform_case(tmp_path, capsys, monkeypatch):
    figures = case_figures(tmp_path)
    pattern = f"{WAVE_CASES}/{{corner}}/toggle_best.txt"
    print(f"drawing the plot from the trapezoids at {CASE_RATE_MHZ} MHz in {WAVE_CASES}")
    code, _ = run_driver(tmp_path, capsys, monkeypatch, "--figures", str(figures), "--waves", pattern)
    assert code == 0
    plot = (tmp_path / "out" / f"{DRIVER}_toggle.svg").read_text()

    # the page must not change with the waveforms
    monkeypatch.chdir(ROOT)
    assert datasheet.main([DRIVER, "--out", str(tmp_path / "alone"), "--figures", str(figures)]) == 0
    assert (tmp_path / "alone" / f"{DRIVER}.rst").read_bytes() == (tmp_path / "out" / f"{DRIVER}.rst").read_bytes()

    # expect one trace for each corner inside the plot area, and both thresholds
    traces = re.findall(r'<polyline points="([^"]+)"', plot)
    print(f"found {len(traces)} traces")
    assert len(traces) == 3
    left, right = datasheet.TOGGLE_LEFT, datasheet.TOGGLE_WIDTH - datasheet.TOGGLE_RIGHT
    top, bottom = datasheet.TOGGLE_TOP, datasheet.TOGGLE_HEIGHT - datasheet.TOGGLE_BOTTOM
    for trace in traces:
        points = [tuple(map(float, point.split(","))) for point in trace.split()]
        assert points[0][0] == left and points[-1][0] == right
        assert all(top <= y <= bottom for _, y in points)
        assert min(y for _, y in points) == top and max(y for _, y in points) == bottom
    assert ">10 %</text>" in plot and ">90 %</text>" in plot
    for corner in ("tt", "ss", "ff"):
        assert f">{corner}, {CASE_RATE_MHZ}.0 MHz</text>" in plot
        assert f"{WAVE_CASES}/{corner}/toggle_best.txt" in plot


def test_garbled_waveform_fails(tmp_path, capsys, monkeypatch):
    figures = case_figures(tmp_path)
    for corner in ("tt", "ss", "ff"):
        (tmp_path / corner).mkdir()
        source = CASES / "toggle_garbled.txt" if corner == "ss" else WAVE_CASES / corner / "toggle_best.txt"
        (tmp_path / corner / "toggle_best.txt").write_text(source.read_text())
    print("drawing the plot with a waveform at ss that ends in a cut line")
    code, error = run_driver(tmp_path, capsys, monkeypatch, "--figures", str(figures),
                             "--waves", f"{tmp_path}/{{corner}}/toggle_best.txt")
    assert code == 1
    assert error.splitlines() == [f"error: {tmp_path / 'ss' / 'toggle_best.txt'}:11: expected 4 columns "
                                  f"(time, v(din), time, v(pad)), found 3"]
    assert not (tmp_path / "out").exists()


def test_waveform_of_another_run_fails(tmp_path, capsys, monkeypatch):
    print(f"drawing the plot from the {CASE_RATE_MHZ} MHz case with the committed figures")
    code, error = run_driver(tmp_path, capsys, monkeypatch, "--waves", f"{WAVE_CASES}/{{corner}}/toggle_best.txt")
    assert code == 1
    assert f"{WAVE_CASES / 'tt' / 'toggle_best.txt'} ends at 70 ns" in error
    assert "the waveforms and the figures come from different runs" in error
    assert not (tmp_path / "out").exists()


def test_waves_pattern_without_a_corner_fails(tmp_path, capsys, monkeypatch):
    print("drawing the plot from one file for every corner")
    code, error = run_driver(tmp_path, capsys, monkeypatch, "--waves", str(WAVE_CASES / "tt" / "toggle_best.txt"))
    assert code == 1
    assert "holds no {corner}, so every corner would read the same file" in error
