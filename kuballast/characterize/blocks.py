# Characterisation of the pad drivers

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from kuballast import kit
from kuballast.characterize import decks, function, grid, ngspice
from kuballast.characterize.cells import BlockSpec
from kuballast.characterize.decks import MARK, DeckError
from kuballast.characterize.measure import (FARAD_TO_PF, JOULE_TO_PJ, LOGIC_MARGIN, SECONDS_TO_NS, WATT_TO_PW,
                                            MeasureError,
                                            PinCapacitance, mean)
from kuballast.spec import Corner


# a driven PAD must carry this share of the pull's nominal current before a disable edge
HELD_CURRENT_FRACTION = 0.9

# a PAD in Z may draw this much from the source that ramps it
FLOATING_CURRENT_A = 1e-4


@dataclass(frozen=True)
class Move:
    """One input move of a block's sequence and what PAD does after it."""
    pins: tuple[str, ...]
    after: tuple[tuple[str, int], ...]
    before_level: int | None
    after_level: int | None

    @property
    def state(self) -> dict[str, int]:
        return dict(self.after)

    @property
    def rises(self) -> bool:
        return self.state[self.pins[0]] == 1


@dataclass(frozen=True)
class Sequence:
    """Input states of a block in time order, one move a window."""
    start: tuple[tuple[str, int], ...]
    moves: tuple[Move, ...]

    def time_ns(self, step: int) -> float:
        return grid.EDGE_START_NS + step * grid.BLOCK_EDGE_WINDOW_NS

    @property
    def stop_ns(self) -> float:
        return self.time_ns(len(self.moves))


@dataclass
class TimingGroup:
    related: str
    output: str
    kind: str
    sense: str
    tables: dict[str, list[list[float]]]


@dataclass
class BlockTables:
    block: BlockSpec
    corner: str
    vdd: float
    level_volts: float
    temp: float
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    groups: list[TimingGroup] = field(default_factory=list)
    power: dict[str, dict[str, list[list[float]]]] = field(default_factory=dict)
    capacitance: dict[str, PinCapacitance] = field(default_factory=dict)
    leakage_pw: list[tuple[dict[str, int], float]] = field(default_factory=list)

    @property
    def cell_leakage_pw(self) -> float:
        return mean([value for _, value in self.leakage_pw])


def level(block: BlockSpec, output: str, state: dict[str, int]) -> int | None:
    """PAD's logic level in a state, or None where it floats."""
    if block.floats(output, state):
        return None
    return function.evaluate(block.functions[output], state)


def _state(block: BlockSpec, values: dict[str, int], what: str) -> dict[str, int]:
    if not function.evaluate(block.legal, values):
        raise DeckError(f"{block.name}: {what} {function.when(values)} is not legal")
    return values


def data_sequence(block: BlockSpec, output: str) -> Sequence:
    """The paired data edge: every input moves together from all low to all high and back."""
    if set(block.inputs) != set(block.together):
        raise DeckError(f"{block.name}: inputs {list(block.inputs)} do not all move together "
                        f"({list(block.together)}), which the data edge needs")
    low = _state(block, {pin: 0 for pin in block.inputs}, "the all-low state")
    high = _state(block, {pin: 1 for pin in block.inputs}, "the all-high state")
    levels = level(block, output, low), level(block, output, high)
    if None in levels or levels[0] == levels[1]:
        raise DeckError(f"{block.name}: {output} is not driven to opposite levels with all inputs low and high")
    pins = tuple(block.inputs)
    return Sequence(tuple(low.items()), (Move(pins, tuple(high.items()), levels[0], levels[1]),
                                          Move(pins, tuple(low.items()), levels[1], levels[0])))


