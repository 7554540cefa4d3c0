# Second checks of the driver bench figures

from __future__ import annotations

import argparse
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from kuballast import benches, kit, spec, specrun
from kuballast.characterize import decks

COMMAND = "python -m kuballast.benchcheck"

# the search's bracket after its steps, as a share of the rate
SEARCH_RESOLUTION = (benches.HIGHEST_HZ / benches.LOWEST_HZ) ** (0.5 ** benches.SEARCH_STEPS) - 1

# hold a toggle figure of ideal switches this close to the hand calculation, a level within
# this many points of vddio
RATE_SHARE = 0.01
LEVEL_POINTS = 0.5
EDGE_SHARE = 0.02

# hold a drive current of the second simulation this close to the bench's
CURRENT_SHARE = 0.001

# a switch off is this resistance, and flips at half of vddio
SWITCH_OFF_OHM = 1e12


class CheckError(Exception):
    pass


def say(line: str = "") -> None:
    print(line, flush=True)


# toggle rate of two switches into a capacitor

def hand_levels(hertz: float, r_up: float, r_down: float, farad: float, volts: float) -> tuple[float, float]:
    """The settled high and low levels of a square wave through R_up and R_down into C."""
    if min(hertz, r_up, r_down, farad, volts) <= 0:
        raise CheckError("rate, resistances, capacitance and supply must be positive")
    a = 1 / (2 * hertz * r_up * farad)
    b = 1 / (2 * hertz * r_down * farad)
    high = volts * (1 - math.exp(-a)) / (1 - math.exp(-(a + b)))
    return high, high * math.exp(-b)


def hand_passes(hertz: float, r_up: float, r_down: float, farad: float, volts: float, swing: float) -> bool:
    high, low = hand_levels(hertz, r_up, r_down, farad, volts)
    return high - low >= swing * volts


def hand_rate(r_up: float, r_down: float, farad: float, volts: float,
              swing: float = spec.TOGGLE_SWING_FRACTION) -> float:
    """The highest rate at which both settled levels reach the swing, by bisection of the closed form."""
    low, high = 1.0, 1.0
    while hand_passes(high, r_up, r_down, farad, volts, swing):
        high *= 2
    while not hand_passes(low, r_up, r_down, farad, volts, swing):
        low /= 2
        if low < 1e-3:
            raise CheckError("no rate passes")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if hand_passes(middle, r_up, r_down, farad, volts, swing):
            low = middle
        else:
            high = middle
    return low


def hand_equal_rate(resistance: float, farad: float, swing: float = spec.TOGGLE_SWING_FRACTION) -> float:
    """With equal switches the swing is V tanh(1 / (4 f R C)), so 90 % holds up to 1 / (4 R C artanh 0.9)."""
    return 1 / (4 * resistance * farad * math.atanh(swing))


@dataclass(frozen=True)
class Edges:
    rise_ns: float
    fall_ns: float
    delay_rise_ns: float
    delay_fall_ns: float


def hand_edges(r_up: float, r_down: float, farad: float) -> Edges:
    """10 to 90 % times and 50 % delays of a full swing through each switch, from the switch's flip."""
    spread = math.log((1 - benches.EDGE_LOW) / (1 - benches.EDGE_HIGH))
    return Edges(r_up * farad * spread * 1e9, r_down * farad * spread * 1e9,
                 r_up * farad * math.log(2) * 1e9, r_down * farad * math.log(2) * 1e9)


def switch_netlist(cell: str, ports, r_up: float, r_down: float) -> str:
    """A driver of two ideal switches: PGATE low closes R_up to IOVDD, NGATE high closes R_down to IOVSS."""
    if sorted(ports) != sorted(benches.DRIVER_PORTS):
        raise CheckError(f"ports {' '.join(ports)} are not a driver's {' '.join(benches.DRIVER_PORTS)}")
    return "\n".join([
        f"* {cell} as two ideal switches, R_up {r_up:g} and R_down {r_down:g} Ohm, written by {COMMAND}",
        f".subckt {cell} {' '.join(ports)}",
        "sup IOVDD PAD IOVDD PGATE pull_up",
        "sdown PAD IOVSS NGATE IOVSS pull_down",
        f".model pull_up sw vt={{vddio / 2}} vh=0 ron={r_up:g} roff={SWITCH_OFF_OHM:g}",
        f".model pull_down sw vt={{vddio / 2}} vh=0 ron={r_down:g} roff={SWITCH_OFF_OHM:g}",
        f".ends {cell}", ""])


