# ngspice decks for arcs and leakage

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from kuballast import kit
from kuballast.characterize import function, grid
from kuballast.characterize.cells import GROUND, POWER, CellSpec
from kuballast.spec import Corner

MARK = "kuchar"


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    """One input edge of a timing run and the output edge that it causes."""
    input_rises: bool
    output_rises: bool
    start_ns: float
    end_ns: float


@dataclass(frozen=True)
class TimingJob:
    cell: str
    corner: str
    related: str
    output: str
    side: tuple[tuple[str, int], ...]
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    edges: tuple[Edge, Edge]

    @property
    def name(self) -> str:
        side = "_".join(f"{pin}{value}" for pin, value in self.side) or "none"
        return f"{self.cell}.{self.corner}.{self.related}-{self.output}.{side}"

    def points(self):
        """Grid points as (instance, slew index, load index)."""
        k = 0
        for i in range(len(self.slews_ns)):
            for j in range(len(self.loads_pf)):
                yield k, i, j
                k += 1


@dataclass(frozen=True)
class LeakageJob:
    cell: str
    corner: str
    states: tuple[tuple[tuple[str, int], ...], ...]

    @property
    def name(self) -> str:
        return f"{self.cell}.{self.corner}.leakage"


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DeckError(f"{netlist}: no such netlist")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", netlist.read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise DeckError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


def _section(kind: str, value: str | None) -> str:
    return f"{kind}_{value or 'typ'}"


def tag(k: int, edge: Edge) -> str:
    """Suffix of an instance's measures on one output edge."""
    return f"{k}{'r' if edge.output_rises else 'f'}"


def header(title: str, corner: Corner, netlist: Path, models: kit.SpiceModels) -> list[str]:
    libs = models.corner_libs
    return [
        f"* {title}",
        f".lib {libs['MOSlv']} mos_{corner.process}",
        f".lib {libs['MOShv']} mos_{corner.process}",
        f".lib {libs['RES']} {_section('res', corner.res)}",
        f".lib {libs['CAP']} {_section('cap', corner.cap)}",
        f".temp {corner.temp:g}",
        f".include {Path(netlist).resolve()}",
    ]


def spiceinit(models: kit.SpiceModels) -> str:
    # run each ngspice on one thread, and load the kit's compiled models
    lines = ["set num_threads=1", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models.osdi]
    return "\n".join(lines) + "\n"


def _instance(cell: CellSpec, ports: list[str], nodes: dict[str, str], k: int) -> str:
    missing = [p for p in cell.ports if p not in ports]
    if missing or len(ports) != len(cell.ports):
        raise DeckError(f"netlist of {cell.name} has ports {ports}, the CDL has {list(cell.ports)}")
    return f"x{k} " + " ".join(nodes[port] for port in ports) + f" {cell.name}"


def timing_job(cell: CellSpec, corner: str, related: str, output: str, side: dict[str, int],
               slews_ns, loads_pf) -> TimingJob:
    node = cell.functions[output]
    low = function.evaluate(node, {**side, related: 0})
    high = function.evaluate(node, {**side, related: 1})
    if low == high:
        raise DeckError(f"{cell.name}: {related} does not switch {output} with {function.when(side)}")
    first_end = grid.EDGE_START_NS + grid.EDGE_WINDOW_NS
    edges = (Edge(True, bool(high), grid.EDGE_START_NS, first_end),
             Edge(False, bool(low), first_end, first_end + grid.EDGE_WINDOW_NS))
    return TimingJob(cell.name, corner, related, output, tuple(sorted(side.items())),
                     tuple(slews_ns), tuple(loads_pf), edges)


