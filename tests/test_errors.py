# Command-line errors without a usable kit

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

COMMANDS = {
    "generate": ["-m", "kuballast.rowcells.generate", "kuio_pre_nor2"],
    "characterize": ["-m", "kuballast.characterize", "kuio_pre_nor2"],
    "datasheet": ["-m", "kuballast.datasheet", "kuio_pre_nor2"],
}


@pytest.mark.parametrize("root", [None, "/nonexistent/nokit-root"], ids=["unset", "wrong"])
@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_kit_error_is_one_line(tmp_path, command, root):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if root:
        env["PDK_ROOT"] = root

    # run in a folder with copies of the sources, so that nothing of the project's build is touched
    for folder in ("cells", "signoff", "lib"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    shutil.copytree(ROOT / "lef", tmp_path / "build" / "lef")

    # stand the hand netlist in for the extracted one, which only the kit's models would follow
    (tmp_path / "build" / "extracted").mkdir()
    shutil.copy(ROOT / "cells" / "kuio_pre_nor2.cdl", tmp_path / "build" / "extracted" / "kuio_pre_nor2.spice")
    env["PYTHONPATH"] = str(ROOT)
    run = subprocess.run([sys.executable, *COMMANDS[command]], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=300)
    lines = run.stderr.strip().splitlines()
    print(f"{command}, PDK_ROOT {root or 'unset'}: exit {run.returncode}, {lines}")
    assert run.returncode == 1
    assert len(lines) == 1 and lines[0].startswith("error: ")
    assert ("PDK_ROOT is not set" if root is None else root) in lines[0]