def z_sequence(block: BlockSpec, output: str) -> Sequence:
    """From all high into Z and out to all low, then back: each move flips one pin."""
    if len(block.together) != 2:
        raise DeckError(f"{block.name}: the Z sequence is written for two paired inputs")
    high = {pin: 1 for pin in block.inputs}
    first = [pin for pin in block.together if block.floats(output, {**high, pin: 0})
             and function.evaluate(block.legal, {**high, pin: 0})]
    if len(first) != 1:
        raise DeckError(f"{block.name}: exactly one paired input must take {output} from all high into Z")
    x = first[0]
    y = next(pin for pin in block.together if pin != x)
    states = [high, {**high, x: 0}, {x: 0, y: 0}, {x: 0, y: 1}, high]
    states = [{pin: state[pin] for pin in block.inputs} for state in states]
    moves = []
    for before, after in zip(states, states[1:]):
        _state(block, after, "the Z sequence's state")
        moved = tuple(pin for pin in block.inputs if before[pin] != after[pin])
        moves.append(Move(moved, tuple(after.items()), level(block, output, before), level(block, output, after)))
    kinds = [(m.before_level is None, m.after_level is None) for m in moves]
    if kinds != [(False, True), (True, False), (False, True), (True, False)]:
        raise DeckError(f"{block.name}: the Z sequence does not alternate between driven and Z")
    return Sequence(tuple(states[0].items()), tuple(moves))


def header(title: str, corner: Corner, netlist: Path, models: kit.SpiceModels) -> list[str]:
    diodes = kit.diode_library(models)
    if not kit.BRIDGE_MODEL.is_file():
        raise DeckError(f"{kit.BRIDGE_MODEL} does not exist")
    lines = decks.header(title, corner, netlist, models)
    lines += [f".lib {diodes} {kit.DIODE_SECTION}", f".include {kit.BRIDGE_MODEL}",
              f".param rsh_nwell={corner.rsh_nwell:g}"]
    return lines


def level_volts(block: BlockSpec, corner: Corner) -> float:
    value = getattr(corner, block.level, None)
    if not isinstance(value, float):
        raise DeckError(f"corner {corner.name} has no level '{block.level}' for {block.name}")
    return value


def _instance(block: BlockSpec, ports: list[str], nodes: dict[str, str], tag: str) -> str:
    if sorted(ports) != sorted(block.ports):
        raise DeckError(f"netlist of {block.name} has ports {ports}, the CDL has {list(block.ports)}")
    return f"x{tag} " + " ".join(nodes[port] for port in ports) + f" {block.name}"


def _pwl(sequence: Sequence, pin: str, ramp_ns: float, volts: float) -> str:
    value = dict(sequence.start)[pin]
    points = [(0.0, value)]
    for step, move in enumerate(sequence.moves):
        new = move.state[pin]
        if new != value:
            at = sequence.time_ns(step)
            points += [(at, value), (at + ramp_ns, new)]
            value = new
    return "pwl(" + " ".join(f"{t:g}n {v * volts:g}" for t, v in points) + ")"


def _place(block: BlockSpec, ports, tag: str, sequence: Sequence, ramp_ns: float, volts: float,
           pad_node: str) -> list[str]:
    nodes = {pin: f"{pin.lower()}_{tag}" for pin in block.inputs}
    nodes.update({block.power: f"pwr_{tag}", block.ground: "0"})
    nodes.update({out: pad_node for out in block.outputs})
    lines = [_instance(block, ports, nodes, tag), f"v{block.power.lower()}_{tag} pwr_{tag} 0 {volts:g}"]
    lines += [f"v{pin.lower()}_{tag} {pin.lower()}_{tag} 0 {_pwl(sequence, pin, ramp_ns, volts)}"
              for pin in block.inputs]
    return lines


