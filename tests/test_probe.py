# Driver sizing probe tests

import math
import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from kuballast import kit, spec
from kuballast.blocks import probe
from kuballast.characterize import decks, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "probe"
CORNER = spec.Corner("tt", "tt", 1.2, 25, 3.3, 10e-12, 1000, None, None)
BRIDGES = {"kuio_nwbal": 3}
PORTS = ("PAD", "PGATE", "NGATE", "IOVDD", "IOVSS")


def quiet(line):
    pass


def bench(*netlists):
    models = kit.spice_models()
    return probe.Bench(models, kit.diode_library(models), tuple(netlists))


# CDL conversion

def test_small_case_converts(tmp_path):
    target = tmp_path / "small_driver.spice"
    print(f"converting {CASES / 'small_driver.cdl'}")
    cell = probe.convert_file(CASES / "small_driver.cdl", target, BRIDGES)
    assert cell == "small_driver"
    assert target.read_text() == (CASES / "small_driver.spice").read_text()


GARBLED = {
    "unknown_model": ("MN0 D G S B sg13_lv_nmos w=1u l=1u", "not one of the kit's"),
    "three_nodes": ("MN0 D G S sg13_hv_nmos w=1u l=1u", "four nodes and a model"),
    "no_width": ("MN0 D G S B sg13_hv_nmos l=1u", "needs w and l"),
    "unknown_parameter": ("MN0 D G S B sg13_hv_nmos w=1u l=1u nf=2", "not one of w, l, ng, m"),
    "bad_number": ("MN0 D G S B sg13_hv_nmos w=wide l=1u", "not a parameter with a number"),
    "twice": ("MN0 D G S B sg13_hv_nmos w=1u w=2u l=1u", "given twice"),
    "plain_resistor": ("R1 PAD IOVSS 1k", "neither defined nor a known cell"),
    "unknown_cell": ("XB0 D PAD IOVSS kuio_nwbridge w=6u l=1u", "neither defined nor a known cell"),
    "bridge_ports": ("RB0 D PAD kuio_nwbal w=6u l=1u", "has 2 nodes, kuio_nwbal has 3 ports"),
    "parameter_first": ("XB0 D w=6u PAD IOVSS kuio_nwbal", "parameters must follow"),
    "capacitor": ("C1 PAD IOVSS 1p", "cannot convert"),
    "directive": (".PARAM w=1u", "cannot convert"),
    "nested": (".SUBCKT inner A", "inside .SUBCKT"),
    "loose_continuation": ("* comment\n+ w=1u", "continuation line"),
}


