# NWell ballast model tests

from pathlib import Path

import klayout.db as db
import pytest

from kuballast import kit, spec
from kuballast.blocks import driver
from kuballast.characterize import decks, ngspice
from kuballast.characterize.decks import MARK

MODEL = Path(__file__).parent.parent / "models" / "kuio_nwbal.lib"


def _deck(rsh_line: str, width: str, length: str, bias: float, temp: float = 25) -> str:
    dio = kit.kit_dir() / kit.NGSPICE_MODELS / "cornerDIO.lib"
    return "\n".join([
        "* kuio_nwbal bridge current",
        f".lib {dio} dio_tt",
        f".include {MODEL.resolve()}",
        rsh_line,
        f".temp {temp:g}",
        f"va a 0 {bias}",
        f"xb a 0 0 kuio_nwbal w={width} l={length}",
        ".control",
        "op",
        f"echo {MARK} current $&i(va)",
        f"echo {MARK} end",
        ".endc",
        ".end",
    ]) + "\n"


def _run(tmp_path, name, deck):
    run = ngspice.Run(name, tmp_path / name, deck, decks.spiceinit(kit.spice_models()), ("current",))
    return -ngspice.run_one(run).values["current"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_bridge_resistance_is_rsh_l_over_w(tmp_path, corner):
    rsh = spec.load().corner(corner).rsh_nwell

    # 1 V across a 6 um wide, 1 um long bridge: w / (rsh * l) ampere by hand
    current = _run(tmp_path, corner, _deck(f".param rsh_nwell={rsh:g}", "6u", "1u", 1.0))
    expected = 6 / (rsh * 1)
    print(f"{corner}: rsh_nwell {rsh:g} ohm/sq, {current * 1e3:.4f} mA, by hand {expected * 1e3:.4f} mA")
    assert current == pytest.approx(expected, rel=1e-4)


def test_long_narrow_bridge_is_not_swapped(tmp_path):
    # w and l in the other order give a resistance nine times as high
    current = _run(tmp_path, "swap", _deck(".param rsh_nwell=1000", "1u", "3u", 1.0))
    assert current == pytest.approx(1 / 3000, rel=1e-4)


def test_junction_to_substrate_conducts_forward(tmp_path):
    # drive the substrate end of both junctions: with a and b at -1 V the wells are forward biased
    dio = kit.kit_dir() / kit.NGSPICE_MODELS / "cornerDIO.lib"
    deck = "\n".join([
        "* kuio_nwbal junction",
        f".lib {dio} dio_tt",
        f".include {MODEL.resolve()}",
        ".param rsh_nwell=1000",
        "va a 0 -1",
        "xb a a 0 kuio_nwbal w=6u l=1u",
        ".control", "op", f"echo {MARK} current $&i(va)", f"echo {MARK} end", ".endc", ".end",
    ]) + "\n"
    current = _run(tmp_path, "forward", deck)
    print(f"forward junction current {current:.3e} A")
    assert current < -1e-9


def test_deck_without_rsh_nwell_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        _run(tmp_path, "none", _deck("* no sheet resistance", "6u", "1u", 1.0))


# Junction against the drawn well

JUNCTIONS = ("a_width", "a_length", "b_width", "b_length")


def _junctions(tmp_path, name, width: float, length: float, island: float | None = None) -> dict:
    """The ddnwpsub w and l in um that the model gives each end of one bridge."""
    # stand in for the kit's diode with two sources that carry its w and l
    extra = f" island={island:g}u" if island is not None else ""
    deck = "\n".join([
        "* kuio_nwbal junction sizes",
        ".subckt ddnwpsub well bn w=3u l=3u",
        "vwidth width 0 {w}",
        "vlength length 0 {l}",
        ".ends ddnwpsub",
        f".include {MODEL.resolve()}",
        ".param rsh_nwell=1000",
        "va a 0 1",
        f"xb a 0 0 kuio_nwbal w={width:g}u l={length:g}u{extra}",
        ".control",
        "op",
        *(f"echo {MARK} {end}_{size} $&v(xb.xj{end}.{size})"
          for end in ("a", "b") for size in ("width", "length")),
        f"echo {MARK} end",
        ".endc",
        ".end",
    ]) + "\n"
    run = ngspice.Run(name, tmp_path / name, deck, decks.spiceinit(kit.spice_models()), JUNCTIONS)
    return {key: value * 1e6 for key, value in ngspice.run_one(run).values.items()}


@pytest.mark.parametrize("island, half", [(0.34, 1.065), (1.26, 1.295)], ids=["narrow_island", "wide_island"])
def test_junction_matches_hand_figure(tmp_path, island, half):
    # The well reaches 0.62 um past the 6 um bridge on each side, and a bridge's
    # share runs over the 0.34 um tap, the 1 um gap and half the island:
    # (0.62 + 0.34 + 1 + island / 2) / 2 at each end.
    found = _junctions(tmp_path, "hand", 6, 1, island)
    print(f"island {island} um: {found}, by hand 7.24 x {half} um at each end")
    for end in ("a", "b"):
        assert found[f"{end}_width"] == pytest.approx(7.24, abs=0.005)
        assert found[f"{end}_length"] == pytest.approx(half, abs=0.005)


def _bridge_well(gds: Path) -> tuple[db.Box, list[db.Box]]:
    """NWell box of the first marked bridge well and its Activ pieces, left to right."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(driver.CELL)

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()

    markers = [text for text in db.Texts(top.begin_shapes_rec(layout.layer(*kit.layer("TEXT.drawing")))).each()
               if text.string == driver.MARKER]
    assert markers, "the driver has no bridge well marker"
    wells = [well for well in region("NWell.drawing").each() if well.inside(markers[0].position())]
    assert len(wells) == 1 and wells[0].is_box(), "the marked bridge well is not one NWell box"
    well = wells[0].bbox()
    pieces = sorted((piece.bbox() for piece in (region("Activ.drawing") & db.Region(well)).each()),
                    key=lambda box: box.left)
    return well, pieces


def test_junction_follows_drawn_well(tmp_path):
    gds = tmp_path / "d.gds"
    print(f"drawing {gds}")
    drawn = driver.generate(gds)
    params = drawn.params
    well, pieces = _bridge_well(gds)
    assert len(pieces) == 3, "a bridge well must hold a tap, an island and a tap"
    tap_left, island, tap_right = pieces

    # measure the well in um
    um = 1e-3
    well_width, well_length = well.height() * um, well.width() * um
    bridge_width = island.height() * um
    gaps = ((island.left - tap_left.right) * um, (tap_right.left - island.right) * um)
    print(f"bridge well {well_width:g} x {well_length:g} um, taps {tap_left.width() * um:g} and "
          f"{tap_right.width() * um:g} um, island {island.width() * um:g} um, gaps {gaps} um")
    assert bridge_width == pytest.approx(params.nmos_width, abs=0.001)
    assert gaps[0] == pytest.approx(params.bridge, abs=0.001) and gaps[1] == pytest.approx(params.bridge, abs=0.001)
    assert (well_width - bridge_width) / 2 == pytest.approx(kit.rule("NW_e1"), abs=0.001)

    # compare each end with the well's width and a quarter of its length, as two bridges share it
    found = _junctions(tmp_path, "drawn", bridge_width, gaps[0])
    print(f"model junctions {found}")
    hint = (f"models/kuio_nwbal.lib does not fit the drawn well; is its island default the drawn "
            f"{island.width() * um:g} um and its tap the drawn {tap_left.width() * um:g} um?")
    for end in ("a", "b"):
        assert found[f"{end}_width"] == pytest.approx(well_width, abs=0.005), hint
        assert found[f"{end}_length"] == pytest.approx(well_length / 4, abs=0.005), hint