def _finish(lines: list[str], measures: list[str], stop_ns: float) -> tuple[str, list[str]]:
    names = [m.split()[2] for m in measures]

    # run past the last window, so that a measure at its end lies inside the run
    stop_ns += grid.BLOCK_MAX_STEP_NS * 10
    lines += [f".option {grid.BLOCK_TRANSIENT_OPTIONS}", ".control",
              f"tran {grid.STEP_NS:g}n {stop_ns:g}n 0 {grid.BLOCK_MAX_STEP_NS:g}n", *measures]
    lines += [f'echo "{MARK} {name} $&{name}"' for name in names]
    lines += [f"echo {MARK} end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def _points(slews, loads):
    """Grid points as (instance in its slew's deck, slew index, load index)."""
    for i in range(len(slews)):
        for j in range(len(loads)):
            yield j, i, j


def _edge_measures(name: str, trigger: str, into: str, out: str, rises: bool, start: float, end: float,
                   volts: float) -> list[str]:
    half, lower, upper = (volts * pct / 100 for pct in (grid.DELAY_PCT, grid.SLEW_LOWER_PCT, grid.SLEW_UPPER_PCT))
    outdir = "rise" if rises else "fall"
    first, second = (lower, upper) if rises else (upper, lower)
    td = f"td={start:g}n"
    return [f"meas tran d{name} trig {trigger} val={half:g} {td} {into}=1 targ {out} val={half:g} {td} {outdir}=1",
            f"meas tran s{name} trig {out} val={first:g} {td} {outdir}=1 targ {out} val={second:g} {td} {outdir}=1",
            f"meas tran v{name} find {out} at={end:g}n"]


def data_deck(block: BlockSpec, output: str, corner: Corner, netlist: Path, models: kit.SpiceModels,
              slew_ns: float, loads) -> tuple[str, list[str]]:
    """Both paired data edges at one input slew and every load, one instance a load."""
    volts = level_volts(block, corner)
    sequence = data_sequence(block, output)
    ports = decks.subckt_ports(netlist, block.name)
    lines = header(f"{block.name}.{corner.name}.data: paired data edges into {output} at {slew_ns:g} ns "
                   f"slew at {corner.name}", corner, netlist, models)
    measures = []
    for k, load in enumerate(loads):
        tag = f"{k}"
        lines += _place(block, ports, tag, sequence, grid.full_ramp_ns(slew_ns), volts, f"pad_{tag}")
        lines.append(f"cload_{tag} pad_{tag} 0 {load:g}p")
        for step, move in enumerate(sequence.moves):
            start, end = sequence.time_ns(step), sequence.time_ns(step + 1)
            name = f"{k}{'r' if move.after_level else 'f'}"
            trigger = f"v({move.pins[0].lower()}_{tag})"
            measures += _edge_measures(name, trigger, "rise" if move.rises else "fall", f"v(pad_{tag})",
                                       bool(move.after_level), start, end, volts)
            measures.append(f"meas tran e{name} integ i(v{block.power.lower()}_{tag}) from={start:g}n to={end:g}n")
            measures += [f"meas tran q{name}_{pin.lower()} integ i(v{pin.lower()}_{tag}) from={start:g}n to={end:g}n"
                         for pin in block.inputs]
    return _finish(lines, measures, sequence.stop_ns)


def z_deck(block: BlockSpec, output: str, corner: Corner, netlist: Path, models: kit.SpiceModels,
           slew_ns: float, loads) -> tuple[str, list[str]]:
    """Moves into and out of Z at one input slew and every load: one instance on the load, one on a pull."""
    volts = level_volts(block, corner)
    sequence = z_sequence(block, output)
    ports = decks.subckt_ports(netlist, block.name)
    lines = header(f"{block.name}.{corner.name}.z: moves into and out of Z on {output} at {slew_ns:g} ns "
                   f"slew at {corner.name}", corner, netlist, models)
    lines.append(f"vmid mid 0 {volts / 2:g}")
    held = volts / 2 / grid.DISABLE_PULL_OHM
    lower, upper = grid.SLEW_LOWER_PCT / 100, grid.SLEW_UPPER_PCT / 100
    measures = []
    ramp = grid.full_ramp_ns(slew_ns)
    for k, load in enumerate(loads):

        # leave Z into the load alone
        tag = f"e{k}"
        lines += _place(block, ports, tag, sequence, ramp, volts, f"pad_{tag}")
        lines.append(f"cload_{tag} pad_{tag} 0 {load:g}p")

        # drive a pull to mid-rail through a sensing source, for the disable delay
        pull = f"d{k}"
        lines += _place(block, ports, pull, sequence, ramp, volts, f"pad_{pull}")
        lines += [f"vsense_{pull} pad_{pull} load_{pull} 0", f"cload_{pull} load_{pull} 0 {load:g}p",
                  f"rpull_{pull} load_{pull} mid {grid.DISABLE_PULL_OHM:g}"]

        for step, move in enumerate(sequence.moves):
            start, end = sequence.time_ns(step), sequence.time_ns(step + 1)
            pin = move.pins[0].lower()
            into = "rise" if move.rises else "fall"
            name = f"{k}_{step}"
            measures += [f"meas tran q{name} integ i(v{pin}_{tag}) from={start:g}n to={end:g}n",
                         f"meas tran h{name} find v(pad_{tag}) at={start:g}n"]
            if move.after_level is not None:
                measures += _edge_measures(name, f"v({pin}_{tag})", into, f"v(pad_{tag})",
                                           bool(move.after_level), start, end, volts)
            else:
                sign = 1 if move.before_level else -1
                measures += [f"meas tran i{name} find i(vsense_{pull}) at={start:g}n",
                             f"meas tran z{name} trig v({pin}_{pull}) val={volts / 2:g} td={start:g}n {into}=1 "
                             f"targ i(vsense_{pull}) val={sign * grid.DISABLE_CURRENT_FRACTION * held:g} "
                             f"td={start:g}n cross=1",
                             f"meas tran y{name} trig i(vsense_{pull}) val={sign * upper * held:g} td={start:g}n "
                             f"cross=1 targ i(vsense_{pull}) val={sign * lower * held:g} td={start:g}n cross=1",
                             f"meas tran v{name} find v(pad_{tag}) at={end:g}n"]
    return _finish(lines, measures, sequence.stop_ns)


def leakage_deck(block: BlockSpec, corner: Corner, netlist: Path, models: kit.SpiceModels) -> tuple[str, list[str]]:
    """Static power in every legal input state, PAD open."""
    volts = level_volts(block, corner)
    ports = decks.subckt_ports(netlist, block.name)
    lines = header(f"{block.name}.{corner.name}.leakage: static power in every legal state at {corner.name}",
                   corner, netlist, models)
    names = []
    for k, state in enumerate(block.legal_states()):
        nodes = {pin: f"in{k}_{pin.lower()}" for pin in block.inputs}
        nodes.update({block.power: f"pwr{k}", block.ground: "0"})
        nodes.update({out: f"out{k}_{out.lower()}" for out in block.outputs})
        lines += [_instance(block, ports, nodes, f"{k}"), f"vpwr{k} pwr{k} 0 {volts:g}"]
        lines += [f"vin{k}_{pin.lower()} in{k}_{pin.lower()} 0 {volts * value:g}" for pin, value in state.items()]
        names += [f"i_dd{k}", *[f"i_in{k}_{pin.lower()}" for pin in block.inputs],
                  *[f"o_out{k}_{out.lower()}" for out in block.outputs]]
    lines += [f".option {grid.LEAKAGE_OPTIONS}", ".control", "op"]
    for name in names:
        kind, rest = name[:1], name.split("_", 1)[1]
        if kind == "o":
            lines.append(f"let {name} = v({rest})")
        elif rest.startswith("dd"):
            lines.append(f"let {name} = i(vpwr{rest[2:]})")
        else:
            lines.append(f"let {name} = i(v{rest})")
    lines += [f'echo "{MARK} {name} $&{name}"' for name in names]
    lines += [f"echo {MARK} end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def pad_deck(block: BlockSpec, output: str, corner: Corner, netlist: Path,
             models: kit.SpiceModels) -> tuple[str, list[str]]:
    """Charge into PAD, ramped up and down by a source with the block in Z, for its capacitance."""
    volts = level_volts(block, corner)
    sequence = z_sequence(block, output)
    floating = sequence.moves[0].state
    ports = decks.subckt_ports(netlist, block.name)
    lines = header(f"{block.name}.{corner.name}.pad: {output} capacitance in Z at {corner.name}",
                   corner, netlist, models)
    nodes = {pin: f"in_{pin.lower()}" for pin in block.inputs}
    nodes.update({block.power: "pwr", block.ground: "0", output: "pad"})
    lines += [_instance(block, ports, nodes, "0"), f"vpwr pwr 0 {volts:g}"]
    lines += [f"vin_{pin.lower()} in_{pin.lower()} 0 {volts * value:g}" for pin, value in floating.items()]
    up, window, ramp = grid.EDGE_START_NS, grid.BLOCK_EDGE_WINDOW_NS, grid.PAD_RAMP_NS
    down = up + window
    lines.append(f"vpad pad 0 pwl(0 0 {up:g}n 0 {up + ramp:g}n {volts:g} {down:g}n {volts:g} {down + ramp:g}n 0)")
    measures = [f"meas tran qr integ i(vpad) from={up:g}n to={down:g}n",
                f"meas tran qf integ i(vpad) from={down:g}n to={down + window:g}n",
                f"meas tran iup find i(vpad) at={down:g}n",
                f"meas tran idown find i(vpad) at={down + window:g}n"]
    return _finish(lines, measures, down + window)


# measurement

@dataclass(frozen=True)
class Plan:
    block: BlockSpec
    corner: Corner
    output: str
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]

    @property
    def stem(self) -> str:
        return f"{self.block.name}.{self.corner.name}"


