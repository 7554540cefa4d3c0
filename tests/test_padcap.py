"""PAD capacitance hand sum tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kuballast import kit, padcap, spec

ROOT = Path(__file__).parent.parent
CASE = ROOT / "tests" / "cases" / "padcap" / "kuio_drv_npbal.spice"
LIMITS = ROOT / spec.DEFAULT_PATH


def models_dir() -> Path:
    return kit.kit_dir() / kit.NGSPICE_MODELS


def average(zero: float, grading: float, potential: float, volts: float) -> float:
    """C_avg = C0 * vj / ((1 - m) * V) * ((1 + V / vj)^(1 - m) - 1)"""
    return zero * potential / ((1 - grading) * volts) * ((1 + volts / potential) ** (1 - grading) - 1)


def hand_terms(volts: float, mos_factor: float) -> dict[str, tuple[float, float]]:
    """Zero-bias and swing value of every term of the case, worked out from the kit's numbers."""
    terms = {}

    def term(name, zero, grading=None, potential=None):
        terms[name] = (zero, zero if grading is None else average(zero, grading, potential, volts))

    # wiring: C0 alone crosses the edge of the group {PAD, DRN0}
    term("wiring", 10e-15)

    # island: dpantenna w=14u l=1.26u, DEV_A = l*w/1p in um2 and DEV_P = (l+w)/0.5u in um
    term("island dparea area", 1.26 * 14 * 8.252e-16, 0.3171, 0.6628)
    term("island dpperim perimeter", (1.26 + 14) / 0.5 * 3.657e-17, 0.1512, 0.5241)

    # bridge: one ddnwpsub at each end, both on the group, each wwell by lhalf in um
    wwell = 6 + 2 * 0.62
    lhalf = (1 + 0.62 + 0.34 + 1.26 / 2) / 2
    term("bridge well doutcaparea_mod bottom", 2 * wwell * lhalf * 70.13e-18, 0.3874, 0.3357)
    term("bridge well doutcaparea_mod sidewall", 2 * 2 * (wwell + lhalf) * 471.3008e-18, 0.2842892, 0.6372219)
    term("bridge well doutcapcorner_mod corners", 2 * 14.4 * 389.8354e-18, 0.3029153, 0.51)

    # nmos drain on DRN0: ad=2.04p, pd=12.68u, of which W=6u is the gate edge
    term("nmos drain bottom (cjorbot)", 2.04e-12 * 0.00085856 * mos_factor, 0.27424, 0.74373)
    term("nmos drain STI edge (cjorsti)", (12.68 - 6) * 1e-6 * 2.4557e-11 * mos_factor, 0.16571, 1.597)
    term("nmos drain gate edge (cjorgat)", 6e-6 * 1.3846e-11 * mos_factor, 0.1451, 0.6629)

    # pmos diffusion on PAD, its source side: as=4.76p, ps=28.68u, W=14u
    term("pmos drain bottom (cjorbot)", 4.76e-12 * 0.0008095 * mos_factor, 0.33078, 0.72606)
    term("pmos drain STI edge (cjorsti)", (28.68 - 14) * 1e-6 * 4.2583e-11 * mos_factor, 0.22409, 0.69819)
    term("pmos drain gate edge (cjorgat)", 14e-6 * 3.1e-11 * mos_factor, 0.4474, 1.199)
    return terms


def found_terms(corner: str, netlist: Path = CASE) -> dict[str, tuple[float, float]]:
    terms = padcap.hand_sum(padcap.read_netlist(netlist), spec.load(LIMITS).corner(corner), models_dir(),
                            kit.BRIDGE_MODEL)
    for term in terms:
        print(f"{term.name}: {term.zero * 1e15:.4f} fF x {term.factor:.4f} = {term.swing * 1e15:.4f} fF")
    return {term.name: (term.zero, term.swing) for term in terms}


def hand_total(volts: float = 3.3, mos_factor: float = 1.0) -> float:
    return sum(swing for _, swing in hand_terms(volts, mos_factor).values())


LIBERTY = """library (kuio_{corner}) {{
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell ({cell}) {{
    area : 9120;
    pin (PAD) {{
      direction : output;
{values}    }}
  }}
}}
"""