@dataclass(frozen=True)
class Comparison:
    """A bench figure against its second value, within a share of it or, with absolute, within that much."""
    figure: str
    measured: float
    hand: float
    share: float
    absolute: float = 0.0

    @property
    def passes(self) -> bool:
        return abs(self.measured - self.hand) <= max(self.share * abs(self.hand), self.absolute)

    def line(self) -> str:
        state = "ok" if self.passes else "MISS"
        if self.absolute:
            within = f"{self.measured - self.hand:+.4g}, within {self.absolute:g}"
        else:
            gap = (self.measured - self.hand) / self.hand * 100 if self.hand else math.inf
            within = f"{gap:+.2f} %, within {self.share * 100:.4g} %"
        return f"{self.figure}: bench {self.measured:.6g}, second {self.hand:.6g} ({within}): {state}"


def compare_toggle(figures: dict[str, float], r_up: float, r_down: float, farad: float,
                   volts: float) -> list[Comparison]:
    """The toggle bench's figures on ideal switches against the hand calculation."""
    rate = hand_rate(r_up, r_down, farad, volts)
    found = figures["max_toggle_mhz"] * 1e6

    # the search stops below the true rate by at most its bracket, so hold it to that and the share
    checks = [Comparison("max_toggle_mhz", found / 1e6, rate / 1e6, RATE_SHARE + SEARCH_RESOLUTION)]
    high, low = hand_levels(found, r_up, r_down, farad, volts)
    checks += [Comparison("max_swing_pct", figures["max_swing_pct"], (high - low) / volts * 100, 0, LEVEL_POINTS),
               Comparison("max_high_pct", figures["max_high_pct"], high / volts * 100, 0, LEVEL_POINTS),
               Comparison("max_low_pct", figures["max_low_pct"], low / volts * 100, 0, LEVEL_POINTS)]
    edges = hand_edges(r_up, r_down, farad)
    checks += [Comparison(name, figures[name], getattr(edges, name), EDGE_SHARE)
               for name in ("rise_ns", "fall_ns", "delay_rise_ns", "delay_fall_ns")]
    return checks


def run_switch_toggle(cell: str, r_up: float, r_down: float, corner: spec.Corner, work: Path,
                      config: Path = Path(specrun.nwell_lvs.CONFIG)) -> dict[str, float]:
    """The committed toggle deck of a driver, run by the spec runner on a switch netlist of that driver."""
    bench = next((bench for bench in specrun.read_benches(config)
                  if bench.name == f"toggle_{benches.variant(cell)}"), None)
    if bench is None:
        raise CheckError(f"{config} has no toggle bench of {cell}")
    ports = decks.subckt_ports(Path(str(benches.DRIVER_CDL).format(cell=cell)), cell)
    netlist = Path(work) / f"{cell}_switches.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(switch_netlist(cell, ports, r_up, r_down))
    outcome = specrun.run_job(specrun.Job(bench, cell, corner, netlist, Path(work) / "toggle"), Path.cwd())
    if outcome.problems:
        raise CheckError(f"{bench.name} on switches failed: {'; '.join(outcome.problems[:3])} ({outcome.log})")
    found = {}
    for name in benches.TOGGLE_FIGURES:
        values = outcome.values.get(name)
        if not values or len(values) != 1:
            raise CheckError(f"{bench.name} on switches printed {name} {len(values or [])} times ({outcome.log})")
        found[name] = values[0]
    return found


# drive current by a second method

@dataclass(frozen=True)
class Currents:
    op_ma: float
    sweep_ma: float
    transient_ma: float


