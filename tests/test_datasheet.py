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
