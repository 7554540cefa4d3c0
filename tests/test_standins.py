# Logic and arcs stand-in tests

import copy
import re
from pathlib import Path

import pytest

from kuballast import kit, nwell_lvs, spec, standins
from kuballast.views import libtables

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "standins"
LIMITS = ROOT / "signoff" / "kuio.limits.toml"
SWITCH = "kutest_standin_driver"
SWITCH_LIBERTY = CASES / "kutest_standin_tt.lib"
DRIVER = "kuio_drv_npbal"
DRIVER_LIBERTY = ROOT / "build" / "lib" / "kuio_tt.lib"

# the hand calculation of the switch driver, at input slew 0.4 ns and 10 pF
HAND = {"PGATE->PAD combinational cell_rise": 1.42815, "PGATE->PAD combinational cell_fall": 0.359083,
        "PGATE->PAD three_state_disable fall_transition": 0.129867, "PAD capacitance": 0.7,
        "PGATE capacitance": 0.006, "leakage PGATE&!NGATE": 11984.4}


def write_config(folder: Path, cell: str, netlist: Path, legal: str = "PGATE | !NGATE") -> Path:
    path = folder / f"{cell}.toml"
    path.write_text(f'[[cell]]\nname = "{cell}"\nlegal = "{legal}"\nextracted = "{netlist}"\n')
    return path


def switch_config(folder: Path, variant: str = "driver") -> tuple[str, Path]:
    cell = f"kutest_standin_{variant}"
    return cell, write_config(folder, cell, CASES / f"{cell}.spice")


def run(capsys, folder: Path, command: str, cell: str, liberty, config: Path) -> tuple[int, str, str]:
    code = standins.main([command, cell, "--liberty", str(liberty), "--corner", "tt", "--limits", str(LIMITS),
                          "--config", str(config), "--work", str(folder / "work"), "--jobs", "2"])
    out, err = capsys.readouterr()
    print(out + err)
    return code, out, err


def planted(folder: Path, text: str) -> str:
    """Write a Liberty copy for corner tt, and give its name pattern."""
    (folder / "planted_tt.lib").write_text(text)
    return str(folder / "planted_{corner}.lib")


def edited(old: str, new: str) -> str:
    """The switch driver's Liberty with the first occurrence of one text changed."""
    text = SWITCH_LIBERTY.read_text()
    assert old in text, f"the Liberty holds no '{old}'"
    return text.replace(old, new, 1)


def renamed(cell: str) -> str:
    return SWITCH_LIBERTY.read_text().replace(SWITCH, cell)


