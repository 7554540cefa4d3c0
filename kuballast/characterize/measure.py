# Tables from measured runs

from __future__ import annotations

from dataclasses import dataclass, field

from kuballast.characterize import function, grid
from kuballast.characterize.cells import CellSpec
from kuballast.characterize.decks import LeakageJob, TimingJob, tag

SECONDS_TO_NS = 1e9
FARAD_TO_PF = 1e12
JOULE_TO_PJ = 1e12
WATT_TO_PW = 1e12
LOGIC_MARGIN = 0.1


class MeasureError(Exception):
    pass


@dataclass
class EdgeTables:
    """Tables of one output direction from one side state, indexed [slew][load]."""
    side: str
    delay_ns: list[list[float]]
    slew_ns: list[list[float]]
    energy_pj: list[list[float]]
    input_pf: list[list[float]]


@dataclass
class Arc:
    related: str
    output: str
    sense: str
    rise: EdgeTables
    fall: EdgeTables


@dataclass
class PinCapacitance:
    rise_pf: float
    fall_pf: float
    rise_range: tuple[float, float]
    fall_range: tuple[float, float]

    @property
    def mean_pf(self) -> float:
        return (self.rise_pf + self.fall_pf) / 2


@dataclass
class CellTables:
    cell: CellSpec
    corner: str
    vdd: float
    temp: float
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    arcs: list[Arc] = field(default_factory=list)
    capacitance: dict[str, PinCapacitance] = field(default_factory=dict)
    leakage_pw: list[tuple[dict[str, int], float]] = field(default_factory=list)

    @property
    def cell_leakage_pw(self) -> float:
        # give the mean of the states, as the kit's Liberty files do
        return mean([value for _, value in self.leakage_pw])


def mean(values: list[float]) -> float:
    if not values:
        raise MeasureError("no values to take the mean of")
    return sum(values) / len(values)


def slowest(candidates: list[EdgeTables]) -> EdgeTables:
    """At each grid point, the delay, slew and energy of the side state with the greatest delay."""
    if not candidates:
        raise MeasureError("no side state to pick from")
    rows, cols = len(candidates[0].delay_ns), len(candidates[0].delay_ns[0])
    picked = EdgeTables("worst of " + ", ".join(c.side for c in candidates),
                        [[0.0] * cols for _ in range(rows)], [[0.0] * cols for _ in range(rows)],
                        [[0.0] * cols for _ in range(rows)], [[0.0] * cols for _ in range(rows)])
    for i in range(rows):
        for j in range(cols):
            best = candidates[0]
            for candidate in candidates[1:]:
                if candidate.delay_ns[i][j] > best.delay_ns[i][j]:
                    best = candidate
            picked.delay_ns[i][j] = best.delay_ns[i][j]
            picked.slew_ns[i][j] = best.slew_ns[i][j]
            picked.energy_pj[i][j] = best.energy_pj[i][j]
            picked.input_pf[i][j] = best.input_pf[i][j]
    return picked


def leakage(cell: CellSpec, job: LeakageJob, values: dict[str, float], vdd: float, where: str):
    """Static power of every input state, after checking each output against the function."""
    found = []
    for k, state in enumerate(job.states):
        state = dict(state)

        # check the output levels against the function
        for out in cell.outputs:
            expected = function.evaluate(cell.functions[out], state) * vdd
            level = values[f"o_out{k}_{out}"]
            if abs(level - expected) > LOGIC_MARGIN * vdd:
                raise MeasureError(f"{where}: {out} is {level:.3f} V with {function.when(state)}, "
                                   f"but the function gives {expected:g} V")

        # sum the power that every source delivers
        power = -vdd * values[f"i_dd{k}"]
        for pin, value in state.items():
            power -= vdd * value * values[f"i_in{k}_{pin}"]
        found.append((state, power * WATT_TO_PW))
    return found


def _state_power(leakages, state: dict[str, int]) -> float:
    for known, power_pw in leakages:
        if known == state:
            return power_pw
    raise MeasureError(f"no leakage for state {function.when(state)}")


def edges(job: TimingJob, values: dict[str, float], vdd: float, leakages, where: str) -> dict[bool, EdgeTables]:
    """Tables of both output edges of one timing run, keyed by output rising."""
    rows, cols = len(job.slews_ns), len(job.loads_pf)
    side = function.when(dict(job.side)) or "no side inputs"
    found = {}
    for edge in job.edges:
        tables = EdgeTables(side, *[[[0.0] * cols for _ in range(rows)] for _ in range(4)])
        after = {**dict(job.side), job.related: 1 if edge.input_rises else 0}
        leak_w = _state_power(leakages, after) / WATT_TO_PW
        window_s = (edge.end_ns - edge.start_ns) / SECONDS_TO_NS
        target = vdd if edge.output_rises else 0.0
        for k, i, j in job.points():
            suffix = tag(k, edge)
            load_f = job.loads_pf[j] / FARAD_TO_PF

            # require the output to settle inside its window
            final = values[f"v{suffix}"]
            if abs(final - target) > grid.SETTLED_FRACTION * vdd:
                raise MeasureError(f"{where}: output at slew {job.slews_ns[i]} ns, load {job.loads_pf[j]} pF "
                                   f"ends its window at {final:.3f} V, short of {target:g} V")

            # take the supply's energy less leakage and, on a rising output, the load's C V^2
            supplied = -vdd * values[f"e{suffix}"]
            internal = supplied - leak_w * window_s - (load_f * vdd * vdd if edge.output_rises else 0.0)
            charge = -values[f"q{suffix}"] if edge.input_rises else values[f"q{suffix}"]

            tables.delay_ns[i][j] = values[f"d{suffix}"] * SECONDS_TO_NS
            tables.slew_ns[i][j] = values[f"s{suffix}"] * SECONDS_TO_NS
            tables.energy_pj[i][j] = internal * JOULE_TO_PJ
            tables.input_pf[i][j] = charge / vdd * FARAD_TO_PF
        found[edge.output_rises] = tables
    return found


def sense(jobs: list[TimingJob]) -> str:
    kinds = {edge.input_rises == edge.output_rises for job in jobs for edge in job.edges}
    if kinds == {True}:
        return "positive_unate"
    if kinds == {False}:
        return "negative_unate"
    return "non_unate"


def capacitance(pin: str, arcs_tables: list[tuple[TimingJob, dict[bool, EdgeTables]]]) -> PinCapacitance:
    """Charge over swing of an input, from every grid point of every run that switched it."""
    rising, falling = [], []
    for job, tables in arcs_tables:
        if job.related != pin:
            continue
        for edge in job.edges:
            values = [v for row in tables[edge.output_rises].input_pf for v in row]
            (rising if edge.input_rises else falling).extend(values)
    if not rising or not falling:
        raise MeasureError(f"no run switched input {pin}")
    return PinCapacitance(sum(rising) / len(rising), sum(falling) / len(falling),
                          (min(rising), max(rising)), (min(falling), max(falling)))
