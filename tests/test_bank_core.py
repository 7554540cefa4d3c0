# Bank core testbench tests

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "run_bank_core.sh"
RTL = ROOT / "rtl" / "kuio_bank_core.v"
CASES = ROOT / "tests" / "cases" / "bank_core"
PATCHES = sorted(CASES.glob("*.patch"))

# clocks that the bench needs from its first edge to its pass line
CLOCKS_NEEDED = 580


def run_bench(run_dir, *sources, clock_limit=None):
    environment = dict(os.environ)
    if clock_limit is not None:
        environment["KUIO_TB_CLOCK_LIMIT"] = str(clock_limit)
    return subprocess.run([str(BENCH), str(run_dir), *map(str, sources)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def patched_rtl(tmp_path, patch):
    # apply the deliberate bug to a copy of the RTL
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
    return copy / "rtl" / RTL.name


def test_rtl_passes(tmp_path):
    result = run_bench(tmp_path / "run", RTL)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "tb: PASS 542 checks" in result.stdout
    for phase in ("reset state", "decode of all OE and A combinations", "register hold",
                  "synchroniser latency of two cycles", "asynchronous reset", "din after reset with rx low",
                  "enable after reset without a data write", "register loads at the rising edge",
                  "synchroniser loads at the rising edge"):
        assert f"tb: {phase} checked" in result.stdout


def test_patches_are_listed():
    assert [patch.stem for patch in PATCHES] == [
        "enable_on_out_strobe", "enable_reset_high", "ngate_from_enable", "one_flop_sync", "out_reset_high",
        "registers_on_falling_edge", "sync_on_falling_edge", "sync_reset_01", "three_flop_sync"]
    for patch in PATCHES:
        assert patch.read_text().startswith("Deliberate test bug: ")


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_planted_bug_fails(tmp_path, patch):
    result = run_bench(tmp_path / "run", patched_rtl(tmp_path, patch))
    assert result.returncode != 0
    assert "tb: FAIL" in result.stdout + result.stderr
    assert "tb: PASS" not in result.stdout


def test_clock_limit_just_met(tmp_path):
    result = run_bench(tmp_path / "run", RTL, clock_limit=CLOCKS_NEEDED)
    assert result.returncode == 0, result.stdout + result.stderr


def test_clock_limit_just_past(tmp_path):
    result = run_bench(tmp_path / "run", RTL, clock_limit=CLOCKS_NEEDED - 1)
    assert result.returncode != 0
    assert f"tb: FAIL stopped after {CLOCKS_NEEDED - 1} clocks" in result.stdout + result.stderr


def test_missing_source_fails(tmp_path):
    result = run_bench(tmp_path / "run", tmp_path / "absent.v")
    assert result.returncode != 0
    assert "absent.v not found" in result.stderr


def test_garbled_source_fails(tmp_path):
    garbled = tmp_path / "kuio_bank_core.v"
    garbled.write_text(RTL.read_text()[:400])
    result = run_bench(tmp_path / "run", garbled)
    assert result.returncode != 0
    assert "tb: FAIL" in result.stderr


def test_compiler_warning_fails(tmp_path):
    # an implicit net is a warning in Icarus, and the bench refuses any warning of its own sources
    warned = tmp_path / "kuio_bank_core.v"
    warned.write_text(RTL.read_text().replace(".Y(enable_n)", ".Y(enable_nn)"))
    result = run_bench(tmp_path / "run", warned)
    assert result.returncode != 0
    assert "on files other than the kit's" in result.stderr


def test_no_arguments_fails():
    result = subprocess.run([str(BENCH)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage:" in result.stderr
