# Finger ballast tests

import re
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

from kuballast import ballast, kit, spec
from kuballast.blocks import driver

LIMITS = Path(__file__).parent.parent / "signoff" / "kuio.limits.toml"
ROW = "ballast_spread_npbal"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory) -> Path:
    path = tmp_path_factory.mktemp("ballast") / f"{driver.CELL}.gds"
    print(f"drawing {path}")
    driver.generate(path)
    return path


def edited(drawn: Path, path: Path, change) -> Path:
    layout = db.Layout()
    layout.read(str(drawn))
    change(layout, layout.top_cell())
    layout.write(str(path))
    return path


def index(layout: db.Layout, name: str) -> int:
    return layout.layer(*kit.layer(name))


def first_bridge(layout: db.Layout, top: db.Cell) -> tuple[db.Box, db.Box, db.Box]:
    """The first marked well, its left tap and the island beside it."""
    region = lambda name: db.Region(top.begin_shapes_rec(index(layout, name)))  # noqa: E731
    marks = db.Texts(top.begin_shapes_rec(index(layout, "TEXT.drawing"))).with_text(driver.MARKER, False)
    well = min((p.bbox() for p in region("NWell.drawing").merged().interacting(marks).each()),
               key=lambda box: box.left)
    nplus = (region("Activ.drawing") - region("pSD.drawing")) & db.Region(well)
    tap, island = sorted((p.bbox() for p in nplus.merged().each()), key=lambda box: box.left)[:2]
    return well, tap, island


def run(capsys, *argv) -> tuple[int, str, str]:
    code = ballast.main([str(item) for item in argv])
    out, err = capsys.readouterr()
    with capsys.disabled():
        print(f"\n  exit {code}: " + "\n  ".join((out + err).strip().splitlines()[-3:]))
    return code, out, err


# the drawn driver

def test_one_finger_against_hand_calculation(drawn):
    fingers = ballast.measure(drawn)
    values = ballast.Interconnect.from_kit()
    finger = fingers[0]
    print(f"finger 0: {finger}")

    # typical values of the kit: Metal1 and Metal2 ohm/sq, contact to Activ and Via1 ohm per cut
    assert values == ballast.Interconnect(metal1=0.110, metal2=0.088, contact=17.0, via1=9.0)

    # 1 um of STI between tap and island, facing along the 6 um finger
    assert (finger.gap, finger.facing) == (1.0, 6.0)
    bridge = 1000 * 1.0 / 6.0

    # 0.16 um contacts at 0.18 um in a 6 um column inset 0.07 um: (5.86 + 0.18) // 0.34 = 17 a column,
    # one column on the drain and the tap, three on the 1.26 um island
    assert (finger.drain_contacts, finger.tap_contacts, finger.island_contacts) == (17, 17, 51)
    contacts = 17.0 / 17 + 17.0 / 17 + 17.0 / 51

    # 0.19 um Via1 at 0.41 um pitch: 14 rows of 3 over the island
    assert finger.island_vias == 42
    vias = 9.0 / 42

    # Metal1 from the drain's contact column (right edge x 16.06) to the tap's (left edge x 17.46), 6 um wide
    assert finger.strap_squares == pytest.approx(1.40 / 6.0, rel=1e-6)
    strap = 0.110 * 1.40 / 6.0

    # Metal2 from the Via1 array's centre (y 19) down to the pad pin's top (y 3), 2 um wide
    assert finger.pad_squares == pytest.approx(16.0 / 2.0, rel=1e-6)
    pad = 0.088 * 16.0 / 2.0

    hand = bridge + contacts + vias + strap + pad
    measured = finger.resistance(1000, values)
    print(f"tt: hand {hand:.4f} ohm, measured {measured:.4f} ohm")
    assert hand == pytest.approx(169.944, abs=1e-3)
    assert measured == pytest.approx(hand, rel=1e-6)
    assert len(fingers) == 8


def test_drawn_driver_passes(drawn, capsys):
    code, out, _ = run(capsys, drawn, "--limits", LIMITS, "--row", ROW)
    assert code == 0
    for corner in ("tt", "ss", "ff"):
        assert re.search(rf"^ballast\.npbal_spread_pct = 0\.0000 % at {corner} .*model: rsh_nwell \* l / w", out, re.M)
    assert "only rsh_nwell changes" in out
    assert re.search(r"^ballast: pass, \d+\.\d+ s$", out, re.M)


