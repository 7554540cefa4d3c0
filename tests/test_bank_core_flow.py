# Bank core flow script tests

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "bank_core" / "run.sh"


def run_flow(work, script=SCRIPT, **environment):
    return subprocess.run([str(script), str(work)], cwd=ROOT, env={**os.environ, **environment},
                          capture_output=True, text=True)


def test_no_arguments_fails():
    result = subprocess.run([str(SCRIPT)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage:" in result.stderr


def test_missing_flow_fails(tmp_path):
    result = run_flow(tmp_path / "work", FLOW_HOME=str(tmp_path / "noflow"))
    assert result.returncode == 1
    assert "no ORFS Makefile" in result.stderr


def test_missing_row_cell_gds_fails(tmp_path):
    # copy the flow and the committed views into a project with no build folder
    project = tmp_path / "project"
    shutil.copytree(ROOT / "flow", project / "flow")
    shutil.copytree(ROOT / "lef", project / "lef")
    shutil.copytree(ROOT / "lib", project / "lib")
    result = run_flow(tmp_path / "work", script=project / "flow" / "bank_core" / "run.sh")
    assert result.returncode == 1
    assert "build/gds/kuio_pre_nand2.gds not found; run make cells first" in result.stderr
    assert not (tmp_path / "work" / "flow.log").exists()


def test_liberty_without_row_cell_fails(tmp_path):
    # give the copy its GDS but a typical Liberty file without the NAND2
    project = tmp_path / "project"
    for folder in ("flow", "lef", "lib"):
        shutil.copytree(ROOT / folder, project / folder)
    (project / "build" / "gds").mkdir(parents=True)
    for cell in ("kuio_pre_nand2", "kuio_pre_nor2"):
        (project / "build" / "gds" / f"{cell}.gds").write_bytes(b"")
    liberty = project / "lib" / "kuio_tt.lib"
    liberty.write_text(liberty.read_text().replace("cell (kuio_pre_nand2)", "cell (other)"))
    result = run_flow(tmp_path / "work", script=project / "flow" / "bank_core" / "run.sh")
    assert result.returncode == 1
    assert "lacks kuio_pre_nand2" in result.stderr
