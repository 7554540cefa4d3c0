"""Own extraction tests"""

import re
import shutil
from pathlib import Path

import pytest

from kuballast import nwell_lvs, own_extract
from kuballast.blocks import driver

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "own_extract"
TWO_CDL = CASES / "kuio_drv_npbal_two.cdl"
SCRIPT = ROOT / own_extract.SCRIPT

# rate the two-finger drawing for 4 mA, which its tap contacts carry
TWO_FINGERS = driver.DriverParams(fingers=2, current=4.0)


def config(folder: Path) -> Path:
    """A configuration whose driver entry names an own netlist in folder."""
    path = folder / "kuio.toml"
    path.write_text(f'[[cell]]\nname = "{driver.CELL}"\nextracted = "{folder / "own" / "kuio_drv_npbal.spice"}"\n')
    return path


def arguments(case: dict, **changes) -> list[str]:
    values = dict(gds=case["gds"], schematic=TWO_CDL, lvs=case["lvs"], work=case["work"], config=case["config"],
                  script=SCRIPT)
    values.update(changes)
    return [driver.CELL] + [word for key, value in values.items() for word in (f"--{key}", str(value))]


def capacitors(path: Path) -> list[tuple[str, str, float]]:
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            found.append((words[1], words[2], own_extract.farads(words[3])))
    return found


@pytest.fixture(scope="module")
def two(tmp_path_factory) -> dict:
    """The two-finger driver, its NWell LVS and its own extraction."""
    folder = tmp_path_factory.mktemp("two_fingers")
    gds = folder / "kuio_drv_npbal.gds"
    print("drawing the driver with two fingers")
    driver.generate(gds, TWO_FINGERS)
    result = nwell_lvs.run(gds, TWO_CDL, driver.CELL, folder / "lvs")
    print("\n".join(nwell_lvs.describe(result)))
    assert result.matched
    case = {"gds": gds, "lvs": folder / "lvs", "work": folder / "work", "config": config(folder),
            "target": folder / "own" / "kuio_drv_npbal.spice"}
    print("extracting its wiring capacitance")
    case["figures"] = own_extract.extract(driver.CELL, gds, TWO_CDL, folder / "lvs" / f"{driver.CELL}.lvsdb",
                                          case["work"], case["target"], SCRIPT)
    return case


# the two-finger driver

def test_two_fingers_give_one_bridge_per_drain_and_no_joined_drains(two):
    text = two["target"].read_text()
    print(text)
    assert text.startswith(f"* {driver.CELL}: own extraction with wiring capacitance\n")
    assert "python -m kuballast.own_extract" in text

    # one bridge for each finger between its drain and PAD
    bridges = [line.split() for line in text.splitlines() if line.startswith("X") and " kuio_nwbal " in line]
    assert sorted(sorted(words[1:3]) for words in bridges) == [["DRN0", "PAD"], ["DRN1", "PAD"]]
    assert all(words[3] == "IOVSS" and words[5:] == ["w=6u", "l=1u"] for words in bridges)

    # keep both drains and PAD apart, each a node of its own
    found = capacitors(two["target"])
    nodes = {node for a, b, _ in found for node in (a, b)}
    assert {"DRN0", "DRN1", "PAD", "IOVDD", "IOVSS", "PG", "NG"} <= nodes
    assert all(a != b and value > 0 for a, b, value in found)
    assert any({a, b} == {"DRN0", "PAD"} for a, b, _ in found)

    # one island diode from PAD to IOVDD, as the generator draws one island per pair
    islands = [line.split() for line in text.splitlines() if line.startswith("XDISLAND")]
    assert [words[1:4] for words in islands] == [["PAD", "IOVDD", "dpantenna"]]


def test_merged_capacitance_stays_within_the_ratio_of_the_uncut_layout(two):
    merged = own_extract.total(capacitors(two["target"]))
    uncut = own_extract.total(capacitors(two["work"] / "uncut" / f"{driver.CELL}.spice"))
    ratio = merged / uncut
    figures = two["figures"]
    print(f"merged {merged * 1e15:.2f} fF, uncut {uncut * 1e15:.2f} fF, ratio {ratio:.4f}; "
          f"PAD {figures.pad * 1e15:.2f} fF, drains {figures.drains}; Magic {figures.seconds}")
    assert own_extract.RATIO[0] <= ratio <= own_extract.RATIO[1]
    assert merged > uncut
    assert (figures.cut, figures.uncut, figures.ratio) == pytest.approx((merged, uncut, ratio), rel=1e-5)

    # hold each drain to its own few femtofarads, well short of PAD's
    assert sorted(figures.drains) == ["DRN0", "DRN1"]
    assert all(0 < value < figures.pad for value in figures.drains.values())


def test_cut_copy_keeps_no_bridge_well(two):
    layout = own_extract.kit.read_gds(two["work"] / "cut.gds")
    wells, _ = own_extract.bridge_wells(layout, layout.top_cell())
    print(f"{wells.count()} bridge wells left in the cut copy")
    assert wells.is_empty()
    layout = own_extract.kit.read_gds(two["work"] / "uncut.gds")
    wells, diffusions = own_extract.bridge_wells(layout, layout.top_cell())
    assert (wells.count(), diffusions.count()) == (1, 3)


# failures