def laplace_squares(gap: float, height: float, low: float, high: float, step: float) -> float:
    """Squares of a gap x height sheet between electrodes on its two sides, from y low to y high."""
    nx, ny = round(gap / step), round(height / step)
    cells = np.arange(nx * ny).reshape(ny, nx)

    # join neighbouring cells; the open sides stay insulating
    first = np.concatenate([cells[:, :-1].ravel(), cells[:-1, :].ravel()])
    second = np.concatenate([cells[:, 1:].ravel(), cells[1:, :].ravel()])
    joins = sparse.coo_matrix((np.ones(first.size), (first, second)), shape=(nx * ny, nx * ny))
    joins = (joins + joins.T).tocsr()
    diagonal = np.asarray(joins.sum(axis=1)).ravel()

    # hold the electrodes half a cell beyond the edge cells, left at 1 V and right at 0 V
    centres = (np.arange(ny) + 0.5) * step
    touching = (centres > low) & (centres < high)
    left, right = cells[touching, 0], cells[touching, -1]
    diagonal[left] += 2
    diagonal[right] += 2
    source = np.zeros(nx * ny)
    source[left] = 2
    potential = sparse_linalg.spsolve((sparse.diags(diagonal) - joins).tocsc(), source)
    return 1 / float(np.sum(2 * (1 - potential[left])))


def test_laplace_solve_of_a_plain_strip():
    # electrodes along the whole side give exactly l / w
    print(f"1 x 6 um strip: {laplace_squares(1.0, 6.0, 0.0, 6.0, 0.05):.6f} squares")
    assert laplace_squares(1.0, 6.0, 0.0, 6.0, 0.05) == pytest.approx(1 / 6, rel=1e-9)


def test_laplace_solve_of_the_drawn_bridge(drawn):
    layout = db.Layout()
    layout.read(str(drawn))
    well, tap, island = first_bridge(layout, layout.top_cell())
    um = layout.dbu

    # read the STI gap, the facing length and the well's run past both ends
    gap = (island.left - tap.right) * um
    low, high = max(tap.bottom, island.bottom), min(tap.top, island.top)
    below, above = (low - well.bottom) * um, (well.top - high) * um
    print(f"gap {gap:g} um, facing {(high - low) * um:g} um, well past the ends {below:g} and {above:g} um")
    assert (gap, (high - low) * um, round(below, 3), round(above, 3)) == (1.0, 6.0, 0.62, 0.62)

    solved = laplace_squares(gap, (well.top - well.bottom) * um, below, below + (high - low) * um, 0.01)
    model = ballast.measure(drawn)[0].squares
    print(f"2D Laplace solve {solved:.4f} squares, l / w {model:.4f}, {(solved / model - 1) * 100:+.1f} %")
    assert abs(solved - model) / model < 0.15
    assert solved < model


# spread arithmetic

@pytest.mark.parametrize("values", [[170.0, 180.0], [180.0, 170.0]])
def test_least_and_greatest_in_either_order(values):
    print(f"{values}: {ballast.least_greatest(values)}, {ballast.spread_pct(values):.4f} %")
    assert ballast.least_greatest(values) == (170.0, 180.0)
    assert ballast.spread_pct(values) == pytest.approx(10 / 170 * 100)


@pytest.mark.parametrize("greatest, fails", [(105.001, True), (104.999, False), (105.0, False)])
def test_spread_at_the_limit(greatest, fails):
    limit = spec.load(LIMITS).limit(ROW)
    spread = ballast.spread_pct([100.0, greatest, 102.0])
    message = ballast.judge(spread, "ss", limit)
    print(f"spread {spread:.4f} % against {limit.max:g} %: {message}")
    assert (message is not None) == fails
    if fails:
        assert message.startswith("ballast: spread 5.0010 % at corner ss passes the limit 5 % of row "
                                  "ballast_spread_npbal")


def test_spread_without_fingers_fails():
    print("no fingers, and a least value of zero")
    with pytest.raises(ballast.BallastError, match="no finger"):
        ballast.spread_pct([])
    with pytest.raises(ballast.BallastError, match="not positive"):
        ballast.spread_pct([0.0, 1.0])