def liberty(folder: Path, rise_pf: float | None, fall_pf: float | None, cell: str = padcap.CELL,
            corner: str = "tt") -> str:
    """A Liberty template path for padcap, with the file written at the corner."""
    values = "".join(f"      {key} : {value:.9g};\n" for key, value in
                     (("rise_capacitance", rise_pf), ("fall_capacitance", fall_pf)) if value is not None)
    (folder / f"kuio_{corner}.lib").write_text(LIBERTY.format(corner=corner, cell=cell, values=values))
    return str(folder / "kuio_{corner}.lib")


def run(capsys, *arguments) -> tuple[int, str, str]:
    code = padcap.main(["--limits", str(LIMITS), *[str(word) for word in arguments]])
    out, err = capsys.readouterr()
    print(out, err)
    return code, out, err


# the hand-checked case

@pytest.mark.parametrize("corner, volts, mos_factor", [("tt", 3.3, 1.0), ("ss", 3.0, 1.08), ("ff", 3.6, 0.92)])
def test_every_term_matches_the_hand_sum(corner, volts, mos_factor):
    found = found_terms(corner)
    expected = hand_terms(volts, mos_factor)
    assert sorted(found) == sorted(expected)
    for name, (zero, swing) in expected.items():
        assert found[name][0] == pytest.approx(zero, rel=1e-9), name
        assert found[name][1] == pytest.approx(swing, rel=1e-9), name


def test_case_total_is_the_sum_of_its_terms():
    total = hand_total()
    print(f"hand sum {total * 1e15:.3f} fF")
    assert sum(swing for _, swing in found_terms("tt").values()) == pytest.approx(total, rel=1e-9)

    # add the swing column of the terms above: 10 + 7.623 + 0.721 + 11.642 + 1.315 + 0.147 + 0.071
    # + 2.719 + 0.490 + 0.307 + 10.237 + 0.919 fF
    assert total == pytest.approx(46.192e-15, abs=0.002e-15)


# the band

@pytest.mark.parametrize("rise, fall, code", [
    (2.0, 2.0, 1),
    (0.5, 0.5, 1),
    (1.0, 2.0, 1),
    (padcap.BAND[0] * 1.01, padcap.BAND[0] * 1.01, 0),
    (padcap.BAND[1] * 0.99, padcap.BAND[1] * 0.99, 0),
], ids=["twice", "half", "fall-twice", "just-above-low", "just-below-high"])
def test_band_catches_a_factor_of_two(tmp_path, capsys, rise, fall, code):
    total_pf = hand_total() * 1e12
    path = liberty(tmp_path, rise * total_pf, fall * total_pf)
    found, out, err = run(capsys, "--netlist", CASE, "--liberty", path, "--corner", "tt")
    assert found == code
    assert f"ratio {rise:.3f}" in out and f"ratio {fall:.3f}" in out
    assert ("outside the band at tt" in err) == bool(code)
    assert "left out of the hand sum" in out


def test_every_corner_reads_its_own_liberty(tmp_path, capsys):
    for corner, volts, mos_factor in (("tt", 3.3, 1.0), ("ss", 3.0, 1.08), ("ff", 3.6, 0.92)):
        total_pf = hand_total(volts, mos_factor) * 1e12
        path = liberty(tmp_path, total_pf, total_pf, corner=corner)
    code, out, _ = run(capsys, "--netlist", CASE, "--liberty", path)
    assert code == 0
    assert out.count("ratio 1.000") == 6
    for corner in ("tt", "ss", "ff"):
        assert f"corner {corner}," in out and f"kuio_{corner}.lib" in out


# clear failures

def without_bridges(folder: Path) -> Path:
    path = folder / "no_bridge.spice"
    path.write_text("".join(line for line in CASE.read_text().splitlines(keepends=True)
                            if " kuio_nwbal " not in line))
    return path


def edited_models(folder: Path, name: str, old: str, new: str) -> Path:
    """A copy of the kit's model folder with one file edited."""
    target = folder / "models"
    shutil.copytree(models_dir(), target)
    text = (target / name).read_text()
    assert old in text
    (target / name).write_text(text.replace(old, new))
    return target


def test_missing_netlist_fails(tmp_path, capsys):
    code, _, err = run(capsys, "--netlist", tmp_path / "none.spice", "--liberty", liberty(tmp_path, 0.1, 0.1),
                       "--corner", "tt")
    assert code == 1 and "none.spice does not exist" in err