def middle_set(text: str, table: str, value: float) -> str:
    """The Liberty text with the middle entry of the first table of that name set to value."""
    start = text.index(f"{table} (")
    lines = text[start:].split("\n")

    # take the second of the three rows that follow the values line
    middle = next(k for k, line in enumerate(lines) if "values (" in line) + 2
    row = lines[middle]
    entries = re.search(r'"([^"]*)"', row).group(1).split(", ")
    entries[len(entries) // 2] = f"{value:g}"
    lines[middle] = row[:row.index('"')] + '"' + ", ".join(entries) + row[row.rindex('"'):]
    return text[:start] + "\n".join(lines)


def test_walk_takes_every_move_once():
    for count in (1, 2, 3, 4):
        walk = standins.euler_walk(count)
        moves = list(zip(walk, walk[1:]))
        print(f"{count} states: walk {walk}")
        assert walk[0] == walk[-1] == 0
        assert sorted(moves) == [(i, j) for i in range(count) for j in range(count) if i != j]


# logic on the ideal-switch driver

def test_logic_passes_on_switch_driver(tmp_path, capsys):
    cell, config = switch_config(tmp_path)
    code, out, _ = run(capsys, tmp_path, "logic", cell, SWITCH_LIBERTY, config)
    assert code == 0
    assert out.count("PAD due Z") == 2 and "MISS" not in out
    assert "passes, 6 moves at tt" in out


@pytest.mark.parametrize("old, new", [('function : "!(PGATE&NGATE)"', 'function : "PGATE&NGATE"'),
                                      ('three_state : "PGATE&!NGATE"', 'three_state : "!PGATE&NGATE"')],
                         ids=["function", "three_state"])
def test_logic_fails_on_wrong_function(tmp_path, capsys, old, new):
    cell, config = switch_config(tmp_path)
    code, _, err = run(capsys, tmp_path, "logic", cell, planted(tmp_path, edited(old, new)), config)
    assert code == 1
    assert "misses at tt" in err and "MISS" in err


def test_logic_fails_on_swapped_gates(tmp_path, capsys):
    # the swapped driver turns both switches on where PAD is due in Z
    cell, config = switch_config(tmp_path, "swapped")
    code, _, err = run(capsys, tmp_path, "logic", cell, planted(tmp_path, renamed(cell)), config)
    assert code == 1
    assert "PGATE=1 NGATE=0" in err and "PAD due Z" in err


# arcs on the ideal-switch driver

@pytest.fixture(scope="module")
def switch(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch")
    cell_name, config = switch_config(folder)
    corner = spec.load(LIMITS).corner("tt")
    cell, data = standins.load(cell_name, SWITCH_LIBERTY, corner, config)
    simulation = standins.simulate_arcs(cell, data, corner, kit.spice_models(), folder / "work", 2)
    return cell, data, simulation


def figures_by_name(cell, data, simulation) -> dict[str, standins.Figure]:
    found = {figure.what: figure for figure in standins.compare_arcs(cell, data, simulation)}
    for figure in found.values():
        print(figure.line())
    return found


def test_arcs_match_hand_calculation(switch):
    figures = figures_by_name(*switch)
    assert len(figures) == 24 and all(figure.passes for figure in figures.values())
    for what, value in HAND.items():
        assert figures[what].liberty == pytest.approx(value, rel=1e-5)
        assert figures[what].simulated == pytest.approx(value, rel=0.01)
    energy = figures["PGATE->PAD rise+fall energy"]
    assert energy.simulated == pytest.approx(0.7e-12 * 3.3 ** 2 / 2 * 1e12, rel=0.03)


def test_arcs_pass_on_switch_driver(tmp_path, capsys):
    cell, config = switch_config(tmp_path)
    code, out, _ = run(capsys, tmp_path, "arcs", cell, SWITCH_LIBERTY, config)
    assert code == 0
    assert "input slew 0.4 ns (index_1 point 2 of 3), load 10 pF (index_2 point 2 of 3)" in out
    assert "passes, 24 figures at tt" in out


def test_planted_wrong_delay_fails(tmp_path, capsys):
    # the first cell_rise is PGATE's combinational one; 10 % more at its middle point misses
    cell, config = switch_config(tmp_path)
    value = HAND["PGATE->PAD combinational cell_rise"] * 1.1
    liberty = planted(tmp_path, middle_set(SWITCH_LIBERTY.read_text(), "cell_rise", value))
    code, _, err = run(capsys, tmp_path, "arcs", cell, liberty, config)
    assert code == 1
    assert "1 misses" in err and "PGATE->PAD combinational cell_rise" in err


def test_pgate_capacitance_over_vdd_fails(tmp_path, capsys):
    # charge over vdd instead of vddio gives 3.3 / 1.2 = 2.75 times the capacitance
    cell, config = switch_config(tmp_path)
    liberty = planted(tmp_path, edited("capacitance : 0.006;", f"capacitance : {0.006 * 3.3 / 1.2:g};"))
    code, _, err = run(capsys, tmp_path, "arcs", cell, liberty, config)
    assert code == 1
    assert "1 misses" in err and "PGATE capacitance" in err


def with_value(data: libtables.CellData, what: str, value: float) -> libtables.CellData:
    """A copy of the cell's data with the figure that what names set to value at the middle point."""
    changed = copy.deepcopy(data)

    def middle(table: libtables.Table, new: float) -> libtables.Table:
        rows = [list(row) for row in table.values]
        rows[len(rows) // 2][len(rows[0]) // 2] = new
        return libtables.Table(table.index_1, table.index_2, tuple(tuple(row) for row in rows))

    if what.endswith(" capacitance"):
        changed.capacitance[what.split()[0]] = value
    elif what.startswith("leakage "):
        changed.leakage_states[what.split()[1]] = value
    elif what.endswith("rise+fall energy"):
        related, out = what.split()[0].split("->")
        tables = changed.power[(related, out)]
        fall = tables["fall_power"].values[1][1]
        tables["rise_power"] = middle(tables["rise_power"], value - fall)
    else:
        pins, kind, name = what.split()
        related, out = pins.split("->")
        tables = changed.timing[(related, out)] if kind == "combinational" else changed.tristate_timing[(related, out, kind)]
        tables[name] = middle(tables[name], value)
    return changed


BOUNDS = [("PGATE->PAD combinational cell_rise", "share", 0.049, True),
          ("PGATE->PAD combinational cell_rise", "share", 0.051, False),
          ("PGATE->PAD combinational cell_rise", "share", -0.049, True),
          ("PGATE->PAD combinational cell_rise", "share", -0.051, False),
          ("NGATE->PAD three_state_disable cell_rise", "ps", 1.9, True),
          ("NGATE->PAD three_state_disable cell_rise", "ps", 2.1, False),
          ("NGATE->PAD three_state_disable cell_rise", "ps", -1.9, True),
          ("NGATE->PAD three_state_disable cell_rise", "ps", -2.1, False)]
BOUNDS += [(what, "factor", factor, abs(factor) < 1.35)
           for what in ("PGATE capacitance", "PAD capacitance", "leakage PGATE&NGATE", "NGATE->PAD rise+fall energy")
           for factor in (1.34, 1.36, -1.34, -1.36)]


@pytest.mark.parametrize("what, kind, step, passes", BOUNDS,
                         ids=[f"{what.replace(' ', '_')}-{kind}{step:+g}" for what, kind, step, _ in BOUNDS])
def test_bounds(switch, what, kind, step, passes):
    cell, data, simulation = switch
    simulated = figures_by_name(cell, data, simulation)[what].simulated

    # put the Liberty just inside or just outside the bound around the stand-in's own value
    if kind == "share":
        value = simulated * (1 + step)
    elif kind == "ps":
        assert standins.DELAY_SHARE * simulated < standins.DELAY_FLOOR_NS, "the figure must lie in the 2 ps range"
        value = simulated + step / 1000
    else:
        value = simulated * step if step > 0 else simulated / -step
    figure = figures_by_name(cell, with_value(data, what, value), simulation)[what]
    print(f"{what}: stand-in {simulated:.6g}, Liberty {value:.6g}: {'ok' if figure.passes else 'MISS'}")
    assert figure.passes == passes


# inputs that are missing or garbled

def test_missing_liberty_fails(tmp_path, capsys):
    cell, config = switch_config(tmp_path)
    code, out, err = run(capsys, tmp_path, "arcs", cell, tmp_path / "absent_{corner}.lib", config)
    assert code == 1
    assert "absent_tt.lib: no such Liberty file" in err and "Traceback" not in out + err


def test_garbled_liberty_fails(tmp_path, capsys):
    cell, config = switch_config(tmp_path)
    text = SWITCH_LIBERTY.read_text()
    (tmp_path / "garbled_tt.lib").write_text(text[:len(text) // 2])
    code, _, err = run(capsys, tmp_path, "logic", cell, tmp_path / "garbled_{corner}.lib", config)
    assert code == 1
    assert "is not a readable Liberty file" in err


def test_missing_netlist_fails(tmp_path, capsys):
    config = write_config(tmp_path, SWITCH, tmp_path / "absent.spice")
    for command in ("logic", "arcs"):
        code, _, err = run(capsys, tmp_path, command, SWITCH, SWITCH_LIBERTY, config)
        assert code == 1
        assert "absent.spice: no such netlist" in err


def test_cell_that_liberty_lacks_fails(tmp_path, capsys):
    config = write_config(tmp_path, "kutest_absent", CASES / f"{SWITCH}.spice")
    code, _, err = run(capsys, tmp_path, "arcs", "kutest_absent", SWITCH_LIBERTY, config)
    assert code == 1
    assert "has no cell kutest_absent" in err


def test_unresolved_measure_fails(tmp_path, capsys):
    # the stuck driver's PAD never falls, so its falling edges leave measures unresolved
    cell, config = switch_config(tmp_path, "stuck")
    code, _, err = run(capsys, tmp_path, "arcs", cell, planted(tmp_path, renamed(cell)), config)
    assert code == 1
    assert "did not resolve" in err and "Traceback" not in err


def test_liberty_of_another_corner_fails(tmp_path, capsys):
    cell, config = switch_config(tmp_path)
    liberty = planted(tmp_path, edited("voltage_map (IOVDD, 3.3);", "voltage_map (IOVDD, 3.6);"))
    code, _, err = run(capsys, tmp_path, "logic", cell, liberty, config)
    assert code == 1
    assert "maps IOVDD to 3.6 V, but vddio of corner tt is 3.3 V" in err


# the real driver at tt, on the own netlist and the Liberty that make writes

def driver_config(folder: Path) -> Path:
    """A configuration that names the driver's own netlist from the project's root, with its legal states."""
    config = ROOT / nwell_lvs.CONFIG
    try:
        netlist = ROOT / nwell_lvs.own_netlist_path(DRIVER, config)
    except nwell_lvs.LvsError as error:
        pytest.fail(str(error))

    # fail, never skip, when make has not built the inputs
    if not netlist.is_file():
        pytest.fail(f"{netlist} is not built; 'make own_extract' writes it")
    if not DRIVER_LIBERTY.is_file() or f"cell ({DRIVER})" not in DRIVER_LIBERTY.read_text():
        pytest.fail(f"{DRIVER_LIBERTY} holds no {DRIVER}; 'make characterize' writes it")
    entry = next(cell for cell in spec.read_toml(config, RuntimeError)["cell"] if cell["name"] == DRIVER)
    return write_config(folder, DRIVER, netlist, entry["legal"])


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver")
    config = driver_config(folder)
    corner = spec.load(LIMITS).corner("tt")
    cell, data = standins.load(DRIVER, DRIVER_LIBERTY, corner, config)
    simulation = standins.simulate_arcs(cell, data, corner, kit.spice_models(), folder / "work", 2)
    return cell, data, simulation


def test_driver_logic_at_tt(tmp_path, capsys):
    config = driver_config(tmp_path)
    code, out, _ = run(capsys, tmp_path, "logic", DRIVER, DRIVER_LIBERTY, config)
    assert code == 0 and "passes, 6 moves at tt" in out


def test_driver_arcs_at_tt(driver):
    cell, data, simulation = driver
    figures = figures_by_name(cell, data, simulation)
    assert [what for what, figure in figures.items() if not figure.passes] == []


def test_driver_pgate_capacitance_over_vdd_fails(driver):
    cell, data, simulation = driver
    corner = spec.load(LIMITS).corner("tt")
    value = data.capacitance["PGATE"]
    print(f"PGATE capacitance {value:g} pF, taken over vdd {value * corner.vddio / corner.vdd:g} pF")
    planted_data = copy.deepcopy(data)
    planted_data.capacitance["PGATE"] = value * corner.vddio / corner.vdd
    figure = figures_by_name(cell, planted_data, simulation)["PGATE capacitance"]
    assert not figure.passes