def runs(plan: Plan, netlist: Path, models: kit.SpiceModels, init: str, work: Path) -> list[ngspice.Run]:
    block, corner, output = plan.block, plan.corner, plan.output
    # give each input slew its own decks, so that they share the workers, the longest first
    made = {}
    for i, slew in enumerate(plan.slews_ns):
        made[f"z{i}"] = z_deck(block, output, corner, netlist, models, slew, plan.loads_pf)
    for i, slew in enumerate(plan.slews_ns):
        made[f"data{i}"] = data_deck(block, output, corner, netlist, models, slew, plan.loads_pf)
    made["leakage"] = leakage_deck(block, corner, netlist, models)
    made["pad"] = pad_deck(block, output, corner, netlist, models)
    return [ngspice.Run(f"{plan.stem}.{kind}", Path(work) / f"{plan.stem}.{kind}", deck, init, tuple(names))
            for kind, (deck, names) in made.items()]


def _grid(rows: int, cols: int) -> list[list[float]]:
    return [[0.0] * cols for _ in range(rows)]


def slowest(candidates: list[dict[str, list[list[float]]]], edge: str) -> tuple[list[list[float]], list[list[float]]]:
    """At each grid point, the delay and transition of the candidate with the greatest delay on one edge."""
    if not candidates:
        raise MeasureError("no move to pick the slowest from")
    delay, transition = f"cell_{edge}", f"{edge}_transition"
    rows, cols = len(candidates[0][delay]), len(candidates[0][delay][0])
    picked = _grid(rows, cols), _grid(rows, cols)
    for i in range(rows):
        for j in range(cols):
            best = max(candidates, key=lambda tables: tables[delay][i][j])
            picked[0][i][j], picked[1][i][j] = best[delay][i][j], best[transition][i][j]
    return picked