def drive_setup(cell: str, netlist: Path, corner: spec.Corner, work: Path):
    """The runner's header and start-up file in work, and the drive deck's targets at a corner."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(specrun.spiceinit())
    header = work / "header.spice"
    header.write_text(specrun.header(corner))
    env = benches.Environment(corner.name, header, Path(netlist).resolve(), work, corner.vdd, corner.vddio)
    io_netlist = kit.kit_dir() / benches.KIT_IO_NETLIST
    ours = benches.driver_target(cell, decks.subckt_ports(env.netlist, cell))
    kits = [(prefix, benches.kit_target(name, decks.subckt_ports(io_netlist, name)))
            for prefix, name in benches.KIT_CELLS]
    return env, ours, kits, io_netlist


def drive_figures(cell: str, netlist: Path, corner: spec.Corner, work: Path) -> dict[str, float]:
    """The drive deck's DC currents of a driver netlist and the kit's cells at a corner."""
    env, ours, kits, io_netlist = drive_setup(cell, netlist, corner, work)
    deck, names = benches.drive_deck(ours, kits, env, io_netlist)
    return benches.run_ngspice(deck, env.folder, "drive", names, env.folder)


def drive_methods(cell: str, netlist: Path, corner: spec.Corner, work: Path) -> Currents:
    """The sink current with PAD at vddio: the drive deck's operating point, a DC sweep and a transient point."""
    op = drive_figures(cell, netlist, corner, work)["sink_ma"]
    env, ours, _, _ = drive_setup(cell, netlist, corner, work)

    # sweep PAD from 0 V to vddio, and hold it at vddio through a transient from 0 V
    lines = [f"* {cell} sinking, swept and in a transient at {corner.name}", f".include {env.header}",
             f".include {env.netlist}",
             "x0 " + " ".join({"PAD": "pad", "PGATE": "one", "NGATE": "one", "IOVDD": "one",
                               "IOVSS": "0"}[port] for port in ours.ports) + f" {cell}",
             "vone one 0 {vddio}", "vpad pad 0 pwl(0 0 10n {vddio})", ".control",
             "let sweep_ma = 0", "let sweep_end = 0", "let transient_ma = 0",
             f"dc vpad 0 {corner.vddio:g} {corner.vddio / 100:g}",
             "let sweep_ma = -i(vpad)[length(i(vpad)) - 1] * 1e3",
             "let sweep_end = v(pad)[length(v(pad)) - 1]",
             "tran 0.1n 200n", "meas tran transient_a find i(vpad) at=200n",
             "let transient_ma = -transient_a * 1e3",
             'echo "sweep_ma = $&sweep_ma"', 'echo "sweep_end_v = $&sweep_end"',
             'echo "transient_ma = $&transient_ma"', ".endc", ".end", ""]
    found = benches.run_ngspice("\n".join(lines), env.folder, "second", ("sweep_ma", "sweep_end_v", "transient_ma"),
                                env.folder)
    if abs(found["sweep_end_v"] - corner.vddio) > 1e-6:
        raise CheckError(f"the sweep ended at {found['sweep_end_v']:g} V, not at vddio {corner.vddio:g} V")
    return Currents(op, found["sweep_ma"], found["transient_ma"])


def compare_drive(currents: Currents) -> list[Comparison]:
    return [Comparison("sink_ma against a DC sweep", currents.op_ma, currents.sweep_ma, CURRENT_SHARE),
            Comparison("sink_ma against a transient point", currents.op_ma, currents.transient_ma, CURRENT_SHARE)]


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Compare the driver benches' figures with a hand "
                                                               "calculation or a second simulation.")
    parser.add_argument("check", choices=("toggle", "drive"))
    parser.add_argument("--cell", default="kuio_drv_npbal")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--r-up", type=float, default=80.0, help="pull-up switch of the toggle check, Ohm")
    parser.add_argument("--r-down", type=float, default=160.0, help="pull-down switch of the toggle check, Ohm")
    parser.add_argument("--work", type=Path, default=None, help="run folder (default: a temporary one)")
    args = parser.parse_args(argv)

    try:
        limits = spec.load()
        corner = limits.corner(args.corner)
        with tempfile.TemporaryDirectory(prefix="benchcheck") as temporary:
            work = args.work or Path(temporary)
            if args.check == "toggle":
                say(f"toggle: {args.cell}'s toggle deck on switches of {args.r_up:g} and {args.r_down:g} Ohm into "
                    f"cpad {corner.cpad:g} F at {corner.name}, vddio {corner.vddio:g} V")
                figures = run_switch_toggle(args.cell, args.r_up, args.r_down, corner, work)
                checks = compare_toggle(figures, args.r_up, args.r_down, corner.cpad, corner.vddio)
            else:
                netlist = specrun.nwell_lvs.own_netlist_path(args.cell)
                say(f"drive: {args.cell} sinking with PAD at vddio on {netlist} at {corner.name}")
                checks = compare_drive(drive_methods(args.cell, netlist, corner, work))
    except (CheckError, specrun.RunnerError, benches.BenchError, decks.DeckError, spec.SpecError,
            kit.KitError, specrun.nwell_lvs.LvsError) as error:
        print(f"{args.check}: error: {error}", file=sys.stderr)
        return 1
    for check in checks:
        say(f"  {check.line()}")
    misses = [check for check in checks if not check.passes]
    if misses:
        print(f"{args.check}: {len(misses)} of {len(checks)} figures miss the second check", file=sys.stderr)
        return 1
    say(f"{args.check}: pass, {len(checks)} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