def test_fewer_tap_contacts_fail_a_tight_limit(drawn, tmp_path, capsys):
    # remove 8 of finger 0's 17 tap contacts: 17 / 9 - 1 ohm more on one finger
    def thin(layout, top):
        _, tap, _ = first_bridge(layout, top)
        shapes = top.shapes(index(layout, "Cont.drawing"))
        for shape in [s for s in shapes.each() if s.bbox().inside(tap)][:8]:
            shapes.erase(shape)
    gds = edited(drawn, tmp_path / "thin.gds", thin)
    text = LIMITS.read_text()
    limits = tmp_path / "limits.toml"
    limits.write_text(re.sub(r'(name = "ballast_spread_npbal"\n(?:.*\n)*?max = )5', r"\g<1>0.6", text))
    assert spec.load(limits).limit(ROW).max == 0.6

    # every other finger keeps rsh_nwell / 6 plus the 3.27734 ohm of the hand calculation
    code, out, err = run(capsys, gds, "--limits", limits)
    extra = 17 / 9 - 1
    spreads = {corner: extra / (rsh / 6 + 3.27734) * 100 for corner, rsh in (("tt", 1000), ("ss", 1500), ("ff", 700))}
    for corner, value in spreads.items():
        printed = float(re.search(rf"^ballast\.npbal_spread_pct = (\S+) % at {corner} ", out, re.M).group(1))
        assert printed == pytest.approx(value, abs=2e-4)
    assert code == 1
    assert re.search(r"^ballast: spread 0\.74\d+ % at corner ff passes the limit 0\.6 % of row ballast_spread_npbal",
                     err, re.M)
    assert "corner tt" not in err and "corner ss" not in err


# bad inputs

def test_missing_and_garbled_gds_fail(drawn, tmp_path, capsys):
    code, _, err = run(capsys, tmp_path / "none.gds")
    assert code == 2 and "none.gds: no such GDS file" in err

    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(drawn.read_bytes()[:3000])
    for path in (text, cut):
        code, out, err = run(capsys, path)
        assert code == 2 and f"{path.name}: not a readable GDS file" in err
        assert "spread_pct" not in out


def test_gds_without_nwell_fails(drawn, tmp_path, capsys):
    gds = edited(drawn, tmp_path / "no_nwell.gds",
                 lambda layout, top: layout.delete_layer(index(layout, "NWell.drawing")))
    code, out, err = run(capsys, gds)
    assert code == 1 and "no NWell (31/0) shapes" in err
    assert "spread_pct" not in out


def test_gds_without_markers_fails(drawn, tmp_path, capsys):
    def unmark(layout, top):
        shapes = top.shapes(index(layout, "TEXT.drawing"))
        for shape in [s for s in shapes.each() if s.is_text() and s.text_string == driver.MARKER]:
            shapes.erase(shape)
    code, _, err = run(capsys, edited(drawn, tmp_path / "unmarked.gds", unmark))
    assert code == 1 and f"no NWell carries a {driver.MARKER} marker" in err


def test_one_marker_removed_fails_the_finger_count(drawn, tmp_path, capsys):
    def unmark_one(layout, top):
        shapes = top.shapes(index(layout, "TEXT.drawing"))
        shapes.erase(next(s for s in shapes.each() if s.is_text() and s.text_string == driver.MARKER))
    code, out, err = run(capsys, edited(drawn, tmp_path / "one_unmarked.gds", unmark_one))
    assert code == 1
    assert "8 output NMOS fingers in the layout, 6 measured bridges" in err
    assert "spread_pct" not in out


def test_bridge_on_one_net_fails(drawn, tmp_path, capsys):
    # join the first tap to its island on Metal1
    def short(layout, top):
        _, tap, island = first_bridge(layout, top)
        top.shapes(index(layout, "Metal1.drawing")).insert(db.Box(tap.left, tap.bottom, island.right, tap.bottom + 300))
    code, _, err = run(capsys, edited(drawn, tmp_path / "short.gds", short))
    assert code == 1 and "lies on one net, PAD, so it is no bridge" in err


