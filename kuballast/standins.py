# Logic and arcs stand-ins

from __future__ import annotations

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from kuballast import kit, nwell_lvs, spec
from kuballast.characterize import blocks, decks, function, ngspice
from kuballast.views import libtables

# hold a driven output within this share of the supply from its rail
LOGIC_MARGIN = 0.1

# Pull a floating output to each rail through this resistor for HALF_WINDOW_NS.
# It shifts a driven PAD by its output resistance over 10 kOhm (well under 1 %),
# and lets PAD's own capacitance of up to 1 pF settle in four time constants.
LOGIC_PULL_OHM = 10e3
HALF_WINDOW_NS = 40.0
LOGIC_RAMP_NS = 0.5
LOGIC_MOVES_PER_DECK = 3

# hold each figure to the bounds of signoff's arcs check
DELAY_SHARE = 0.05
DELAY_FLOOR_NS = 0.002
FACTOR = 1.35

# move the inputs at EDGE_NS, and let PAD settle within WINDOW_NS
EDGE_NS = 1.0
WINDOW_NS = 20.0
HOLD_RELEASE_NS = 0.5
SETTLED_SHARE = 0.02

# A disabled driver's delay ends when its current into a 10 kOhm resistor to
# mid-rail falls to half the value it drove before the move. The pull must carry
# nearly the whole nominal current first, or PAD was not driven.
DISABLE_PULL_OHM = 10e3
DISABLE_HALF = 0.5
DRIVEN_SHARE = 0.9

# Step a disable deck at 2 ps at most, for a few ns after the input ramp: its
# current falls from 80 to 20 % in about 40 ps at ff, which 20 ps steps
# measured 3 ps short.
DISABLE_STEP_NS = 0.002
DISABLE_WINDOW_NS = 4.0

# charge PAD in Z by a ramp of this length; its current at the window's end must be small
PAD_RAMP_NS = 2.0
FLOATING_SHARE = 0.05

# step the other arc decks at 20 ps at most
TRANSIENT_OPTIONS = "method=gear reltol=1e-4"
TRANSIENT = "tran 1p {stop:g}n 0 {step:g}n"
ARC_STEP_NS = 0.02

# take long steps in the logic walk, which samples only settled levels
LOGIC_STEP_NS = 0.5

# solve leakage with small gmin and abstol, because a state draws tens of pW
LEAKAGE_OPTIONS = "gmin=1e-15 abstol=1e-15"

THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


class StandinError(Exception):
    pass


def say(line: str = "") -> None:
    print(line, flush=True)


# describe the cell by its Liberty, own netlist and signoff entry

@dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    power: str
    ground: str
    functions: dict[str, function.Node]
    three_state: dict[str, function.Node]
    legal_states: tuple[tuple[tuple[str, int], ...], ...]
    volts: float
    thresholds: dict[str, float]

    def level(self, output: str, state: dict[str, int]) -> int | None:
        """An output's level in a state, or None where it floats."""
        node = self.three_state.get(output)
        if node is not None and function.evaluate(node, state):
            return None
        return function.evaluate(self.functions[output], state)

    def ramp_ns(self, slew_ns: float, rises: bool) -> float:
        """Length of a straight input ramp whose slew thresholds lie slew_ns apart."""
        edge = "rise" if rises else "fall"
        share = (self.thresholds[f"slew_upper_threshold_pct_{edge}"]
                 - self.thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
        return slew_ns / share


def _text(value) -> str:
    return str(getattr(value, "value", value)).strip('"')


def netlist_ports(netlist: Path, name: str) -> tuple[str, ...]:
    if not netlist.is_file():
        raise StandinError(f"{netlist}: no such netlist; 'make own_extract' writes it")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", netlist.read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise StandinError(f"{netlist}: no .subckt {name}")
    return tuple(match.group(1).split())


def legal_node(name: str, config: Path) -> function.Node | None:
    """The legal input states that the cell's signoff entry allows, or None for every state."""
    document = spec.read_toml(config, StandinError)
    entries = [entry for entry in document.get("cell", []) if entry.get("name") == name]
    text = entries[0].get("legal") if len(entries) == 1 else None
    if text is None:
        return None
    try:
        return function.parse(text)
    except function.FunctionError as error:
        raise StandinError(f"{config}: legal of {name}: {error}") from None


def library_thresholds(path: Path) -> dict[str, float]:
    text = path.read_text()
    found = {}
    for key in THRESHOLDS:
        match = re.search(rf"^\s*{key}\s*:\s*([-+0-9.eE]+)\s*;", text, re.MULTILINE)
        if match is None:
            raise StandinError(f"{path} gives no {key}")
        found[key] = float(match.group(1))
    return found


def library_voltage(path: Path, pin: str) -> float:
    match = re.search(rf"^\s*voltage_map\s*\(\s*{re.escape(pin)}\s*,\s*([-+0-9.eE]+)\s*\)\s*;",
                      path.read_text(), re.MULTILINE)
    if match is None:
        raise StandinError(f"{path} has no voltage_map for {pin}")
    return float(match.group(1))


def load(name: str, liberty_path: Path, corner: spec.Corner, config: Path) -> tuple[Cell, libtables.CellData]:
    """The cell at one corner, after checking that its Liberty, netlist and corner agree."""
    library = libtables.load(liberty_path)
    data = libtables.cell(library, name)
    if abs(library.temperature - corner.temp) > 1e-6:
        raise StandinError(f"{liberty_path} is at {library.temperature:g} C, corner {corner.name} at {corner.temp:g} C")

    # take the supplies from the pg_pins, and put the power pin at the corner's vddio
    kinds = {_text(pg.args[0]): _text(pg.get("pg_type", "")) for pg in library.groups[name].get_groups("pg_pin")
             if pg.args}
    powers = [pin for pin, kind in kinds.items() if kind == "primary_power"]
    grounds = [pin for pin, kind in kinds.items() if kind == "primary_ground"]
    if len(powers) != 1 or len(grounds) != 1:
        raise StandinError(f"{liberty_path}: {name} must have one primary_power and one primary_ground pg_pin")
    volts = library_voltage(liberty_path, powers[0])
    if abs(volts - corner.vddio) > 1e-6:
        raise StandinError(f"{liberty_path} maps {powers[0]} to {volts:g} V, but vddio of corner {corner.name} "
                           f"is {corner.vddio:g} V")

    # count the timing groups, because the reader keeps one for each pair of pins and type
    groups = [timing for pin in library.groups[name].get_groups("pin") for timing in pin.get_groups("timing")]
    if len(groups) != len(data.timing) + len(data.tristate_timing) or data.constraints:
        raise StandinError(f"{liberty_path}: {name} has {len(groups)} timing groups, of which this check can judge "
                           f"only one combinational or three-state group for each pair of pins, and no constraint")
    if any(timing.get("when") is not None for timing in groups):
        raise StandinError(f"{liberty_path}: {name} has a timing group with a when condition, "
                           f"which this check cannot judge")

    # match the pins with the ports of the own netlist
    netlist = nwell_lvs.own_netlist_path(name, config)
    ports = netlist_ports(netlist, name)
    pins = set(data.directions) | set(kinds)
    if set(ports) != pins:
        raise StandinError(f"{netlist} gives {name} the ports {list(ports)}, {liberty_path} the pins {sorted(pins)}")
    inputs = tuple(p for p in ports if data.directions.get(p) == "input")
    outputs = tuple(p for p in ports if p in data.functions)
    if not inputs or not outputs:
        raise StandinError(f"{liberty_path}: {name} needs inputs and an output with a function")

    # parse the functions and walk the legal states
    try:
        functions = {out: function.parse(data.functions[out]) for out in outputs}
        three_state = {out: function.parse(data.three_state[out]) for out in outputs if out in data.three_state}
        for out, node in [*functions.items(), *three_state.items()]:
            stray = [pin for pin in function.pins(node) if pin not in inputs]
            if stray:
                raise StandinError(f"{liberty_path}: function of {out} names {stray}, which are no inputs")
    except function.FunctionError as error:
        raise StandinError(f"{liberty_path}: {name}: {error}") from None
    legal = legal_node(name, config)
    states = tuple(tuple(state.items()) for state in function.states(list(inputs))
                   if legal is None or function.evaluate(legal, state))
    if not states:
        raise StandinError(f"{config}: {name} has no legal input state")
    return Cell(name, netlist, ports, inputs, outputs, powers[0], grounds[0], functions, three_state, states,
                volts, library_thresholds(liberty_path)), data


# deck text

def bits(state) -> str:
    return "".join(str(value) for _, value in state)


def describe(state) -> str:
    return " ".join(f"{pin}={value}" for pin, value in state)


def pwl(points) -> str:
    return "pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in points) + ")"


def instance(cell: Cell, nodes: dict[str, str], tag: str) -> str:
    return f"x{tag} " + " ".join(nodes[port] for port in cell.ports) + f" {cell.name}"


