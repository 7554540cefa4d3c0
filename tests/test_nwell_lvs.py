"""NWell bridge LVS tests"""

import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from kuballast import kit, nwell_lvs
from kuballast.blocks import driver

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "nwell_lvs"
IO_GDS = Path("libs.ref/sg13g2_io/gds/sg13g2_io.gds")
DRIVER_CDL = ROOT / "cells" / "kuio_drv_npbal.cdl"

# the kit's I/O cells that draw two N+ strips in a guard well
GUARD_WELL_CELLS = ("sg13g2_Filler200", "sg13g2_Filler400", "sg13g2_Filler1000", "sg13g2_Filler2000",
                    "sg13g2_Filler4000", "sg13g2_Filler10000", "sg13g2_Corner")


def kit_file(relative: Path) -> Path:
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / relative


def draw_one_bridge(path: Path, marker: bool = True, width: float = 7.5, gap: float = 1.2) -> Path:
    """An N+ tap on DRN0 and an N+ island on PAD facing each other in one NWell, and a substrate tie."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("one_bridge")

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*kit.layer(f"{layer}.drawing"))).insert(db.DBox(x0, y0, x1, y1))

    def contacts(x0, x1, y0, y1):
        y = y0 + 0.1
        while y + 0.16 <= y1 - 0.1:
            box("Cont", (x0 + x1) / 2 - 0.08, y, (x0 + x1) / 2 + 0.08, y + 0.16)
            y += 0.36

    def label(layer, name, x, y):
        purpose = "drawing" if layer == "TEXT" else "text"
        top.shapes(layout.layer(*kit.layer(f"{layer}.{purpose}"))).insert(db.DText(name, x, y))

    # tap, island and their well
    y0, y1 = 1.0, 1.0 + width
    tap = (1.0, 1.5)
    island = (tap[1] + gap, tap[1] + gap + 1.26)
    box("NWell", tap[0] - 0.62, y0 - 0.62, island[1] + 0.62, y1 + 0.62)
    for (x0, x1), net in ((tap, "DRN0"), (island, "PAD")):
        box("Activ", x0, y0, x1, y1)
        contacts(x0, x1, y0, y1)
        box("Metal1", x0, y0, x1, y1)
        label("Metal1", net, (x0 + x1) / 2, (y0 + y1) / 2)
    if marker:
        label("TEXT", "kuio_nwbal", (tap[0] + island[1]) / 2, (y0 + y1) / 2)

    # substrate tie
    tie = (island[1] + 2.0, island[1] + 2.5)
    box("Activ", tie[0], y0, tie[1], y1)
    box("pSD", tie[0] - 0.1, y0 - 0.1, tie[1] + 0.1, y1 + 0.1)
    contacts(tie[0], tie[1], y0, y1)
    box("Metal1", tie[0], y0, tie[1], y1)
    label("Metal1", "IOVSS", (tie[0] + tie[1]) / 2, (y0 + y1) / 2)
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def drawn_driver(tmp_path_factory) -> Path:
    path = tmp_path_factory.mktemp("driver") / "kuio_drv_npbal.gds"
    driver.generate(path)
    return path


@pytest.fixture(scope="module")
def driver_result(drawn_driver, tmp_path_factory) -> nwell_lvs.Result:
    return nwell_lvs.run(drawn_driver, DRIVER_CDL, driver.CELL, tmp_path_factory.mktemp("driver_lvs"))


# the deck

def test_committed_deck_is_generated_from_the_kits():
    print("regenerating the deck from the kit's LVS top deck")
    assert (ROOT / nwell_lvs.DECK).read_text() == nwell_lvs.generate(nwell_lvs.read_kit_deck()), \
        "lvs/kuio_ballast.lvs is stale: run python -m kuballast.nwell_lvs generate"


def test_deck_reads_every_rule_deck_from_the_kit_and_inserts_the_step_once():
    text = nwell_lvs.generate(nwell_lvs.read_kit_deck())
    includes = [line.split("# %include ")[1] for line in text.splitlines() if "# %include " in line]
    assert not any(name.startswith("rule_decks/") for name in includes)
    assert includes.count(nwell_lvs.STEP) == 1
    place = includes.index(nwell_lvs.STEP)
    assert includes[place - 1].endswith("/" + nwell_lvs.BEFORE_STEP)
    assert includes[place + 1].endswith("/" + nwell_lvs.AFTER_STEP)


@pytest.mark.parametrize("change", ["drop", "twice", "reorder"])
def test_generate_refuses_a_kit_deck_without_a_place_for_the_step(change):
    text = nwell_lvs.read_kit_deck()
    before = f"# %include rule_decks/{nwell_lvs.BEFORE_STEP}"
    after = f"# %include rule_decks/{nwell_lvs.AFTER_STEP}"
    if change == "drop":
        text = text.replace(before, "")
    elif change == "twice":
        text = text.replace(before, before + "\n  " + before)
    else:
        text = text.replace(after, "# %include rule_decks/placeholder_swap.lvs").replace(before, after) \
            .replace("# %include rule_decks/placeholder_swap.lvs", before)
    print(f"generating from a kit deck with the step's neighbour changed: {change}")
    with pytest.raises(nwell_lvs.LvsError, match="kit's LVS deck"):
        nwell_lvs.generate(text)


# one bridge

def test_one_bridge_gives_one_kuio_nwbal_of_its_drawn_size(tmp_path):
    gds = draw_one_bridge(tmp_path / "one_bridge.gds")
    result = nwell_lvs.run(gds, CASES / "one_bridge.cdl", "one_bridge", tmp_path / "lvs")
    print("\n".join(nwell_lvs.describe(result)))
    assert result.matched
    assert result.devices == {"kuio_nwbal": 1}
    (bridge,) = result.bridges
    assert {bridge.a, bridge.b} == {"DRN0", "PAD"}
    assert bridge.bulk == "IOVSS"
    assert bridge.w == pytest.approx(7.5, abs=1e-6)
    assert bridge.l == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("schematic", ["one_bridge_longer.cdl", "one_bridge_swapped.cdl"])
def test_one_bridge_of_another_size_does_not_match(tmp_path, schematic):
    gds = draw_one_bridge(tmp_path / "one_bridge.gds")
    result = nwell_lvs.run(gds, CASES / schematic, "one_bridge", tmp_path / "lvs")
    print("\n".join(nwell_lvs.describe(result)))
    assert not result.matched
    assert any("kuio_nwbal" in problem for problem in result.problems)


def test_one_bridge_without_its_marker_joins_drain_and_pad(tmp_path):
    gds = draw_one_bridge(tmp_path / "unmarked.gds", marker=False)
    result = nwell_lvs.run(gds, CASES / "one_bridge.cdl", "one_bridge", tmp_path / "lvs")
    print("\n".join(nwell_lvs.describe(result)))
    assert not result.matched
    assert result.devices == {}


# the driver

def test_driver_gives_one_bridge_per_finger(driver_result):
    result = driver_result
    print("\n".join(nwell_lvs.describe(result)))
    assert result.matched
    fingers = driver.DriverParams().fingers
    assert result.devices[nwell_lvs.BRIDGE] == fingers
    drains = sorted({bridge.a, bridge.b} - {"PAD"} for bridge in result.bridges)
    assert drains == sorted({f"DRN{k}"} for k in range(fingers))
    for bridge in result.bridges:
        assert "PAD" in (bridge.a, bridge.b) and bridge.bulk == "IOVSS"
        assert (bridge.w, bridge.l) == pytest.approx((driver.DriverParams().nmos_width, driver.DriverParams().bridge))


def test_kits_deck_joins_each_drain_to_pad(drawn_driver, tmp_path):
    """Without the step every bridge well joins its tap, and so DRN<i>, to the PAD island."""
    result = nwell_lvs.run(drawn_driver, DRIVER_CDL, driver.CELL, tmp_path / "kit",
                           deck=nwell_lvs.kit_deck_path())
    print("\n".join(nwell_lvs.describe(result)[:1]))
    assert not result.matched
    assert nwell_lvs.BRIDGE not in result.devices

    # every output NMOS of the layout has a drain on PAD
    lvs = db.LayoutVsSchematic()
    lvs.read(str(result.report))
    circuit = lvs.netlist().circuit_by_name(driver.CELL)
    on_pad = 0
    for device in circuit.each_device():
        if device.device_class().name == "sg13_hv_nmos" and device.parameter("W") >= 6.0 * 8 - 1e-6:
            nets = [device.net_for_terminal(t).expanded_name() for t in (0, 2)]
            on_pad += "PAD" in nets
    assert on_pad >= 1, "the kit's deck no longer joins the output NMOS drains to PAD"


def test_island_wired_to_its_drain_does_not_match(drawn_driver, tmp_path):
    layout = db.Layout()
    layout.read(str(drawn_driver))
    top = layout.top_cell()
    metal2 = layout.layer(*kit.layer("Metal2.drawing"))
    drawn = driver.Driver(driver.DriverParams())
    columns = drawn.array_columns(driver.nm(driver.DriverParams().nmos_width))
    line = driver.ARRAY_LEFT + drawn.drain_line(columns, 0)
    drawn.build()
    pad = drawn.pad_lines[0]
    y = drawn.y_p + 1000
    top.shapes(metal2).insert(db.Box(min(line, pad), y, max(line, pad), y + 600))
    shorted = tmp_path / "shorted.gds"
    layout.write(str(shorted))
    result = nwell_lvs.run(shorted, DRIVER_CDL, driver.CELL, tmp_path / "lvs")
    print("\n".join(nwell_lvs.describe(result)))
    assert not result.matched


@pytest.fixture(scope="module")
def unmarked_deck(tmp_path_factory) -> Path:
    """A copy of the deck whose step ignores the marker."""
    folder = tmp_path_factory.mktemp("unmarked")
    shutil.copy(ROOT / nwell_lvs.DECK, folder / nwell_lvs.DECK.name)
    step = (ROOT / "lvs" / nwell_lvs.STEP).read_text()
    assert ".interacting(kuio_nwbal_marker)" in step
    (folder / nwell_lvs.STEP).write_text(step.replace(".interacting(kuio_nwbal_marker)", ""))
    return folder / nwell_lvs.DECK.name


@pytest.mark.parametrize("cell", GUARD_WELL_CELLS)
def test_kit_guard_wells_gain_no_bridge(cell, tmp_path, unmarked_deck):
    counts = nwell_lvs.extract(kit_file(IO_GDS), cell, tmp_path / "lvs")
    print(f"{cell}: {counts}")
    assert nwell_lvs.BRIDGE not in counts

    # show on the smallest cell that a step without the marker finds a bridge there
    if cell == GUARD_WELL_CELLS[0]:
        unmarked = nwell_lvs.extract(kit_file(IO_GDS), cell, tmp_path / "unmarked", deck=unmarked_deck)
        print(f"{cell} without the marker: {unmarked}")
        assert unmarked.get(nwell_lvs.BRIDGE, 0) == 1


# own netlist

def test_own_netlist_has_the_schematics_ports_and_one_bridge_per_drain(driver_result, tmp_path):
    result = driver_result
    target = tmp_path / "own" / "kuio_drv_npbal.spice"
    count = nwell_lvs.write_own_netlist(result, target, DRIVER_CDL)
    text = target.read_text()
    print(text)
    subckt = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert subckt == [".subckt kuio_drv_npbal PAD PGATE NGATE IOVDD IOVSS"]
    bridges = [line.split() for line in text.splitlines() if line.startswith("X") and " kuio_nwbal " in line]
    assert len(bridges) == 8 and count == 8 + 28
    assert sorted(set(words[1:3]) - {"PAD"} for words in bridges) == sorted({f"DRN{k}"} for k in range(8))
    assert all(words[3] == "IOVSS" and words[5:] == ["w=6u", "l=1u"] for words in bridges)
    assert re.search(r"^XMPD2 PG NET1 IOVDD IOVDD sg13_hv_pmos w=16u l=0.45u .* ng=2$", text, re.M)


def test_own_netlist_needs_the_cells_cdl(driver_result, tmp_path):
    other = tmp_path / "other.cdl"
    other.write_text(DRIVER_CDL.read_text().replace(".SUBCKT kuio_drv_npbal", ".SUBCKT nocell"))
    with pytest.raises(nwell_lvs.LvsError, match="holds no .SUBCKT kuio_drv_npbal"):
        nwell_lvs.write_own_netlist(driver_result, tmp_path / "own.spice", other)
    missing_line = tmp_path / "missing_line.cdl"
    missing_line.write_text("\n".join(line for line in DRIVER_CDL.read_text().splitlines()
                                       if not line.startswith("MPD2 ")) + "\n")
    with pytest.raises(nwell_lvs.LvsError, match="transistor PD2 .* has no line"):
        nwell_lvs.write_own_netlist(driver_result, tmp_path / "own.spice", missing_line)
    assert not (tmp_path / "own.spice").exists()


def test_no_own_netlist_from_a_mismatch(tmp_path):
    gds = draw_one_bridge(tmp_path / "one_bridge.gds")
    result = nwell_lvs.run(gds, CASES / "one_bridge_longer.cdl", "one_bridge", tmp_path / "lvs")
    with pytest.raises(nwell_lvs.LvsError, match="does not match"):
        nwell_lvs.write_own_netlist(result, tmp_path / "own.spice", CASES / "one_bridge_longer.cdl")
    assert not (tmp_path / "own.spice").exists()


def test_mismatch_removes_the_own_netlist_of_an_earlier_layout(tmp_path, capsys):
    gds = draw_one_bridge(tmp_path / "one_bridge.gds")
    stale = tmp_path / "own" / "one_bridge.spice"
    stale.parent.mkdir()
    stale.write_text("* own netlist of an earlier layout\n")
    config = tmp_path / "kuio.toml"
    config.write_text(f'[[cell]]\nname = "one_bridge"\nextracted = "{stale}"\n')
    code = nwell_lvs.main(["run", "one_bridge", "--gds", str(gds), "--schematic", str(CASES / "one_bridge_longer.cdl"),
                           "--work", str(tmp_path / "lvs"), "--own", "--config", str(config)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and not stale.exists() and "belongs to an earlier layout" in error


def test_own_netlist_path_is_the_cells_extracted_entry(tmp_path):
    assert nwell_lvs.own_netlist_path("kuio_drv_npbal", ROOT / "signoff" / "kuio.toml") == \
        Path("build/own/kuio_drv_npbal.spice")
    with pytest.raises(nwell_lvs.LvsError, match="no \\[\\[cell\\]\\] entry"):
        nwell_lvs.own_netlist_path("kuio_pre_nand2", ROOT / "signoff" / "kuio.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[cell]\nname = ")
    with pytest.raises(nwell_lvs.LvsError, match="cannot read"):
        nwell_lvs.own_netlist_path("kuio_drv_npbal", garbled)
    with pytest.raises(nwell_lvs.LvsError, match="cannot read"):
        nwell_lvs.own_netlist_path("kuio_drv_npbal", tmp_path / "missing.toml")


# inputs that must fail

def test_missing_layout_schematic_or_deck_fails(tmp_path):
    gds = draw_one_bridge(tmp_path / "one_bridge.gds")
    with pytest.raises(nwell_lvs.LvsError, match="layout .* does not exist"):
        nwell_lvs.run(tmp_path / "missing.gds", CASES / "one_bridge.cdl", "one_bridge", tmp_path / "lvs")
    with pytest.raises(nwell_lvs.LvsError, match="schematic .* does not exist"):
        nwell_lvs.run(gds, tmp_path / "missing.cdl", "one_bridge", tmp_path / "lvs")
    with pytest.raises(nwell_lvs.LvsError, match="LVS deck .* does not exist"):
        nwell_lvs.run(gds, CASES / "one_bridge.cdl", "one_bridge", tmp_path / "lvs", deck=tmp_path / "missing.lvs")


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    with pytest.raises(nwell_lvs.LvsError, match="klayout stopped"):
        nwell_lvs.run(garbled, CASES / "one_bridge.cdl", "one_bridge", tmp_path / "lvs")


def test_stale_deck_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "lvs").mkdir()
    shutil.copy(ROOT / "lvs" / nwell_lvs.STEP, tmp_path / "lvs" / nwell_lvs.STEP)
    (tmp_path / nwell_lvs.DECK).write_text(nwell_lvs.generate(nwell_lvs.read_kit_deck()) + "# an edit by hand\n")
    assert nwell_lvs.main(["run", "one_bridge", "--gds", str(draw_one_bridge(tmp_path / "one_bridge.gds")),
                           "--schematic", str(CASES / "one_bridge.cdl")]) == 1
    assert "differs from the kit's LVS deck" in capsys.readouterr().err