@pytest.mark.parametrize("line, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_line_fails(line, message):
    text = f".SUBCKT small A B\n{line}\n.ENDS\n"
    print(f"converting a netlist with '{line}'")
    with pytest.raises(probe.ProbeError, match=message):
        probe.convert(text, "garbled.cdl", BRIDGES)


@pytest.mark.parametrize("text, message", [
    ("MN0 D G S B sg13_hv_nmos w=1u l=1u\n", "outside a .SUBCKT"),
    (".SUBCKT small A\n", "has no .ENDS"),
    (".ENDS\n", ".ENDS without .SUBCKT"),
    (".SUBCKT small A\n.ENDS other\n", "does not close"),
    ("* only a comment\n", "no .SUBCKT"),
], ids=["outside", "unclosed", "ends_alone", "wrong_ends", "empty"])
def test_garbled_structure_fails(text, message):
    print(f"converting {text!r}")
    with pytest.raises(probe.ProbeError, match=message):
        probe.convert(text, "garbled.cdl", BRIDGES)


def test_missing_cdl_fails(tmp_path, monkeypatch, capsys):
    print("converting a CDL that does not exist")
    with pytest.raises(probe.ProbeError, match="no such CDL netlist"):
        probe.convert_file(tmp_path / "absent.cdl", tmp_path / "absent.spice", BRIDGES)

    # the command says FAIL and exits nonzero
    monkeypatch.chdir(ROOT)
    status = probe.main(["--cdl", str(tmp_path / "absent.cdl"), "--work", str(tmp_path / "work")])
    output = capsys.readouterr().out
    assert status == 1
    assert output.splitlines()[-1].startswith("probe: FAIL") and "absent.cdl" in output


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    print("probing against the kit 'nokit'")
    with pytest.raises(kit.KitError, match="nokit"):
        probe.run(CASES / "small_driver.cdl", tmp_path / "absent.gds", tmp_path, spec.load(), kit_name="nokit",
                  report=quiet)


def test_kit_dantenna_lines_are_dropped():
    text = ("XDGATE iovss gate dantenna l=0.64um w=0.48um\n"
            "Xdcdiode[0] anode cathode dantenna l=1.26um w=27.78um\n"
            "XDGATE gate iovdd dpantenna l=0.64um w=0.48um\n")
    stripped, dropped = probe.strip_dantenna(text)
    print(stripped)
    assert dropped == 2
    elements = [line for line in stripped.splitlines() if not line.startswith("*")]
    assert stripped.startswith("* ") and elements == ["XDGATE gate iovdd dpantenna l=0.64um w=0.48um"]


# P+ island diodes

ISLAND_CELL = "islands"

# hand count of the case below in um: the upright island and the lying one
HAND_ISLANDS = [(2.63, 9.0, 14.0, 1.26), (6.5, 3.3, 3.0, 0.6)]
HAND_AREA = 14.0 * 1.26 + 3.0 * 0.6


def island_case(path, islands=True, tied=True, pad_label=True, left=2.0):
    """An IOVDD well 20 um square with two P+ islands on PAD, a P+ diffusion off PAD and an N+ one on PAD."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(ISLAND_CELL)

    def box(name, x0, y0, x1, y1):
        cell.shapes(layout.layer(*kit.layer(name))).insert(db.DBox(x0, y0, x1, y1))

    def diffusion(x0, y0, x1, y1, p_plus, net=None):
        box("Activ.drawing", x0, y0, x1, y1)
        if p_plus:
            box("pSD.drawing", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        if net is None:
            return

        # wire it up to the PAD bar below the well, the IOVDD bar above it, or a line of its own
        box("Cont.drawing", x0 + 0.07, y0 + 0.07, x0 + 0.23, y0 + 0.23)
        box("Metal1.drawing", x0, y0, x1, y1)
        box("Via1.drawing", x0 + 0.05, y0 + 0.05, x0 + 0.24, y0 + 0.24)
        bar = {"PAD": -3.0, "IOVDD": 23.0}.get(net, 26.0)
        box("Metal2.drawing", x0, min(bar, y0), x0 + 0.3, max(bar, y0 + 0.3))

    # draw the well and its IOVDD tie, or a tie outside it
    box("NWell.drawing", 0, 0, 20, 20)
    if tied:
        diffusion(17, 2, 18, 18, False, "IOVDD")
    else:
        diffusion(22, 2, 23, 18, False, "IOVDD")
    box("Metal2.drawing", 16.5, 23, 23.3, 24)
    cell.shapes(layout.layer(*kit.layer("Metal2.text"))).insert(db.DText("IOVDD", db.DTrans(20, 23.5)))

    # draw the islands, one upright from left to 3.26 um and one lying
    if islands:
        diffusion(left, 2, 3.26, 16, True, "PAD")
        diffusion(5, 3, 8, 3.6, True, "PAD")

    # add a P+ diffusion off PAD and an N+ one on PAD, both to be left out
    diffusion(10, 2, 11, 6, True, "IOVSS")
    diffusion(13, 2, 14, 6, False, "PAD")
    box("Metal2.drawing", -1, -4, 15, -3)
    if pad_label:
        cell.shapes(layout.layer(*kit.layer("Metal2.text"))).insert(db.DText("PAD", db.DTrans(7, -3.5)))
    layout.write(str(path))
    return path


def test_islands_match_hand_count(tmp_path):
    gds = island_case(tmp_path / "islands.gds")
    found = probe.pad_islands(gds, ISLAND_CELL)
    print("\n".join(str(island) for island in found))
    assert [(island.x, island.y, island.w, island.l) for island in found] == [
        pytest.approx(hand, abs=1e-6) for hand in HAND_ISLANDS]


def test_island_on_well_edge_is_kept(tmp_path):
    gds = island_case(tmp_path / "edge.gds", left=0.0)
    found = probe.pad_islands(gds, ISLAND_CELL)
    print(f"upright island from the well's edge: {found[0]}")
    assert (found[0].x, found[0].w, found[0].l) == (pytest.approx(1.63), pytest.approx(14.0), pytest.approx(3.26))


@pytest.mark.parametrize("case, message", [
    (dict(islands=False), "has no P\\+ island on PAD"),
    (dict(tied=False), "no N\\+ diffusion ties to IOVDD"),
    (dict(pad_label=False), "has no PAD label"),
    (dict(left=-0.005), "outside an NWell or across a well edge"),
], ids=["no_islands", "untied_well", "no_pad_label", "island_past_well"])
def test_island_case_fails(tmp_path, case, message):
    gds = island_case(tmp_path / "bad.gds", **case)
    print(f"reading the islands of a case with {case}")
    with pytest.raises(probe.ProbeError, match=message):
        probe.pad_islands(gds, ISLAND_CELL)


def test_missing_or_garbled_gds_fails(tmp_path, monkeypatch, capsys):
    print("reading islands from a missing, a garbled and a foreign GDS")
    with pytest.raises(probe.ProbeError, match="no such GDS"):
        probe.pad_islands(tmp_path / "absent.gds", ISLAND_CELL)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 8)
    with pytest.raises(probe.ProbeError, match="not a readable GDS file"):
        probe.pad_islands(garbled, ISLAND_CELL)
    with pytest.raises(probe.ProbeError, match="holds no cell small_driver"):
        probe.pad_islands(island_case(tmp_path / "islands.gds"), "small_driver")

    # the command says FAIL and exits nonzero
    monkeypatch.chdir(ROOT)
    status = probe.main(["--cdl", str(CASES / "small_driver.cdl"), "--gds", str(tmp_path / "absent.gds"),
                         "--work", str(tmp_path / "work")])
    output = capsys.readouterr().out
    assert status == 1
    assert output.splitlines()[-1].startswith("probe: FAIL") and "absent.gds: no such GDS" in output


def test_island_diodes_in_deck_match_hand_sum(tmp_path):
    gds = island_case(tmp_path / "islands.gds")
    netlist = tmp_path / "small_driver.spice"
    cell = probe.convert_file(CASES / "small_driver.cdl", netlist, BRIDGES)
    islands = probe.pad_islands(gds, ISLAND_CELL)
    driver = probe.block_driver(cell, decks.subckt_ports(netlist, cell))
    note = f"with {probe.island_note(islands, gds)}"
    probe.add_islands(netlist, cell, "PAD", "IOVDD", islands, note)
    driver = replace(driver, note=note)
    setup = bench(netlist, kit.BRIDGE_MODEL)
    deck, names = probe.current_deck([driver], CORNER, setup)

    # check the deck's count and area, and one diode an island with its long side as w
    print(note)
    assert f"* small_driver with 2 dpantenna P+ island diodes from PAD to IOVDD, {HAND_AREA:.4g} um2 in all" in deck
    text = netlist.read_text()
    diodes = re.findall(r"^XDISLAND\d+ PAD IOVDD dpantenna w=(\S+)u l=(\S+)u$", text, re.MULTILINE)
    sizes = sorted((float(w), float(l)) for w, l in diodes)
    print(f"diodes {sizes}, area {sum(w * l for w, l in sizes):g} um2, by hand {HAND_AREA:g} um2")
    assert sizes == [(3.0, 0.6), (14.0, 1.26)]
    assert sum(w * l for w, l in sizes) == pytest.approx(HAND_AREA, rel=1e-6)
    assert text.index("XDISLAND0") < text.index(".ends small_driver")

    # run the deck, so that ngspice has read every diode line
    values = probe.simulate(ngspice.Run("islands", tmp_path / "run", deck, decks.spiceinit(setup.models),
                                        names)).values
    print(f"currents with the diodes {values}")
    assert values["i_d0p0"] > 0 and values["i_d0p1"] > 0


# PAD currents

def test_current_signs_match_hand_calculation(tmp_path):
    driver = probe.block_driver("resistive_driver", PORTS)
    found = probe.currents([driver], CORNER, bench(CASES / "resistive_driver.spice"), tmp_path, quiet)
    amps = found["resistive_driver"]
    print(f"sink, source, sink near IOVSS, source near IOVDD: {amps}")

    # sinking at PAD = 3.3 V runs only through 1 kohm, sourcing at 0 V only through 3 kohm
    assert amps[0] == pytest.approx(3.3 / 1e3, rel=1e-3)
    assert amps[1] == pytest.approx(3.3 / 3e3, rel=1e-3)

    # 0.4 V from the driven rail the other resistor pushes back
    assert amps[2] == pytest.approx(0.4 / 1e3 - 2.9 / 3e3, rel=1e-3)
    assert amps[3] == pytest.approx(0.4 / 3e3 - 2.9 / 1e3, rel=1e-3)


def test_deck_without_rsh_nwell_fails(tmp_path):
    netlist = tmp_path / "small_driver.spice"
    probe.convert_file(CASES / "small_driver.cdl", netlist, BRIDGES)
    setup = bench(netlist, kit.BRIDGE_MODEL)
    driver = probe.block_driver("small_driver", decks.subckt_ports(netlist, "small_driver"))
    deck, names = probe.current_deck([driver], CORNER, setup)

    # run the deck as written, then without its rsh_nwell line
    print("running the small driver with and without rsh_nwell")
    values = probe.simulate(ngspice.Run("with", tmp_path / "with", deck, decks.spiceinit(setup.models), names)).values
    assert values["i_d0p0"] > 0 and values["i_d0p1"] > 0
    lines = [line for line in deck.splitlines() if not line.startswith(".param rsh_nwell")]
    assert len(lines) == len(deck.splitlines()) - 1
    with pytest.raises(ngspice.SimulationError):
        probe.simulate(ngspice.Run("without", tmp_path / "without", "\n".join(lines) + "\n",
                                   decks.spiceinit(setup.models), names))


def test_aborted_analysis_fails(tmp_path):
    deck = ("* aborted transient\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n"
            'echo "doAnalyses: TRAN:  Timestep too small; trouble with node a"\n'
            f'echo "{decks.MARK} level 0"\necho {decks.MARK} end\nquit\n.endc\n.end\n')
    print("running a deck whose log reports an aborted transient")
    with pytest.raises(ngspice.SimulationError, match="aborted.*Timestep too small"):
        probe.simulate(ngspice.Run("aborted", tmp_path, deck, "set num_threads=1\n", ("level",)))


# Toggle rate

def halves(tops, bottoms):
    values = {}
    for j in probe.checked_halves():
        values[f"top{j}" if j % 2 == 0 else f"bottom{j}"] = (tops if j % 2 == 0 else bottoms).pop(0)
    return values


@pytest.mark.parametrize("order", ["first", "last"])
def test_swing_takes_worst_half_period(order):
    count = len(probe.checked_halves()) // 2
    good_tops, good_bottoms = [3.2] * count, [0.1] * count
    short_top, short_bottom = list(good_tops), list(good_bottoms)
    short_top[0 if order == "first" else -1] = 2.9
    short_bottom[0 if order == "first" else -1] = 0.4

    # one short half period fails the rate, whichever side and place it has
    print(f"a short half period {order} among {count} good ones")
    assert probe.swing(halves(list(good_tops), list(good_bottoms)), 3.3, 1e8).passes
    low_top = probe.swing(halves(short_top, list(good_bottoms)), 3.3, 1e8)
    high_bottom = probe.swing(halves(list(good_tops), short_bottom), 3.3, 1e8)
    assert low_top.high == pytest.approx(2.9 / 3.3) and not low_top.passes
    assert high_bottom.low == pytest.approx(0.4 / 3.3) and not high_bottom.passes


def test_search_counts_steps():
    calls = []

    def judge(step, hertz):
        calls.append(hertz)
        return probe.Swing(hertz, 0.95 if hertz <= 300e6 else 0.5, 0.05)

    found = probe.search(judge)
    print(f"threshold 300 MHz found at {found.hertz / 1e6:.2f} MHz in {len(calls)} steps")
    assert len(calls) == probe.SEARCH_STEPS
    assert 300e6 / (probe.HIGHEST_HZ / probe.LOWEST_HZ) ** (1 / 2 ** probe.SEARCH_STEPS) <= found.hertz <= 300e6
    assert probe.search(lambda step, hertz: probe.Swing(hertz, 0.5, 0.5)) is None


def toggle(tmp_path, cell):
    driver = probe.block_driver(cell, PORTS)
    return probe.toggle_rate(driver, CORNER, bench(CASES / "switched_rc.spice"), tmp_path, print)


def test_even_rc_toggle_rate_matches_hand_figure(tmp_path):
    # With equal resistors a half period T/2 leaves PAD a = exp(-T/(2RC)) of
    # the way from the rail it left, so the top settles at 1 / (1 + a) of
    # vddio. A top of 90 % needs a = 1/9, so T = 2 RC ln 9.
    rc = 100 * CORNER.cpad
    hand = 1 / (2 * rc * math.log(9))
    found = toggle(tmp_path, "rc_even")
    print(f"rc_even: {found.hertz / 1e6:.2f} MHz, by hand {hand / 1e6:.2f} MHz")
    assert found.hertz == pytest.approx(hand, rel=0.02)
    assert found.high == pytest.approx(0.9, abs=0.01) and found.low == pytest.approx(0.1, abs=0.01)


@pytest.mark.parametrize("cell", ["rc_weak_up", "rc_weak_down"])
def test_uneven_rc_toggle_rate_matches_hand_figure(tmp_path, cell):
    # With c = exp(-T/(2 R C)) for the 200 ohm side and c^2 for the 100 ohm
    # side, the top settles at (1 - a) / (1 - a b) and the bottom at b times
    # the top. The weak side reaches its 90 % mark when c^2 + c = 1/9, so
    # c = (sqrt 13 - 3) / 6 and T = 2 R C ln(1/c), while the strong side's
    # far end stays c^2 / (1 + c + c^2) from its rail.
    c = (math.sqrt(13) - 3) / 6
    hand = 1 / (2 * 200 * CORNER.cpad * math.log(1 / c))
    strong = 1 - c * c / (1 + c + c * c)
    found = toggle(tmp_path, cell)
    print(f"{cell}: {found.hertz / 1e6:.2f} MHz, high {found.high:.4f}, low {found.low:.4f}, "
          f"by hand {hand / 1e6:.2f} MHz")
    assert found.hertz == pytest.approx(hand, rel=0.02)
    if cell == "rc_weak_up":
        assert found.high == pytest.approx(0.9, abs=0.01) and found.low == pytest.approx(1 - strong, abs=0.01)
    else:
        assert found.low == pytest.approx(0.1, abs=0.01) and found.high == pytest.approx(strong, abs=0.01)


# Verdict

def findings(ours_sink=0.026, rate=116e6):
    tt = spec.Corner("tt", "tt", 1.2, 25, 3.3, 10e-12, 1000, None, None)
    ss = spec.Corner("ss", "ss", 1.08, 125, 3.0, 10e-12, 1500, "wcs", "wcs")
    currents = {"kuio_drv_npbal": (ours_sink, 0.019, 0.0077, 0.005),
                probe.KIT_CELL: (0.016, 0.016, 0.0067, 0.0055)}
    swing = probe.Swing(rate, 0.9, 0.01) if rate else None
    rates = {("ss", "kuio_drv_npbal"): swing, ("tt", "kuio_drv_npbal"): probe.Swing(179e6, 0.9, 0.01),
             ("tt", probe.KIT_CELL): probe.Swing(158e6, 0.9, 0.02)}
    return probe.Findings("kuio_drv_npbal", tt, ss, currents, rates, {probe.KIT_CELL: probe.DANTENNA_NOTE})


@pytest.mark.parametrize("case, reason", [
    (dict(), None),
    (dict(ours_sink=0.015), "tt sink kuio_drv_npbal 15.00 mA is below"),
    (dict(rate=40e6), "ss toggle kuio_drv_npbal 40 MHz is below 50 MHz"),
    (dict(rate=None), "ss toggle search of kuio_drv_npbal never passed"),
], ids=["pass", "weak_sink", "slow", "never"])
def test_verdict(case, reason):
    found = findings(**case)
    lines = probe.figure_lines(found, 50)
    print("\n".join(lines))
    assert lines[0].startswith("probe: tt sink PAD=3.3 V kuio_drv_npbal")
    assert any(probe.DANTENNA_NOTE in line for line in lines)
    reasons = probe.verdict(found, 50)
    if reason is None:
        assert reasons == []
    else:
        assert any(reason in line for line in reasons), reasons