def test_bad_limits_fail(drawn, tmp_path, capsys):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = [\n")
    for options, reason in ((("--limits", tmp_path / "none.toml"), "none.toml: file not found"),
                            (("--limits", garbled), "garbled.toml: not valid TOML"),
                            (("--limits", LIMITS, "--row", "ballast_spread_nope"), "unknown limit 'ballast_spread_nope'"),
                            (("--limits", LIMITS, "--row", "toggle_nbal"), "row toggle_nbal has no max")):
        code, out, err = run(capsys, drawn, *options)
        assert code == 2 and reason in err
        assert "spread_pct" not in out


# conductor squares

def test_path_squares_of_a_stepped_line():
    # 10 um at 2 um wide, then 10 um at 1 um wide: 5 + 10 squares, either way round and upright
    line = db.Region(db.Box(0, 0, 10000, 2000)) + db.Region(db.Box(10000, 500, 20000, 1500))
    upright = line.transformed(db.Trans(db.Trans.M45))
    found = (ballast.path_squares(line, db.Point(0, 1000), db.Point(20000, 1000), "line"),
             ballast.path_squares(line, db.Point(20000, 1000), db.Point(0, 1000), "line"),
             ballast.path_squares(upright, db.Point(1000, 0), db.Point(1000, 20000), "line"))
    print(f"stepped line: {found} squares")
    assert found == pytest.approx((15.0, 15.0, 15.0))
    with pytest.raises(ballast.BallastError, match=r"line does not run straight and unbroken from \(0, 1.8\) um"):
        ballast.path_squares(line, db.Point(0, 1800), db.Point(20000, 1800), "line")
    with pytest.raises(ballast.BallastError, match="does not run straight"):
        ballast.path_squares(line, db.Point(0, 1000), db.Point(20000, 1500), "line")


def test_pin_without_straight_path_fails():
    # an L of metal: the pin lies round the corner from the start
    metal = db.Region(db.Box(0, 0, 1000, 10000)) + db.Region(db.Box(0, 9000, 10000, 10000))
    pin = db.Region(db.Box(9000, 9000, 10000, 10000))
    print("pin round the corner, then straight ahead")
    with pytest.raises(ballast.BallastError, match="no straight run of metal leads from \\(0.5, 1\\) um"):
        ballast.pin_path(metal, pin, db.Point(500, 1000), "metal")
    assert ballast.pin_path(metal, pin, db.Point(500, 9500), "metal") == db.Point(9000, 9500)


# the bench form

def test_one_corner_prints_its_figure_as_a_bench_does(drawn, capsys):
    code, out, _ = run(capsys, drawn, "--limits", LIMITS, "--row", ROW, "--corner", "ff")
    assert code == 0
    assert re.findall(r"^npbal_spread_pct = (\S+)$", out, re.M) == ["0.0000"]
    assert "ballast: ff at rsh_nwell" in out and "ballast: tt at" not in out and "ballast: ss at" not in out


def test_unknown_corner_fails(drawn, capsys):
    code, _, err = run(capsys, drawn, "--limits", LIMITS, "--row", ROW, "--corner", "nocorner")
    assert code == 2 and "unknown corner 'nocorner'" in err


def test_netlist_must_hold_one_bridge_per_finger(drawn, tmp_path, capsys):
    bridges = [f"XRB{k} DRN{k} PAD IOVSS {driver.MARKER} w=6u l=1u" for k in range(8)]
    whole = tmp_path / "whole.spice"
    whole.write_text("\n".join([".subckt kuio_drv_npbal PAD PGATE NGATE IOVDD IOVSS", *bridges, ".ends"]) + "\n")
    code, out, _ = run(capsys, drawn, "--limits", LIMITS, "--row", ROW, "--corner", "tt", "--netlist", whole)
    assert code == 0 and f"holds 8 {driver.MARKER} bridges" in out

    # a netlist whose drains were merged into PAD, as Magic's is, holds none
    short = tmp_path / "short.spice"
    short.write_text("\n".join([".subckt kuio_drv_npbal PAD PGATE NGATE IOVDD IOVSS", *bridges[:7], ".ends"]) + "\n")
    code, _, err = run(capsys, drawn, "--limits", LIMITS, "--row", ROW, "--corner", "tt", "--netlist", short)
    assert code == 1 and "holds 7 kuio_nwbal bridges, not one for each of the 8" in err
    code, _, err = run(capsys, drawn, "--limits", LIMITS, "--row", ROW, "--netlist", tmp_path / "missing.spice")
    assert code == 2 and "cannot read the netlist" in err
