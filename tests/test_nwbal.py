# NWell ballast model tests

from pathlib import Path

import pytest

from kuballast import kit, spec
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
