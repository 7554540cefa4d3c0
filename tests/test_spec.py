# Limits reader tests

import tomllib
from pathlib import Path

import pytest

from kuballast import spec

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kuio.limits.toml"
CASES = ROOT / "tests" / "cases" / "spec"


def test_real_file_loads():
    # read the file independently for comparison
    with LIMITS.open("rb") as handle:
        raw = tomllib.load(handle)
    loaded = spec.load(LIMITS)
    print(f"loaded {len(loaded.corners)} corners and {len(loaded.limits)} limits")

    # compare every corner field
    assert [c.name for c in loaded.corners] == [row["name"] for row in raw["corner"]]
    for name in ("tt", "ss"):
        row = next(row for row in raw["corner"] if row["name"] == name)
        corner = loaded.corner(name)
        print(f"checking corner {name}")
        assert corner.process == row["process"]
        assert corner.vdd == row["vdd"]
        assert corner.temp == row["temp"]
        assert corner.vddio == row["params"]["vddio"]
        assert corner.cpad == row["params"]["cpad"]
        assert corner.rsh_nwell == row["params"]["rsh_nwell"]
        assert corner.res == row.get("res")
        assert corner.cap == row.get("cap")

    # compare every limit row
    assert [limit.name for limit in loaded.limits] == [row["name"] for row in raw["spec"]]
    for row in raw["spec"]:
        limit = loaded.limit(row["name"])
        assert limit.figure == row["figure"]
        assert limit.min == row.get("min")
        assert limit.max == row.get("max")
        assert limit.unit == row["unit"]


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.limits.toml"
    with pytest.raises(spec.SpecError, match="absent.limits.toml"):
        spec.load(path)


def test_garbled_file_fails():
    with pytest.raises(spec.SpecError, match="garbled.limits.toml"):
        spec.load(CASES / "garbled.limits.toml")


def test_corner_without_rsh_nwell_fails():
    with pytest.raises(spec.SpecError, match="no_rsh_nwell.limits.toml.*rsh_nwell"):
        spec.load(CASES / "no_rsh_nwell.limits.toml")


def test_unknown_corner_fails():
    loaded = spec.load(LIMITS)
    with pytest.raises(spec.SpecError, match="kuio.limits.toml.*'nocorner'"):
        loaded.corner("nocorner")


def test_fast_corner_is_read():
    fast = spec.load(LIMITS).corner("ff")
    assert (fast.process, fast.vdd, fast.temp) == ("ff", 1.32, -40)
