# One own-netlist path for every tool

import tomllib
from pathlib import Path

from kuballast import nwell_lvs, own_extract, padcap, specrun, standins
from kuballast.characterize import __main__ as characterize

ROOT = Path(__file__).resolve().parent.parent
CELL = "kuio_drv_npbal"


def config(folder: Path) -> tuple[Path, Path]:
    """A configuration whose driver entry names an own netlist in folder, and that path."""
    target = folder / "elsewhere" / f"{CELL}.spice"
    path = folder / "kuio.toml"
    path.write_text(f'[[cell]]\nname = "{CELL}"\nextracted = "{target}"\n')
    return path, target


def test_characteriser_reads_the_extracted_entry(tmp_path, capsys):
    path, target = config(tmp_path)
    rows = tmp_path / "rows"
    rows.mkdir()
    (rows / "kuio_pre_nand2.spice").write_text("* stands for signoff's extraction\n")
    code = characterize.main(["kuio_pre_nand2", CELL, "--netlists", str(rows), "--config", str(path),
                              "--table", str(ROOT / "cells" / "cells.toml"), "--cdl", str(ROOT / "cells"),
                              "--lef", str(ROOT / "lef"), "--work", str(tmp_path / "work"),
                              "--out", str(tmp_path / "lib")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and f"{target}: no such netlist" in error


def test_own_extraction_writes_and_clears_the_extracted_entry(tmp_path, capsys):
    path, target = config(tmp_path)
    target.parent.mkdir(parents=True)
    target.write_text("* devices only\n")
    code = own_extract.main([CELL, "--lvs", str(tmp_path / "nolvs"), "--work", str(tmp_path / "work"),
                             "--config", str(path)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and not target.exists() and str(target) in error


def test_stand_ins_and_hand_sum_read_the_extracted_entry(tmp_path, capsys):
    path, target = config(tmp_path)
    liberty = str(ROOT / "lib" / "kuio_{corner}.lib")
    for main, arguments in ((standins.main, ["logic", CELL, "--liberty", liberty, "--corner", "tt"]),
                            (standins.main, ["arcs", CELL, "--liberty", liberty, "--corner", "tt"]),
                            (padcap.main, ["--liberty", liberty, "--corner", "tt"])):
        code = main(arguments + ["--config", str(path), *(["--work", str(tmp_path / "work")]
                                                           if main is standins.main else [])])
        error = capsys.readouterr().err
        print(error)
        assert code == 1 and str(target) in error


def test_spec_runner_reads_the_extracted_entry(tmp_path, capsys):
    path, target = config(tmp_path)
    with path.open("a") as handle:
        handle.write(f'\n[[bench]]\nname = "ballast"\ncell = "{CELL}"\ncommand = "true"\n')
    code = specrun.main([CELL, "--config", str(path), "--corner", "tt", "--work", str(tmp_path / "work")])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert code == 1 and f"{target}: no such netlist" in output.out + output.err


def test_nwell_lvs_and_every_tool_share_the_one_path(tmp_path):
    path, target = config(tmp_path)
    assert nwell_lvs.own_netlist_path(CELL, path) == target
    committed = nwell_lvs.own_netlist_path(CELL)
    entries = [entry for entry in tomllib.loads((ROOT / "signoff" / "kuio.toml").read_text())["cell"]
               if entry["name"] == CELL]
    assert committed == Path(entries[0]["extracted"])


def test_fault_builds_remake_the_own_netlist_through_its_entry():
    # a build that named the file itself could remake one copy while the command reads another
    document = tomllib.loads((ROOT / "signoff" / "kuio.toml").read_text())
    committed = nwell_lvs.own_netlist_path(CELL)
    builds = [fault["build"] for fault in document["fault"]]
    assert builds
    for build in builds:
        print(build)
        assert str(committed) not in build and str(committed.parent) not in build
        assert f"kuballast.nwell_lvs run {CELL} --own" in build and f"kuballast.own_extract {CELL}" in build