def timing_deck(cell: CellSpec, job: TimingJob, corner: Corner, netlist: Path,
                models: kit.SpiceModels) -> str:
    vdd = corner.vdd
    ports = subckt_ports(netlist, cell.name)
    lines = header(f"{job.name}: {job.related} to {job.output} at {corner.name}", corner, netlist, models)

    # hold the side inputs
    side = dict(job.side)
    for pin, value in job.side:
        lines.append(f"vside_{pin} side_{pin} 0 {vdd * value:g}")

    # give each grid point an instance with its own supply, input and load
    for k, i, j in job.points():
        ramp = grid.full_ramp_ns(job.slews_ns[i])
        rise, fall = job.edges
        nodes = {pin: f"side_{pin}" for pin in side}
        nodes.update({job.related: f"in{k}", POWER: f"vdd{k}", GROUND: "0"})
        nodes.update({out: f"out{k}_{out}" for out in cell.outputs})
        lines.append(_instance(cell, ports, nodes, k))
        lines.append(f"vdd{k} vdd{k} 0 {vdd:g}")
        lines.append(f"vin{k} in{k} 0 pwl(0 0 {rise.start_ns:g}n 0 {rise.start_ns + ramp:g}n {vdd:g} "
                     f"{fall.start_ns:g}n {vdd:g} {fall.start_ns + ramp:g}n 0)")
        lines.append(f"cload{k} out{k}_{job.output} 0 {job.loads_pf[j]:g}p")
    lines.append(f".option {grid.TRANSIENT_OPTIONS}")

    # measure each edge of each instance
    half, lower, upper = (vdd * pct / 100 for pct in (grid.DELAY_PCT, grid.SLEW_LOWER_PCT, grid.SLEW_UPPER_PCT))
    measures = []
    for k, _, _ in job.points():
        out = f"v(out{k}_{job.output})"
        for edge in job.edges:
            suffix = tag(k, edge)
            start, end = f"{edge.start_ns:g}n", f"{edge.end_ns:g}n"
            into = "rise" if edge.input_rises else "fall"
            outdir = "rise" if edge.output_rises else "fall"
            first, second = (lower, upper) if edge.output_rises else (upper, lower)
            measures += [
                f"meas tran d{suffix} trig v(in{k}) val={half:g} td={start} {into}=1 "
                f"targ {out} val={half:g} td={start} {outdir}=1",
                f"meas tran s{suffix} trig {out} val={first:g} td={start} {outdir}=1 "
                f"targ {out} val={second:g} td={start} {outdir}=1",
                f"meas tran e{suffix} integ i(vdd{k}) from={start} to={end}",
                f"meas tran q{suffix} integ i(vin{k}) from={start} to={end}",
                f"meas tran v{suffix} find {out} at={end}",
            ]
    names = [m.split()[2] for m in measures]
    stop = job.edges[1].end_ns
    lines += [".control", f"tran {grid.STEP_NS:g}n {stop:g}n 0 {grid.MAX_STEP_NS:g}n", *measures]
    lines += [f'echo "{MARK} {name} $&{name}"' for name in names]
    lines += [f"echo {MARK} end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def timing_names(job: TimingJob) -> list[str]:
    names = []
    for k, _, _ in job.points():
        for edge in job.edges:
            names += [f"{kind}{tag(k, edge)}" for kind in "dseqv"]
    return names


def leakage_job(cell: CellSpec, corner: str) -> LeakageJob:
    return LeakageJob(cell.name, corner, tuple(tuple(s.items()) for s in function.states(list(cell.inputs))))


def leakage_deck(cell: CellSpec, job: LeakageJob, corner: Corner, netlist: Path,
                 models: kit.SpiceModels) -> str:
    vdd = corner.vdd
    ports = subckt_ports(netlist, cell.name)
    lines = header(f"{job.name}: static power in every input state at {corner.name}", corner, netlist, models)

    # give each input state an instance with its own sources
    for k, state in enumerate(job.states):
        nodes = {pin: f"in{k}_{pin}" for pin, _ in state}
        nodes.update({POWER: f"vdd{k}", GROUND: "0"})
        nodes.update({out: f"out{k}_{out}" for out in cell.outputs})
        lines.append(_instance(cell, ports, nodes, k))
        lines.append(f"vdd{k} vdd{k} 0 {vdd:g}")
        for pin, value in state:
            lines.append(f"vin{k}_{pin} in{k}_{pin} 0 {vdd * value:g}")
    lines.append(f".option {grid.LEAKAGE_OPTIONS}")

    lines += [".control", "op"]
    measures = leakage_measures(cell, job)
    lines += [f"let {name} = {expression}" for name, expression in measures]
    lines += [f'echo "{MARK} {name} $&{name}"' for name, _ in measures]
    lines += [f"echo {MARK} end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_measures(cell: CellSpec, job: LeakageJob) -> list[tuple[str, str]]:
    """Name and ngspice expression of every supply current, input current and output level."""
    measures = []
    for k, state in enumerate(job.states):
        measures.append((f"i_dd{k}", f"i(vdd{k})"))
        measures += [(f"i_in{k}_{pin}", f"i(vin{k}_{pin})") for pin, _ in state]
        measures += [(f"o_out{k}_{out}", f"v(out{k}_{out})") for out in cell.outputs]
    return measures


def leakage_names(cell: CellSpec, job: LeakageJob) -> list[str]:
    return [name for name, _ in leakage_measures(cell, job)]
