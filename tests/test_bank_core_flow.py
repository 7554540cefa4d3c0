# Bank core flow script tests

import os
import shutil
import subprocess
from pathlib import Path

import pytest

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


def project_copy(tmp_path):
    # copy the flow and the committed views, with empty stand-ins for the row-cell GDS
    project = tmp_path / "project"
    for folder in ("flow", "lef", "lib"):
        shutil.copytree(ROOT / folder, project / folder)
    (project / "build" / "gds").mkdir(parents=True)
    for cell in ("kuio_pre_nand2", "kuio_pre_nor2"):
        (project / "build" / "gds" / f"{cell}.gds").write_bytes(b"")
    return project


def test_missing_row_cell_gds_fails(tmp_path):
    project = project_copy(tmp_path)
    (project / "build" / "gds" / "kuio_pre_nor2.gds").unlink()
    result = run_flow(tmp_path / "work", script=project / "flow" / "bank_core" / "run.sh")
    assert result.returncode == 1
    assert "build/gds/kuio_pre_nor2.gds not found; run make cells first" in result.stderr
    assert not (tmp_path / "work" / "flow.log").exists()


@pytest.mark.parametrize("liberty, cell", [
    ("kuio_tt.lib", "kuio_pre_nand2"),
    ("kuio_ss.lib", "kuio_pre_nor2"),
])
def test_liberty_without_row_cell_fails(tmp_path, liberty, cell):
    project = project_copy(tmp_path)
    path = project / "lib" / liberty
    path.write_text(path.read_text().replace(f"cell ({cell})", "cell (other)"))
    result = run_flow(tmp_path / "work", script=project / "flow" / "bank_core" / "run.sh")
    assert result.returncode == 1
    assert f"{liberty} lacks {cell}" in result.stderr


@pytest.mark.parametrize("recipe, message", [
    ("\t@echo stage output; exit 3\n", "stage output"),
    ("\t@echo ran without results\n", "ran without results"),
])
def test_failed_flow_fails(tmp_path, recipe, message):
    # stand in for ORFS with a Makefile that fails, or that writes no final ODB and GDS
    project = project_copy(tmp_path)
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n" + recipe)
    result = run_flow(tmp_path / "work", script=project / "flow" / "bank_core" / "run.sh",
                      FLOW_HOME=str(flow_home))
    assert result.returncode == 1
    assert "flow: FAIL" in result.stderr
    assert message in result.stdout