def leakage(plan: Plan, values: dict[str, float], where: str) -> list[tuple[dict[str, int], float]]:
    """Static power of every legal state, after checking each driven output against the function."""
    block, volts = plan.block, level_volts(plan.block, plan.corner)
    found = []
    for k, state in enumerate(block.legal_states()):
        for out in block.outputs:
            expected = level(block, out, state)
            seen = values[f"o_out{k}_{out.lower()}"]
            if expected is not None and abs(seen - expected * volts) > LOGIC_MARGIN * volts:
                raise MeasureError(f"{where}: {out} is {seen:.3f} V with {function.when(state)}, "
                                   f"but the function gives {expected * volts:g} V")
        power = -volts * values[f"i_dd{k}"]
        for pin, value in state.items():
            power -= volts * value * values[f"i_in{k}_{pin.lower()}"]
        found.append((state, power * WATT_TO_PW))
    return found


def _settled(where: str, seen: float, target: float, volts: float, what: str) -> None:
    if abs(seen - target) > grid.SETTLED_FRACTION * volts:
        raise MeasureError(f"{where}: {what} is {seen:.3f} V, short of {target:g} V")


def measure(plan: Plan, results: dict[str, dict[str, float]]) -> BlockTables:
    """Liberty tables of one block at one corner from its four runs."""
    block, corner, output = plan.block, plan.corner, plan.output
    volts = level_volts(block, corner)
    slews, loads = plan.slews_ns, plan.loads_pf
    rows, cols = len(slews), len(loads)
    tables = BlockTables(block, corner.name, corner.vdd, volts, corner.temp, tuple(slews), tuple(loads))
    tables.leakage_pw = leakage(plan, results["leakage"], f"{plan.stem}.leakage")
    leak_w = {function.when(state): power / WATT_TO_PW for state, power in tables.leakage_pw}
    window_s = grid.BLOCK_EDGE_WINDOW_NS / SECONDS_TO_NS

    # take the paired data edges, half of their energy to each pin
    where = f"{plan.stem}.data"
    sequence = data_sequence(block, output)
    combinational = {key: _grid(rows, cols) for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    energy = {"rise_power": _grid(rows, cols), "fall_power": _grid(rows, cols)}
    charges = {pin: {True: [], False: []} for pin in block.inputs}
    for k, i, j in _points(slews, loads):
        data = results[f"data{i}"]
        for move in sequence.moves:
            rises = bool(move.after_level)
            name, edge = f"{k}{'r' if rises else 'f'}", "rise" if rises else "fall"
            _settled(where, data[f"v{name}"], move.after_level * volts, volts,
                     f"{output} at slew {slews[i]} ns, load {loads[j]} pF at the end of its window")
            combinational[f"cell_{edge}"][i][j] = data[f"d{name}"] * SECONDS_TO_NS
            combinational[f"{edge}_transition"][i][j] = data[f"s{name}"] * SECONDS_TO_NS
            supplied = -volts * data[f"e{name}"]
            load_j = loads[j] / FARAD_TO_PF * volts * volts if rises else 0.0
            internal = supplied - leak_w[function.when(move.state)] * window_s - load_j
            energy[f"{edge}_power"][i][j] = internal / len(block.together) * JOULE_TO_PJ
            for pin in block.inputs:
                charges[pin][move.rises].append(abs(data[f"q{name}_{pin.lower()}"]) / volts * FARAD_TO_PF)
    # keep the slowest of the moves that switch PAD between driven levels; the paired edge is the only one here
    for pin in block.inputs:
        picked = {}
        for edge in ("rise", "fall"):
            picked[f"cell_{edge}"], picked[f"{edge}_transition"] = slowest([combinational], edge)
        tables.groups.append(TimingGroup(pin, output, "combinational", "negative_unate"
                                         if sequence.moves[0].after_level == 0 else "positive_unate", picked))
        tables.power[pin] = energy

    # take the moves into and out of Z, and each pin's charge on its own moves
    where = f"{plan.stem}.z"
    sequence = z_sequence(block, output)
    own = {pin: {True: [], False: []} for pin in block.inputs}
    held = volts / 2 / grid.DISABLE_PULL_OHM
    for step, move in enumerate(sequence.moves):
        pin = move.pins[0]
        enable = move.after_level is not None
        edge = ("rise" if move.after_level else "fall") if enable else ("fall" if move.before_level else "rise")
        found = {f"cell_{edge}": _grid(rows, cols), f"{edge}_transition": _grid(rows, cols)}
        for k, i, j in _points(slews, loads):
            z, name = results[f"z{i}"], f"{k}_{step}"
            own[pin][move.rises].append(abs(z[f"q{name}"]) / volts * FARAD_TO_PF)
            if enable:
                # start from the other rail, where PAD floated since the move into Z
                if abs(z[f"h{name}"] - (1 - move.after_level) * volts) > LOGIC_MARGIN * volts:
                    raise MeasureError(f"{where}: {output} in Z before {pin} moves, at slew {slews[i]} ns, load "
                                       f"{loads[j]} pF, is {z[f'h{name}']:.3f} V, away from the other rail")
                _settled(where, z[f"v{name}"], move.after_level * volts, volts,
                         f"{output} at the end of its window after {pin} moves, at slew {slews[i]} ns, "
                         f"load {loads[j]} pF")
                found[f"cell_{edge}"][i][j] = z[f"d{name}"] * SECONDS_TO_NS
                found[f"{edge}_transition"][i][j] = z[f"s{name}"] * SECONDS_TO_NS
            else:
                if abs(z[f"i{name}"]) < HELD_CURRENT_FRACTION * held:
                    raise MeasureError(f"{where}: {output} carries {abs(z[f'i{name}']) * 1e6:.1f} uA into the pull "
                                       f"before {pin} moves, short of the driven {held * 1e6:.1f} uA")
                # allow a floating PAD the kick of the gate edges, within the logic margin
                if abs(z[f"v{name}"] - move.before_level * volts) > LOGIC_MARGIN * volts:
                    raise MeasureError(f"{where}: {output} on its load alone after {pin} moves it into Z, at slew "
                                       f"{slews[i]} ns, load {loads[j]} pF, is {z[f'v{name}']:.3f} V, so the block "
                                       f"drives it away from {move.before_level * volts:g} V")
                found[f"cell_{edge}"][i][j] = z[f"z{name}"] * SECONDS_TO_NS
                found[f"{edge}_transition"][i][j] = z[f"y{name}"] * SECONDS_TO_NS
        kind = "three_state_enable" if enable else "three_state_disable"
        sense = "positive_unate" if move.state[pin] else "negative_unate"
        tables.groups.append(TimingGroup(pin, output, kind, sense, found))

    # give each input its charge over swing from its own moves
    for pin in block.inputs:
        rising, falling = own[pin][True], own[pin][False]
        if not rising or not falling:
            raise MeasureError(f"{where}: no move switched input {pin} both ways")
        tables.capacitance[pin] = PinCapacitance(mean(rising), mean(falling), (min(rising), max(rising)),
                                                 (min(falling), max(falling)))

    tables.capacitance[output] = pad_capacitance(results["pad"], output, volts, f"{plan.stem}.pad")
    return tables


def pad_capacitance(pad: dict[str, float], output: str, volts: float, where: str) -> PinCapacitance:
    """Charge over swing of an output in Z, which must draw no current once the ramp has settled."""
    for key in ("iup", "idown"):
        if abs(pad[key]) > FLOATING_CURRENT_A:
            raise MeasureError(f"{where}: {output} draws {abs(pad[key]) * 1e3:.3f} mA from the source that holds "
                               f"it in Z, so the block drives it")
    rise, fall = abs(pad["qr"]) / volts * FARAD_TO_PF, abs(pad["qf"]) / volts * FARAD_TO_PF
    return PinCapacitance(rise, fall, (rise, rise), (fall, fall))


def plan_runs(blocks: list[BlockSpec], corners: list[Corner], netlists: dict[str, Path], work: Path,
              models: kit.SpiceModels, init: str, slews_ns=grid.BLOCK_SLEWS_NS,
              loads_pf=grid.BLOCK_LOADS_PF) -> tuple[list[ngspice.Run], list[Plan]]:
    """The decks of every block at every corner."""
    plans, all_runs = [], []
    for corner in corners:
        for block in blocks:
            if block.name not in netlists:
                raise DeckError(f"no netlist given for {block.name}")
            if len(block.outputs) != 1:
                raise DeckError(f"{block.name}: the block characteriser takes one output")
            plan = Plan(block, corner, block.outputs[0], tuple(slews_ns), tuple(loads_pf))
            plans.append(plan)
            all_runs += runs(plan, Path(netlists[block.name]), models, init, work)
    return all_runs, plans


def assemble(plans: list[Plan], results: dict[str, ngspice.Result]) -> dict[str, dict[str, BlockTables]]:
    """Tables of every block at every corner from the finished runs, keyed by corner and block."""
    found: dict[str, dict[str, BlockTables]] = {}
    for plan in plans:
        values = {name.rsplit(".", 1)[1]: result.values for name, result in results.items()
                  if name.startswith(plan.stem + ".")}
        found.setdefault(plan.corner.name, {})[plan.block.name] = measure(plan, values)
    return found


def characterize(blocks: list[BlockSpec], corners: list[Corner], netlists: dict[str, Path], work: Path,
                 jobs: int | None = None, slews_ns=grid.BLOCK_SLEWS_NS, loads_pf=grid.BLOCK_LOADS_PF,
                 kit_name: str = kit.DEFAULT_KIT, report=print) -> dict[str, dict[str, BlockTables]]:
    """Tables of every block at every corner, keyed by corner and block."""
    models = kit.spice_models(kit_name)
    all_runs, plans = plan_runs(blocks, corners, netlists, work, models, decks.spiceinit(models), slews_ns, loads_pf)
    report(f"running {len(all_runs)} ngspice decks of {len(blocks)} blocks on {jobs or ngspice.workers()} workers")
    return assemble(plans, ngspice.run_all(all_runs, jobs, report))