def test_copy_that_still_joins_the_drains_to_pad_fails(two, tmp_path, monkeypatch, capsys):
    keep = own_extract.write_copy

    def uncut(gds, cell, labels, target, cut, kit_name=own_extract.kit.DEFAULT_KIT):
        copy = keep(gds, cell, labels, target, False, kit_name)
        return own_extract.Copy(copy.path, 1, 3)

    monkeypatch.setattr(own_extract, "write_copy", uncut)
    print("extracting a copy with its bridge well left in")
    assert own_extract.main(arguments(two, work=tmp_path / "work", config=config(tmp_path))) == 1
    error = capsys.readouterr().err
    print(error)
    assert "DRN0 (on one node with PAD)" in error and "DRN1 (on one node with PAD)" in error
    assert "Traceback" not in error
    assert not (tmp_path / "own" / "kuio_drv_npbal.spice").exists()


def test_missing_lvs_netlist_fails(two, tmp_path, capsys):
    # leave a netlist without capacitance at the target, as the NWell LVS writes it
    stale = tmp_path / "own" / "kuio_drv_npbal.spice"
    stale.parent.mkdir(parents=True, exist_ok=True)
    stale.write_text("* devices only\n")
    assert own_extract.main(arguments(two, lvs=tmp_path / "nolvs", work=tmp_path / "work",
                                      config=config(tmp_path))) == 1
    error = capsys.readouterr().err
    print(error)
    assert re.search(r"NWell LVS netlist .*kuio_drv_npbal.lvsdb does not exist", error)
    assert "Traceback" not in error
    assert not stale.exists() and "lacks the wiring capacitance" in error


def test_missing_magic_output_fails(two, tmp_path, monkeypatch, capsys):
    def silent(gds, cell, folder, script=SCRIPT, kit_name=None):
        folder = Path(folder)
        return own_extract.MagicRun(folder / f"{cell}.spice", folder / f"{cell}.ext", folder / "magic.log", 0.0, [])

    monkeypatch.setattr(own_extract, "run_magic", silent)
    assert own_extract.main(arguments(two, work=tmp_path / "work", config=config(tmp_path))) == 1
    error = capsys.readouterr().err
    print(error)
    assert "Magic wrote no" in error and "Traceback" not in error


def garble(text: str, how: str) -> str:
    if how == "value":
        return re.sub(r"^(C\S* \S+ \S+) \S+", r"\1 lots", text, count=1, flags=re.M)
    if how == "truncated":
        lines = text.splitlines()
        return "\n".join(lines[:len(lines) // 2]) + "\n"
    if how == "unnamed net":
        return re.sub(r"^(C\S*) \S+ ", r"\1 a_1000_2000# ", text, count=1, flags=re.M)
    return text.replace(".ends", "XD1 PAD IOVDD dpantenna w=1u l=1u\n.ends")


@pytest.mark.parametrize("how, says", [
    ("value", "cannot read the capacitor line"),
    ("truncated", "holds no whole .subckt"),
    ("unnamed net", "map to no schematic net: a_1000_2000#"),
    ("junction", "junction diode"),
])
def test_garbled_magic_output_fails(two, tmp_path, how, says):
    for suffix in (".spice", ".ext"):
        shutil.copy(two["work"] / "cut" / f"{driver.CELL}{suffix}", tmp_path)
    spice = tmp_path / f"{driver.CELL}.spice"
    spice.write_text(garble(spice.read_text(), how))
    run = own_extract.MagicRun(spice, tmp_path / f"{driver.CELL}.ext", tmp_path / "magic.log", 0.0, [])
    labels = {name: None for name in ("PAD", "PGATE", "NGATE", "IOVDD", "IOVSS", "PG", "NG", "DRN0", "DRN1",
                                      "NET1", "NET2", "NET3", "NET4")}
    with pytest.raises(own_extract.ExtractError, match=re.escape(says)):
        own_extract.schematic_capacitors(own_extract.read_magic(run, driver.CELL), labels)


def test_ext_without_substrate_fails(two, tmp_path):
    for suffix in (".spice", ".ext"):
        shutil.copy(two["work"] / "cut" / f"{driver.CELL}{suffix}", tmp_path)
    ext = tmp_path / f"{driver.CELL}.ext"
    ext.write_text("\n".join(line for line in ext.read_text().splitlines() if not line.startswith("substrate")))
    run = own_extract.MagicRun(tmp_path / f"{driver.CELL}.spice", ext, tmp_path / "magic.log", 0.0, [])
    with pytest.raises(own_extract.ExtractError, match="names no substrate node"):
        own_extract.read_magic(run, driver.CELL)


# the ratio bound

def test_ratio_just_past_its_bound_fails_both_ways():
    low, high = own_extract.RATIO
    uncut = 400e-15
    for ratio in (low, high, (low + high) / 2):
        assert own_extract.check_ratio(ratio * uncut, uncut) == pytest.approx(ratio)
    for ratio in (low * (1 - 1e-4), high * (1 + 1e-4)):
        print(f"ratio {ratio:.5f} against {low} to {high}")
        with pytest.raises(own_extract.ExtractError, match="outside"):
            own_extract.check_ratio(ratio * uncut, uncut)
    with pytest.raises(own_extract.ExtractError, match="no wiring capacitance"):
        own_extract.check_ratio(1e-15, 0.0)