def test_missing_liberty_fails(tmp_path, capsys):
    code, _, err = run(capsys, "--netlist", CASE, "--liberty", tmp_path / "gone_{corner}.lib", "--corner", "tt")
    assert code == 1 and "gone_tt.lib: no such Liberty file" in err


def test_liberty_without_the_cell_fails(tmp_path, capsys):
    code, _, err = run(capsys, "--netlist", CASE, "--liberty", liberty(tmp_path, 0.1, 0.1, cell="kuio_drv_plain"),
                       "--corner", "tt")
    assert code == 1 and "has no cell kuio_drv_npbal" in err


def test_liberty_without_pad_capacitance_fails(tmp_path, capsys):
    code, _, err = run(capsys, "--netlist", CASE, "--liberty", liberty(tmp_path, 0.1, None), "--corner", "tt")
    assert code == 1 and "pin PAD of kuio_drv_npbal has no fall_capacitance" in err


def test_netlist_without_bridges_fails(tmp_path, capsys):
    code, _, err = run(capsys, "--netlist", without_bridges(tmp_path), "--liberty", liberty(tmp_path, 0.1, 0.1),
                       "--corner", "tt")
    assert code == 1 and "has no kuio_nwbal bridge on PAD" in err


@pytest.mark.parametrize("name, old, new, message", [
    ("diodes.lib", "cj=8.252E-016 ", "", ".model dparea lacks parameter cj"),
    ("sg13g2_moshv_parm.lib", "pbot          =  0.27424", "", ".model sg13g2_hv_nmos_psp lacks parameter pbot"),
], ids=["island-cj", "nmos-pbot"])
def test_model_file_lacking_a_parameter_fails(tmp_path, capsys, name, old, new, message):
    models = edited_models(tmp_path, name, old, new)
    code, _, err = run(capsys, "--netlist", CASE, "--liberty", liberty(tmp_path, 0.1, 0.1), "--corner", "tt",
                       "--models", models)
    assert code == 1 and message in err


def test_bridge_library_lacking_a_parameter_fails(tmp_path, capsys):
    library = tmp_path / "kuio_nwbal.lib"
    library.write_text(kit.BRIDGE_MODEL.read_text().replace(".param tap=0.34u\n", ""))
    code, _, err = run(capsys, "--netlist", CASE, "--liberty", liberty(tmp_path, 0.1, 0.1), "--corner", "tt",
                       "--bridge-library", library)
    assert code == 1 and "needs 'tap'" in err


def test_command_line_error_is_plain(tmp_path):
    run = subprocess.run([sys.executable, "-m", "kuballast.padcap", "--netlist", str(tmp_path / "none.spice"),
                          "--corner", "tt"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(run.stdout, run.stderr)
    assert run.returncode == 1
    assert "Traceback" not in run.stderr
    assert run.stderr.strip().splitlines() == [f"padcap: own netlist {tmp_path / 'none.spice'} does not exist; "
                                               f"build it with make own_extract"]


# the safe evaluator

def test_evaluator_reads_kit_expressions():
    scope = {"xds": 0.0}
    assert padcap.evaluate("'(389.8354-784.332*xds+736.9852*(xds**1.33))*1e-18'", scope, "t") == \
        pytest.approx(389.8354e-18)
    assert padcap.evaluate("'0.05502945+((0.51-0.05502945)/(1+((xds/1.059131)**7.087824)))'", scope, "t") == \
        pytest.approx(0.51)
    assert padcap.evaluate("(l+w)/0.5u", {"l": 1.26e-6, "w": 14e-6}, "t") == pytest.approx(30.52)
    assert padcap.evaluate("{w + 2 * enclosure}", {"w": 6e-6, "enclosure": 0.62e-6}, "t") == pytest.approx(7.24e-6)
    assert padcap.evaluate("2.29655f", {}, "t") == pytest.approx(2.29655e-15)


@pytest.mark.parametrize("text", ["__import__('os').system('true')", "xds.real", "[1][0]", "lambda: 1",
                                  "undefined*2"])
def test_evaluator_refuses_anything_but_arithmetic(text):
    with pytest.raises(padcap.PadCapError):
        padcap.evaluate(text, {"xds": 0.0}, "test")