def finish(lines: list[str], analysis: str, measures: list[str], names: list[str]) -> str:
    lines += [".control", analysis, *measures]
    lines += [f'echo "{decks.MARK} {name} $&{name}"' for name in names]
    lines += [f"echo {decks.MARK} end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def place(cell: Cell, tag: str, inputs: dict[str, str], pads: dict[str, str]) -> list[str]:
    """An instance with its own supply; inputs and outputs go to the given nodes."""
    nodes = {**inputs, **pads, cell.power: f"pwr{tag}", cell.ground: "0"}
    return [instance(cell, nodes, tag), f"vpwr{tag} pwr{tag} 0 {cell.volts:g}"]


def input_sources(cell: Cell, tag: str, before, after, at_ns: float, slew_ns: float) -> tuple[dict[str, str], list[str]]:
    """Sources that hold each input at its value before the move and ramp the moving ones at at_ns."""
    nodes, lines = {}, []
    start, end = dict(before), dict(after)
    for pin in cell.inputs:
        node = f"{pin.lower()}{tag}"
        nodes[pin] = node
        first, last = start[pin] * cell.volts, end[pin] * cell.volts
        if start[pin] == end[pin]:
            lines.append(f"v{node} {node} 0 {first:g}")
        else:
            ramp = cell.ramp_ns(slew_ns, end[pin] > start[pin])
            lines.append(f"v{node} {node} 0 {pwl([(0, first), (at_ns, first), (at_ns + ramp, last)])}")
    return nodes, lines


# logic

def euler_walk(count: int) -> list[int]:
    """A closed walk through every ordered pair of distinct states, each once."""
    unused = {i: [j for j in range(count) if j != i] for i in range(count)}
    stack, walk = [0], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def logic_deck(cell: Cell, corner: spec.Corner, models: kit.SpiceModels, states: list) -> tuple[str, list[str]]:
    """One instance walked through the given states, each output pulled high and then low in every state."""
    volts, window = cell.volts, 2 * HALF_WINDOW_NS
    walk = " -> ".join(bits(state) for state in states)
    lines = blocks.header(f"{cell.name} at {corner.name}: logic walk {walk} of {', '.join(cell.inputs)}",
                          corner, cell.netlist, models)

    # drive each input through the walk, one move a window
    nodes = {}
    for pin in cell.inputs:
        node = f"in_{pin.lower()}"
        nodes[pin] = node
        values = [dict(state)[pin] * volts for state in states]
        points = [(0.0, values[0])]
        for k in range(1, len(states)):
            if values[k] != values[k - 1]:
                points += [(k * window, values[k - 1]), (k * window + LOGIC_RAMP_NS, values[k])]
        lines.append(f"v{node} {node} 0 {pwl(points)}")

    # pull each output to IOVDD for the first half of every window and to ground for the second
    pull = [(0.0, volts)]
    for k in range(len(states)):
        middle, end = k * window + HALF_WINDOW_NS, (k + 1) * window
        pull += [(middle, volts), (middle + 0.1, 0.0), (end, 0.0), (end + 0.1, volts)]
    lines.append(f"vpull pull 0 {pwl(pull)}")
    pads = {out: f"out_{out.lower()}" for out in cell.outputs}
    lines += place(cell, "0", nodes, pads)
    lines += [f"rpull_{out.lower()} {node} pull {LOGIC_PULL_OHM:g}" for out, node in pads.items()]
    lines.append(f".option {TRANSIENT_OPTIONS}")

    # sample each output a nanosecond before the pull turns
    measures, names = [], []
    for k in range(len(states)):
        for out, node in pads.items():
            for half, at in (("h", k * window + HALF_WINDOW_NS - 1), ("l", (k + 1) * window - 1)):
                name = f"{half}{k}_{out.lower()}"
                measures.append(f"meas tran {name} find v({node}) at={at:g}n")
                names.append(name)
    return finish(lines, TRANSIENT.format(stop=len(states) * window, step=LOGIC_STEP_NS), measures, names), names


def check_logic(cell: Cell, states: list, values: dict[str, float],
                moved_from: list) -> tuple[list[str], list[str]]:
    """Report lines of every sampled state, and the misses among them."""
    volts, margin = cell.volts, LOGIC_MARGIN * cell.volts
    lines, misses = [], []
    for k, state in enumerate(states):
        for out in cell.outputs:
            high, low = values[f"h{k}_{out.lower()}"], values[f"l{k}_{out.lower()}"]
            expected = cell.level(out, dict(state))
            if expected is None:
                want, good = "Z", high >= volts - margin and low <= margin
            else:
                want = f"{expected}"
                good = all(abs(v - expected * volts) <= margin for v in (high, low))
            origin = f"from {describe(moved_from[k])}" if moved_from[k] is not None else "at start"
            line = (f"{describe(state)} ({origin}): {out} due {want}, {high:.3f} V pulled up, "
                    f"{low:.3f} V pulled down: {'ok' if good else 'MISS'}")
            lines.append(line)
            if not good:
                misses.append(line)
    return lines, misses


def run_logic(cell: Cell, corner: spec.Corner, models: kit.SpiceModels, work: Path, jobs: int) -> list[str]:
    states = list(cell.legal_states)
    walk = [states[k] for k in euler_walk(len(states))]
    moves = len(walk) - 1
    say(f"walking {len(states)} legal states and {moves} moves of {', '.join(cell.inputs)} "
        f"with a {LOGIC_PULL_OHM / 1e3:g} kOhm pull on {', '.join(cell.outputs)}")

    # split the walk into decks that share the workers, each starting where the last one ended
    segments = [walk[k:k + LOGIC_MOVES_PER_DECK + 1] for k in range(0, max(moves, 1), LOGIC_MOVES_PER_DECK)]
    runs, origins = [], []
    for n, segment in enumerate(segments):
        deck, names = logic_deck(cell, corner, models, segment)
        name = f"{cell.name}.{corner.name}.logic{n}"
        runs.append(ngspice.Run(name, work / name, deck, decks.spiceinit(models), tuple(names)))
        origins.append([None, *segment[:-1]])
    results = ngspice.run_all(runs, jobs, say)
    misses = []
    for run, segment, origin in zip(runs, segments, origins):
        lines, found = check_logic(cell, segment, results[run.name].values, origin)
        for line in lines:
            say(f"  {line}")
        misses += found
    return misses


# arcs

@dataclass(frozen=True)
class Move:
    """One input move at one grid point, and how PAD is loaded for it."""
    kind: str                    # "data", "enable", "disable"
    output: str
    before: tuple[tuple[str, int], ...]
    after: tuple[tuple[str, int], ...]
    slew_ns: float
    load_pf: float

    @property
    def moved(self) -> tuple[str, ...]:
        after = dict(self.after)
        return tuple(pin for pin, value in self.before if after[pin] != value)

    def run_name(self, cell: str, corner: str) -> str:
        return f"{cell}.{corner}.{self.kind}.{bits(self.before)}-{bits(self.after)}.{self.slew_ns:g}ns.{self.load_pf:g}pF"


def candidates(cell: Cell, kind: str, related: str, output: str, edge: str, slew_ns: float,
               load_pf: float) -> list[Move]:
    """The legal moves that make one arc; signoff takes the slowest of them."""
    rises = edge == "rise"
    found = []
    for before in cell.legal_states:
        for after in cell.legal_states:
            if dict(before)[related] == dict(after)[related]:
                continue
            first, then = cell.level(output, dict(before)), cell.level(output, dict(after))
            if kind == "combinational":
                wanted = first == (0 if rises else 1) and then == (1 if rises else 0)
                move_kind = "data"
            elif kind == "three_state_enable":
                wanted = first is None and then == (1 if rises else 0)
                move_kind = "enable"
            elif kind == "three_state_disable":
                wanted = first == (0 if rises else 1) and then is None
                move_kind = "disable"
            else:
                raise StandinError(f"{cell.name}: cannot judge a timing group of type {kind}")
            if wanted:
                found.append(Move(move_kind, output, before, after, slew_ns, load_pf))
    return found


def edge_deck(cell: Cell, corner: spec.Corner, models: kit.SpiceModels, move: Move) -> tuple[str, list[str]]:
    """One instance making one move into the load, with each moving input as a trigger."""
    volts, thresholds = cell.volts, cell.thresholds
    before, after = dict(move.before), dict(move.after)
    title = (f"{cell.name} at {corner.name}: {move.kind} move {describe(move.before)} to {describe(move.after)}, "
             f"{move.slew_ns:g} ns input slew, {move.load_pf:g} pF on {move.output}")
    lines = blocks.header(title, corner, cell.netlist, models)
    nodes, sources = input_sources(cell, "", move.before, move.after, EDGE_NS, move.slew_ns)
    lines += sources
    pad = f"out_{move.output.lower()}"
    pads = {out: f"out_{out.lower()}" for out in cell.outputs}
    lines += place(cell, "0", nodes, pads)
    end = EDGE_NS + WINDOW_NS
    measures, names = [], []

    def meas(name: str, text: str) -> None:
        measures.append(f"meas tran {name} {text}")
        names.append(name)

    def triggers(into: str, value: str, direction: str) -> None:
        for pin in move.moved:
            pin_rises = after[pin] > before[pin]
            edge = "rise" if pin_rises else "fall"
            level = thresholds[f"input_threshold_pct_{edge}"] / 100 * volts
            meas(f"d_{pin.lower()}", f"trig v({nodes[pin]}) val={level:g} td={EDGE_NS:g}n {edge}=1 "
                                     f"targ {into} val={value} td={EDGE_NS:g}n {direction}")

    if move.kind in ("data", "enable"):
        lines.append(f"cload {pad} 0 {move.load_pf:g}p")
        target = cell.level(move.output, after)
        edge = "rise" if target else "fall"
        if move.kind == "enable":
            # hold the floating output at the other rail until just before the move
            release = EDGE_NS - HOLD_RELEASE_NS
            lines += [f"shold {pad} hold release 0 swhold", f"vhold hold 0 {(1 - target) * volts:g}",
                      f"vrelease release 0 {pwl([(0, 1), (release, 1), (release + 0.01, 0)])}",
                      ".model swhold sw vt=0.5 vh=0 ron=1 roff=1e12"]
        half = thresholds[f"output_threshold_pct_{edge}"] / 100 * volts
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100 * volts
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100 * volts
        first, second = (lower, upper) if target else (upper, lower)
        triggers(f"v({pad})", f"{half:g}", f"{edge}=1")
        meas("slew", f"trig v({pad}) val={first:g} td={EDGE_NS:g}n {edge}=1 "
                     f"targ v({pad}) val={second:g} td={EDGE_NS:g}n {edge}=1")
        meas("start", f"find v({pad}) at={EDGE_NS:g}n")
        meas("settled", f"find v({pad}) at={end:g}n")
        meas("supplied", f"integ i(vpwr0) from={EDGE_NS:g}n to={end:g}n")
    else:
        # sense the driver's current into the load and a resistor to mid-rail
        lines += [f"vsense {pad} load 0", f"cload load 0 {move.load_pf:g}p",
                  f"rpull load mid {DISABLE_PULL_OHM:g}", f"vmid mid 0 {volts / 2:g}"]
        source = cell.level(move.output, before)
        edge = "rise" if source == 0 else "fall"
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
        meas("driven", f"find i(vsense) at={EDGE_NS:g}n")
        measures += [f"let half = driven * {DISABLE_HALF:g}", f"let upper = driven * {upper:g}",
                     f"let lower = driven * {lower:g}"]
        triggers("i(vsense)", "$&half", "cross=1")
        meas("slew", f"trig i(vsense) val=$&upper td={EDGE_NS:g}n cross=1 "
                     f"targ i(vsense) val=$&lower td={EDGE_NS:g}n cross=1")
    lines.append(f".option {TRANSIENT_OPTIONS}")
    if move.kind == "disable":
        ramp = max(cell.ramp_ns(move.slew_ns, after[pin] > before[pin]) for pin in move.moved)
        analysis = TRANSIENT.format(stop=EDGE_NS + ramp + DISABLE_WINDOW_NS, step=DISABLE_STEP_NS)
    else:
        analysis = TRANSIENT.format(stop=end + 1, step=ARC_STEP_NS)
    return finish(lines, analysis, measures, names), names


def capacitance_deck(cell: Cell, corner: spec.Corner, models: kit.SpiceModels, slew_ns: float,
                     load_pf: float) -> tuple[str, list[str], list[tuple[str, str, str]]]:
    """Charge into each input over its single-pin legal moves, and into each output ramped in Z."""
    volts = cell.volts
    lines = blocks.header(f"{cell.name} at {corner.name}: charge over swing of every pin, {slew_ns:g} ns input "
                          f"slew, {load_pf:g} pF on the outputs", corner, cell.netlist, models)
    measures, names, parts = [], [], []
    back = EDGE_NS + WINDOW_NS
    end = back + WINDOW_NS
    count = 0
    for pin in cell.inputs:
        for before in cell.legal_states:
            after = {**dict(before), pin: 1 - dict(before)[pin]}
            if dict(before)[pin] == 1 or tuple(after.items()) not in cell.legal_states:
                continue

            # ramp the pin up and back down with the other inputs held
            tag = f"{count}"
            count += 1
            nodes = {p: f"{p.lower()}{tag}" for p in cell.inputs}
            up, down = cell.ramp_ns(slew_ns, True), cell.ramp_ns(slew_ns, False)
            swing = pwl([(0, 0), (EDGE_NS, 0), (EDGE_NS + up, volts), (back, volts), (back + down, 0)])
            for p in cell.inputs:
                value = swing if p == pin else f"{dict(before)[p] * volts:g}"
                lines.append(f"v{nodes[p]} {nodes[p]} 0 {value}")
            pads = {out: f"out{tag}_{out.lower()}" for out in cell.outputs}
            lines += place(cell, tag, nodes, pads)
            lines += [f"cload{tag}_{out.lower()} {node} 0 {load_pf:g}p" for out, node in pads.items()]
            for direction, start, stop in (("rise", EDGE_NS, back), ("fall", back, end)):
                name = f"q{tag}_{direction}"
                measures.append(f"meas tran {name} integ i(v{nodes[pin]}) from={start:g}n to={stop:g}n")
                names.append(name)
                parts.append((pin, direction, name))

    # ramp each three-state output up and down by a source, in a state that leaves it floating
    for out in cell.outputs:
        floating = [state for state in cell.legal_states if cell.level(out, dict(state)) is None]
        if not floating:
            continue
        tag = f"{count}"
        count += 1
        nodes = {p: f"{p.lower()}{tag}" for p in cell.inputs}
        lines += [f"v{nodes[p]} {nodes[p]} 0 {value * volts:g}" for p, value in floating[0]]
        pads = {o: f"out{tag}_{o.lower()}" for o in cell.outputs}
        lines += place(cell, tag, nodes, pads)
        node = pads[out]
        force = pwl([(0, 0), (EDGE_NS, 0), (EDGE_NS + PAD_RAMP_NS, volts), (back, volts), (back + PAD_RAMP_NS, 0)])
        lines.append(f"vforce{tag} {node} 0 {force}")
        for direction, start, stop in (("rise", EDGE_NS, back), ("fall", back, end)):
            name = f"q{tag}_{direction}"
            measures += [f"meas tran {name} integ i(vforce{tag}) from={start:g}n to={stop:g}n",
                         f"meas tran i{tag}_{direction} find i(vforce{tag}) at={stop:g}n"]
            names += [name, f"i{tag}_{direction}"]
            parts.append((out, direction, name))
    lines.append(f".option {TRANSIENT_OPTIONS}")
    return finish(lines, TRANSIENT.format(stop=end + 1, step=ARC_STEP_NS), measures, names), names, parts


def leakage_deck(cell: Cell, corner: spec.Corner, models: kit.SpiceModels) -> tuple[str, list[str]]:
    """Static currents of every legal state, outputs open."""
    lines = blocks.header(f"{cell.name} at {corner.name}: static power in every legal state", corner, cell.netlist,
                          models)
    names, measures = [], []
    for k, state in enumerate(cell.legal_states):
        nodes = {pin: f"{pin.lower()}{k}" for pin in cell.inputs}
        lines += [f"v{nodes[pin]} {nodes[pin]} 0 {value * cell.volts:g}" for pin, value in state]
        lines += place(cell, f"{k}", nodes, {out: f"out{k}_{out.lower()}" for out in cell.outputs})
        measures.append(f"let p{k} = -{cell.volts:g} * (i(vpwr{k})"
                        + "".join(f" + {value:d} * i(v{nodes[pin]})" for pin, value in state) + ")")
        names.append(f"p{k}")
    lines.append(f".option {LEAKAGE_OPTIONS}")
    return finish(lines, "op", measures, names), names


@dataclass(frozen=True)
class Figure:
    what: str
    simulated: float
    liberty: float
    unit: str
    bound: str                   # "timing" or "factor"
    detail: str = ""

    @property
    def ratio(self) -> float:
        return self.liberty / self.simulated if self.simulated else math.inf

    @property
    def passes(self) -> bool:
        if self.bound == "timing":
            return abs(self.liberty - self.simulated) <= max(DELAY_SHARE * abs(self.simulated), DELAY_FLOOR_NS)
        return self.simulated > 0 and self.liberty > 0 and 1 / FACTOR <= self.ratio <= FACTOR

    def line(self) -> str:
        bound = f"5 % or {DELAY_FLOOR_NS * 1e3:g} ps" if self.bound == "timing" else f"factor {FACTOR:g}"
        return (f"{self.what:<46} {self.simulated:11.6g} {self.unit:<3} Liberty {self.liberty:11.6g} {self.unit:<3} "
                f"ratio {self.ratio:7.4f} ({bound}) {'ok' if self.passes else 'MISS'}")


@dataclass(frozen=True)
class Point:
    slew_ns: float
    load_pf: float
    where: str


def middle(table: libtables.Table, what: str) -> tuple[Point, float]:
    """A table's middle point, and its value there."""
    if not table.index_1 or not table.index_2:
        raise StandinError(f"{what}: the table needs both an input slew and a load index")
    i, j = len(table.index_1) // 2, len(table.index_2) // 2
    where = (f"input slew {table.index_1[i]:g} ns (index_1 point {i + 1} of {len(table.index_1)}), "
             f"load {table.index_2[j]:g} pF (index_2 point {j + 1} of {len(table.index_2)})")
    return Point(table.index_1[i], table.index_2[j], where), table.values[i][j]


@dataclass(frozen=True)
class Request:
    """One Liberty table entry and the moves that re-simulate it."""
    what: str
    related: str
    quantity: str                # "delay", "transition"
    moves: tuple[Move, ...]
    liberty: float
    point: Point


def timing_requests(cell: Cell, data: libtables.CellData) -> list[Request]:
    groups = [((related, out, "combinational"), tables) for (related, out), tables in data.timing.items()]
    groups += list(data.tristate_timing.items())
    requests = []
    for (related, out, kind), tables in groups:
        if out not in cell.outputs or related not in cell.inputs:
            raise StandinError(f"{cell.name}: timing group from {related} to {out} joins no input to an output")
        for table_name, table in tables.items():
            match = re.fullmatch(r"(?:cell_(rise|fall))|(?:(rise|fall)_transition)", table_name)
            if match is None:
                raise StandinError(f"{cell.name}: {related} to {out} {kind} holds a {table_name} table, "
                                   f"which this check cannot judge")
            edge = match.group(1) or match.group(2)
            what = f"{related}->{out} {kind} {table_name}"
            point, value = middle(table, what)
            moves = candidates(cell, kind, related, out, edge, point.slew_ns, point.load_pf)
            if not moves:
                raise StandinError(f"{what}: no legal move of {related} makes this arc")
            quantity = "delay" if table_name.startswith("cell_") else "transition"
            requests.append(Request(what, related, quantity, tuple(moves), value, point))
    if not requests:
        raise StandinError(f"{cell.name} has no timing group")
    return requests


def energy_requests(cell: Cell, data: libtables.CellData) -> list[tuple[str, str, Request, Request]]:
    """Each pin's rise and fall energy entries, with the paired data moves that make them."""
    found = []
    for (related, out), tables in data.power.items():
        parts = []
        for edge in ("rise", "fall"):
            table = tables.get(f"{edge}_power")
            if table is None:
                raise StandinError(f"{cell.name}: internal_power of {related} to {out} has no {edge}_power")
            what = f"{related}->{out} {edge}_power"
            point, value = middle(table, what)
            moves = candidates(cell, "combinational", related, out, edge, point.slew_ns, point.load_pf)
            if not moves:
                raise StandinError(f"{what}: no legal move of {related} switches {out} this way")
            parts.append(Request(what, related, "energy", tuple(moves), value, point))
        found.append((related, out, *parts))
    return found


def slowest(request: Request, results: dict[Move, dict[str, float]]) -> tuple[Move, dict[str, float]]:
    """The move of a request with the greatest delay from its pin, as signoff takes it."""
    key = f"d_{request.related.lower()}"
    move = max(request.moves, key=lambda m: results[m][key])
    return move, results[move]


def edge_checks(cell: Cell, move: Move, values: dict[str, float]) -> None:
    """Fail a run whose output did not start or end where the move puts it."""
    volts = cell.volts
    where = f"{move.kind} move {describe(move.before)} to {describe(move.after)}"
    if move.kind == "disable":
        nominal = volts / 2 / DISABLE_PULL_OHM
        if abs(values["driven"]) < DRIVEN_SHARE * nominal:
            raise StandinError(f"{where}: {move.output} drives {abs(values['driven']) * 1e6:.1f} uA into the pull "
                               f"before the move, short of {DRIVEN_SHARE:.0%} of {nominal * 1e6:.1f} uA")
        return
    target = cell.level(move.output, dict(move.after))
    start = (1 - target) * volts
    if abs(values["start"] - start) > LOGIC_MARGIN * volts:
        raise StandinError(f"{where}: {move.output} is {values['start']:.3f} V before the move, not at {start:g} V")
    if abs(values["settled"] - target * volts) > SETTLED_SHARE * volts:
        raise StandinError(f"{where}: {move.output} is {values['settled']:.3f} V {WINDOW_NS:g} ns after the move, "
                           f"short of {target * volts:g} V")


@dataclass
class Simulation:
    """What the stand-in's own decks found at one corner."""
    edges: dict[Move, dict[str, float]]
    charges: dict[str, list[float]]
    leakage_w: dict[tuple[tuple[str, int], ...], float]


def simulate_arcs(cell: Cell, data: libtables.CellData, corner: spec.Corner, models: kit.SpiceModels, work: Path,
                  jobs: int) -> Simulation:
    timing = timing_requests(cell, data)
    energy = energy_requests(cell, data)
    points = sorted({request.point.where for request in timing}
                    | {part.point.where for *_, rise, fall in energy for part in (rise, fall)})
    for where in points:
        say(f"grid point: {where}")

    # write one deck for each distinct move, one for the pin capacitances and one for leakage
    init = decks.spiceinit(models)
    moves = sorted({move for request in timing for move in request.moves}
                   | {move for *_, rise, fall in energy for part in (rise, fall) for move in part.moves},
                   key=lambda m: m.run_name(cell.name, corner.name))
    runs = {}
    for move in moves:
        name = move.run_name(cell.name, corner.name)
        deck, names = edge_deck(cell, corner, models, move)
        runs[move] = ngspice.Run(name, work / name, deck, init, tuple(names))
    point = timing[0].point
    cap_name = f"{cell.name}.{corner.name}.capacitance"
    deck, cap_names, parts = capacitance_deck(cell, corner, models, point.slew_ns, point.load_pf)
    cap_run = ngspice.Run(cap_name, work / cap_name, deck, init, tuple(cap_names))
    leak_name = f"{cell.name}.{corner.name}.leakage"
    deck, leak_names = leakage_deck(cell, corner, models)
    leak_run = ngspice.Run(leak_name, work / leak_name, deck, init, tuple(leak_names))
    say(f"capacitances at input slew {point.slew_ns:g} ns with {point.load_pf:g} pF on the outputs")
    results = ngspice.run_all([*runs.values(), cap_run, leak_run], jobs, say)
    edges = {move: results[run.name].values for move, run in runs.items()}
    for move in moves:
        edge_checks(cell, move, edges[move])

    # take each pin's charge over the swing, rising and falling alike
    values = results[cap_name].values
    for key in cap_names:
        if key.startswith("i") and abs(values[key]) * WINDOW_NS * 1e-9 > FLOATING_SHARE * abs(values[f"q{key[1:]}"]):
            raise StandinError(f"{cap_name}: an output draws {abs(values[key]) * 1e6:.3g} uA at the end of its "
                               f"window from the source that holds it in Z, so the cell drives it")
    charges: dict[str, list[float]] = {}
    for pin, _, name in parts:
        charges.setdefault(pin, []).append(abs(values[name]) / cell.volts * 1e12)
    leakage_w = {state: results[leak_name].values[f"p{k}"] for k, state in enumerate(cell.legal_states)}
    return Simulation(edges, charges, leakage_w)


def compare_arcs(cell: Cell, data: libtables.CellData, simulation: Simulation) -> list[Figure]:
    """Every figure of the Liberty that the stand-in judges, beside its own value."""
    figures = []
    for request in timing_requests(cell, data):
        _, found = slowest(request, simulation.edges)
        simulated = found[f"d_{request.related.lower()}"] if request.quantity == "delay" else found["slew"]
        figures.append(Figure(request.what, simulated * 1e9, request.liberty, "ns", "timing"))

    # give each pin half the paired edge's energy from the supply, less leakage and the load's charge
    for related, out, rise, fall in energy_requests(cell, data):
        parts = []
        for request in (rise, fall):
            move, found = slowest(request, simulation.edges)
            supplied = -cell.volts * found["supplied"]
            leak = simulation.leakage_w[move.after] * WINDOW_NS * 1e-9
            load = move.load_pf * 1e-12 * cell.volts ** 2 if request is rise else 0.0
            parts.append(((supplied - leak - load) / len(move.moved) * 1e12, request.liberty))
        detail = (f"rise {parts[0][0]:.6g} pJ (Liberty {parts[0][1]:.6g}), "
                  f"fall {parts[1][0]:.6g} pJ (Liberty {parts[1][1]:.6g}), at {rise.point.where}")
        figures.append(Figure(f"{related}->{out} rise+fall energy", parts[0][0] + parts[1][0],
                              parts[0][1] + parts[1][1], "pJ", "factor", detail))

    for pin, liberty in data.capacitance.items():
        if pin not in simulation.charges:
            raise StandinError(f"{cell.name}: no legal move swings {pin} for its capacitance")
        found = simulation.charges[pin]
        figures.append(Figure(f"{pin} capacitance", sum(found) / len(found), liberty, "pF", "factor"))

    # compare each leakage state of the Liberty with the legal states that its when names
    covered = set()
    for when, liberty in data.leakage_states.items():
        try:
            node = function.parse(when or "1")
            states = [state for state in cell.legal_states if function.evaluate(node, dict(state))]
        except function.FunctionError as error:
            raise StandinError(f"{cell.name}: leakage_power when '{when}': {error}") from None
        if not states:
            raise StandinError(f"{cell.name}: leakage_power when '{when}' names no legal state")
        covered.update(states)
        simulated = sum(simulation.leakage_w[state] for state in states) / len(states) * 1e12
        figures.append(Figure(f"leakage {when or 'default'}", simulated, liberty, "pW", "factor"))
    for state in cell.legal_states:
        if state not in covered:
            figures.append(Figure(f"leakage {function.when(dict(state))}, which the Liberty lacks",
                                  simulation.leakage_w[state] * 1e12, 0.0, "pW", "factor"))
    return figures


# command

COMMANDS = ("logic", "arcs")


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m kuballast.standins",
                                     description="Re-simulate a ballasted driver's logic or Liberty arcs on its "
                                                 "own netlist at every corner.")
    parser.add_argument("command", choices=COMMANDS)
    parser.add_argument("cell")
    parser.add_argument("--liberty", required=True, help="Liberty file of each corner, with {corner} in its name")
    parser.add_argument("--corner", action="append", help="only this corner (may be given again)")
    parser.add_argument("--limits", type=Path, default=Path(spec.DEFAULT_PATH), help="specification with the corners")
    parser.add_argument("--config", type=Path, default=nwell_lvs.CONFIG,
                        help="signoff configuration whose extracted entry names the own netlist")
    parser.add_argument("--work", type=Path, default=Path("build/standins"), help="run folders")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: cores)")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")
    jobs = args.jobs or ngspice.workers()

    start = time.monotonic()
    misses, counted, names = [], 0, []
    try:
        limits = spec.load(args.limits)
        corners = [limits.corner(name) for name in args.corner] if args.corner else limits.corners
        models = kit.spice_models(limits.kit)
        for corner in corners:
            begun = time.monotonic()
            try:
                liberty = Path(args.liberty.format(corner=corner.name))
            except (KeyError, IndexError, ValueError):
                raise StandinError(f"--liberty '{args.liberty}' may hold only {{corner}}") from None
            cell, data = load(args.cell, liberty, corner, args.config)
            say(f"{args.command} {cell.name} at {corner.name} ({corner.process}, vddio {cell.volts:g} V, "
                f"{corner.temp:g} C, rsh_nwell {corner.rsh_nwell:g} Ohm/sq) on {cell.netlist} against {liberty}")
            work = args.work / args.command / corner.name
            if args.command == "logic":
                found = run_logic(cell, corner, models, work, jobs)
                counted += len(cell.legal_states) ** 2 - len(cell.legal_states)
                misses += [f"{corner.name}: {line}" for line in found]
            else:
                simulation = simulate_arcs(cell, data, corner, models, work, jobs)
                figures = compare_arcs(cell, data, simulation)
                for figure in figures:
                    say(f"  {figure.line()}")
                    if figure.detail:
                        say(f"      {figure.detail}")
                counted += len(figures)
                misses += [f"{corner.name}: {figure.line()}" for figure in figures if not figure.passes]
            names.append(corner.name)
            say(f"{args.command} {cell.name} at {corner.name} took {time.monotonic() - begun:.1f} s "
                f"on {jobs} workers")
    except (StandinError, spec.SpecError, kit.KitError, decks.DeckError, ngspice.SimulationError,
            nwell_lvs.LvsError, libtables.LibertyReadError) as error:
        print(f"{args.command}: error: {error}", file=sys.stderr)
        return 1
    took = f"in {time.monotonic() - start:.1f} s on {jobs} workers"
    if misses:
        print(f"{args.command}: {args.cell}: {len(misses)} misses at {', '.join(names)} {took}:", file=sys.stderr)
        for line in misses:
            print(f"  {line}", file=sys.stderr)
        return 1
    what = "moves" if args.command == "logic" else "figures"
    say(f"{args.command}: {args.cell} passes, {counted} {what} at {', '.join(names)} {took}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
