# Own runner of the NWell-ballasted drivers' benches

from __future__ import annotations

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from kuballast import benches, kit, nwell_lvs, spec
from kuballast.characterize import ngspice

WORK = Path("build/spec")
COMMAND = "python -m kuballast.specrun"

# ngspice sections of the kit's corner libraries, as the corner names them
MODEL_FILES = ("MOSlv", "MOShv", "RES", "CAP", "HBT", "DIO")
BONDPAD_LIBRARY = "sg13g2_bondpad.lib"

# a figure line as ngspice's meas, print and echo write it: "name = number", perhaps with more after it
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
FAILED_MEASURE = re.compile(r"^\s*(?:error:\s*measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*\bfailed!?)", re.IGNORECASE)
INCLUDE = re.compile(r"^\.(include|inc|lib)\s+['\"]?([^'\"\s]+)['\"]?(.*)$", re.IGNORECASE)


class RunnerError(Exception):
    pass


def say(line: str = "") -> None:
    print(line, flush=True)


@dataclass(frozen=True)
class Bench:
    name: str
    cells: tuple[str, ...]
    deck: Path | None
    command: str | None
    may_fail: tuple[str, ...]


def read_benches(config: Path) -> list[Bench]:
    """The [[bench]] entries of a signoff configuration."""
    document = spec.read_toml(config, RunnerError)
    found = []
    for index, entry in enumerate(document.get("bench", [])):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise RunnerError(f"{config}: bench {index + 1} has no name")
        name = entry["name"]
        if ("deck" in entry) == ("command" in entry):
            raise RunnerError(f"{config}: bench {name} needs either a deck or a command")
        cells = entry.get("cell", [])
        cells = (cells,) if isinstance(cells, str) else tuple(cells)
        if not cells or not all(isinstance(cell, str) for cell in cells):
            raise RunnerError(f"{config}: bench {name} names no cell")
        may_fail = tuple(str(item).lower() for item in entry.get("may_fail", []))
        deck = Path(entry["deck"]) if "deck" in entry else None
        found.append(Bench(name, cells, deck, entry.get("command"), may_fail))
    return found


def rows_of(limits: spec.Spec, bench: str, cell: str) -> list[spec.Limit]:
    """The rows of a cell that a bench's figures answer; a driver's rows end in its variant."""
    suffix = f"_{benches.variant(cell)}"
    return [limit for limit in limits.limits if limit.figure.partition(".")[0] == bench and limit.name.endswith(suffix)]


# what signoff would supply

def corner_section(kind: str, corner: spec.Corner) -> str:
    process = corner.process
    return {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.res or 'typ'}",
            "CAP": f"cap_{corner.cap or 'typ'}", "HBT": "hbt_typ",
            "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}[kind]


def header(corner: spec.Corner, kit_name: str = kit.DEFAULT_KIT) -> str:
    """The kit's models, the temperature, vdd and the corner's parameters, and the bridge model."""
    folder = kit.kit_dir(kit_name) / kit.NGSPICE_MODELS
    lines = []
    for kind in MODEL_FILES:
        path = folder / f"corner{kind}.lib"
        if not path.is_file():
            raise RunnerError(f"model library {path} does not exist")
        lines.append(f".lib {path} {corner_section(kind, corner)}")
    if not (folder / BONDPAD_LIBRARY).is_file():
        raise RunnerError(f"model library {folder / BONDPAD_LIBRARY} does not exist")
    if not kit.BRIDGE_MODEL.is_file():
        raise RunnerError(f"{kit.BRIDGE_MODEL} does not exist")
    lines += [f".include {folder / BONDPAD_LIBRARY}", ".option seed=1", f".temp {corner.temp:g}",
              *parameters(corner), "* the NWell bridge, which signoff never simulates",
              f".include {kit.BRIDGE_MODEL}"]
    return "\n".join(lines) + "\n"


def parameters(corner: spec.Corner) -> list[str]:
    return [f".param vdd={corner.vdd:g}", f".param vddio={corner.vddio:g}", f".param cpad={corner.cpad:g}",
            f".param rsh_nwell={corner.rsh_nwell:g}"]


def spiceinit(kit_name: str = kit.DEFAULT_KIT) -> str:
    models = kit.spice_models(kit_name)
    return "\n".join(["set num_threads=1", "set numdgt=10", *(f"osdi {path}" for path in models.osdi)]) + "\n"


def deck_body(path: Path, seen=()) -> list[str]:
    """A deck's lines without its title, comments and .end, with the project's includes read in."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RunnerError(f"{path}: cannot read the deck ({error.strerror})") from None
    lines = text.splitlines()
    if not seen:
        if not lines or not lines[0].startswith("*"):
            raise RunnerError(f"{path}: a deck starts with its title line")
        lines = lines[1:]
    body = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.lower() == ".end":
            continue
        match = INCLUDE.match(stripped)
        if match is None:
            body.append(stripped)
            continue
        if match.group(1).lower() == "lib":
            raise RunnerError(f"{path}: '{stripped}': a deck has no .lib of its own; the corner gives the models")
        target = path.parent / match.group(2)
        if not target.is_file():
            raise RunnerError(f"{path}: '{stripped}' names no file")
        if target.resolve() in seen:
            raise RunnerError(f"{path}: '{stripped}' includes itself")
        body += deck_body(target, (*seen, path.resolve(), target.resolve()))
    return body


# runs

@dataclass(frozen=True)
class Job:
    bench: Bench
    cell: str
    corner: spec.Corner
    netlist: Path
    folder: Path

    @property
    def name(self) -> str:
        return f"{self.bench.name} at {self.corner.name}"


@dataclass
class Outcome:
    job: Job
    values: dict[str, list[float]] = field(default_factory=dict)
    garbled: dict[str, str] = field(default_factory=dict)
    problems: list[str] = field(default_factory=list)
    seconds: float = 0.0
    log: Path | None = None


def read_output(text: str, may_fail=()) -> tuple[dict[str, list[float]], dict[str, str], list[str]]:
    """Every 'name = number' line, the lines whose value is no number, and the errors of a run's output."""
    values: dict[str, list[float]] = {}
    garbled: dict[str, str] = {}
    failed = set()
    for line in text.splitlines():
        failure = FAILED_MEASURE.match(line)
        if failure:
            failed.add((failure.group(1) or failure.group(2)).lower())
            continue
        match = FIGURE.match(line)
        if match is None:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            number = float(value)
        except ValueError:
            garbled[name] = line.strip()
            continue
        if not math.isfinite(number):
            garbled[name] = line.strip()
            continue
        values.setdefault(name, []).append(number)
    problems = [f"ngspice: {line}" for line in benches.simulation_errors(text)
                if not FAILED_MEASURE.match(line)]
    problems += [f"the measure {name} failed" for name in sorted(failed) if name not in may_fail]
    return values, garbled, problems


def command_environment(job: Job, spice_folder: Path) -> dict[str, str]:
    corner = job.corner
    told = {"corner": corner.name, "process": corner.process, "vdd": f"{corner.vdd:g}", "temp": f"{corner.temp:g}",
            "res": corner.res or "typ", "cap": corner.cap or "typ", "hbt": "typ", "seed": "",
            "vddio": f"{corner.vddio:g}", "cpad": f"{corner.cpad:g}", "rsh_nwell": f"{corner.rsh_nwell:g}",
            "dir": str(job.folder.resolve()), "netlist": str((job.folder / "cells.spice").resolve()),
            "header": str((job.folder / "header.spice").resolve())}
    return dict(os.environ, **{f"SIGNOFF_{key.upper()}": value for key, value in told.items()},
                SPICE_USERINIT_DIR=str(spice_folder.resolve()), PDK="ihp-sg13g2", OMP_NUM_THREADS="1",
                OPENBLAS_NUM_THREADS="1")


def run_job(job: Job, root: Path, kit_name: str = kit.DEFAULT_KIT) -> Outcome:
    outcome = Outcome(job)
    start = time.monotonic()
    try:
        if job.folder.exists():
            shutil.rmtree(job.folder)
        job.folder.mkdir(parents=True)
        netlist = job.netlist
        if not netlist.is_file():
            raise RunnerError(f"{netlist}: no such netlist")
        head = header(job.corner, kit_name)
        init = spiceinit(kit_name)
        if job.bench.deck is not None:
            if shutil.which("ngspice") is None:
                raise RunnerError("ngspice not found on PATH")
            title = f"* {job.bench.name} at {job.corner.name} ({job.bench.deck}, {COMMAND})"
            # give the corner's parameters again after the body, so that they win over a deck's defaults
            deck = "\n".join([title, head.rstrip("\n"), f".include {netlist.resolve()}",
                              *deck_body(root / job.bench.deck), *parameters(job.corner), ".end"]) + "\n"
            (job.folder / "deck.sp").write_text(deck)
            (job.folder / ".spiceinit").write_text(init)
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=job.folder, capture_output=True, text=True,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"))
            outcome.log = job.folder / "run.log"
        else:
            (job.folder / "header.spice").write_text(f"* {job.name}, written by {COMMAND}\n{head}")
            (job.folder / "cells.spice").write_text(netlist.read_text())
            spice_folder = job.folder / "spice"
            spice_folder.mkdir()
            (spice_folder / ".spiceinit").write_text(init)
            done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", job.bench.command], cwd=root,
                                  capture_output=True, text=True, env=command_environment(job, spice_folder))
            outcome.log = job.folder / "command.log"
        text = done.stdout + done.stderr
        outcome.log.write_text(text)
        outcome.values, outcome.garbled, outcome.problems = read_output(text, job.bench.may_fail)
        if done.returncode != 0:
            outcome.problems.insert(0, f"exited with {done.returncode}")
    except (RunnerError, benches.BenchError, kit.KitError, OSError) as error:
        outcome.problems.append(str(error))
    outcome.seconds = time.monotonic() - start
    return outcome


# judgement

@dataclass(frozen=True)
class Verdict:
    bench: str
    corner: str
    figure: str
    values: tuple[float, ...]
    row: spec.Limit | None
    reason: str

    @property
    def passes(self) -> bool:
        return not self.reason


def judge_value(value: float, row: spec.Limit) -> str:
    """Why a figure misses its row, or nothing."""
    if row.min is not None and value < row.min:
        return f"{value:.6g} {row.unit} is below the row's min {row.min:g}"
    if row.max is not None and value > row.max:
        return f"{value:.6g} {row.unit} is above the row's max {row.max:g}"

    # a figure below zero meets a lone max only by its sign, as signoff judges it too
    if row.min is None and row.max is not None and value < 0:
        return f"{value:.6g} {row.unit} meets the row's lone max {row.max:g} only by being negative"
    return ""


def judge(outcome: Outcome, rows: list[spec.Limit], expected) -> list[Verdict]:
    """One verdict for each row and each expected figure of a run."""
    job = outcome.job
    bench, corner = job.bench.name, job.corner.name
    wanted = [(row.figure.partition(".")[2].lower(), row) for row in rows]
    wanted += [(name.lower(), None) for name in expected if name.lower() not in [name for name, _ in wanted]]
    verdicts = []
    for name, row in wanted:
        values = tuple(outcome.values.get(name, ()))
        if outcome.problems:
            reason = "the run failed"
        elif name in outcome.garbled:
            reason = f"'{outcome.garbled[name]}' holds no number"
        elif not values:
            reason = f"printed no {name}" + (f" (see {outcome.log})" if outcome.log else "")
        elif row is None:
            reason = ""
        else:
            reason = next((found for found in (judge_value(value, row) for value in values) if found), "")
        verdicts.append(Verdict(bench, corner, name, values, row, reason))
    return verdicts


def table(verdicts: list[Verdict]) -> list[str]:
    lines = ["| bench | figure | corner | value | limit | verdict |", "|---|---|---|---|---|---|"]
    for verdict in verdicts:
        row = verdict.row
        limit = "" if row is None else " ".join(part for part in (
            f"min {row.min:g}" if row.min is not None else "", f"max {row.max:g}" if row.max is not None else "",
            row.unit) if part)
        shown = ", ".join(f"{value:.6g}" for value in verdict.values) or "none"
        state = "pass" if verdict.passes else f"FAIL: {verdict.reason}"
        if verdict.passes and row is None:
            state = "figure"
        lines.append(f"| {verdict.bench} | {verdict.figure} | {verdict.corner} | {shown} | {limit} | {state} |")
    return lines


def write_values(verdicts: list[Verdict], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Written by {COMMAND}; make views copies it beside the datasheets.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["bench", "corner", "figure", "value"])
        for verdict in verdicts:
            if verdict.passes and len(verdict.values) == 1:
                writer.writerow([verdict.bench, verdict.corner, verdict.figure, f"{verdict.values[0]:.6g}"])


def read_values(path: Path) -> dict[tuple[str, str, str], float]:
    """Figures of a values file by bench, corner and figure; a garbled file fails."""
    try:
        with Path(path).open(newline="") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RunnerError(f"{path}: cannot read ({error.strerror})") from None

    # skip the comment lines at the top, which say what wrote the file
    skipped = 0
    while skipped < len(lines) and lines[skipped].startswith("#"):
        skipped += 1
    rows = list(csv.reader(lines[skipped:]))
    if not rows or rows[0] != ["bench", "corner", "figure", "value"]:
        raise RunnerError(f"{path}: not a values file of {COMMAND}")
    found = {}
    for number, row in enumerate(rows[1:], skipped + 2):
        if len(row) != 4:
            raise RunnerError(f"{path}:{number}: expected 4 fields, found {len(row)}")
        try:
            found[tuple(row[:3])] = float(row[3])
        except ValueError:
            raise RunnerError(f"{path}:{number}: '{row[3]}' is not a number") from None
    return found


# a fresh figure may differ from its committed copy by this share, or this much in its own unit near zero
COMMITTED_SHARE = 0.01
COMMITTED_FLOOR = 1e-3


def compare_committed(fresh: dict[tuple[str, str, str], float],
                      committed: dict[tuple[str, str, str], float]) -> list[str]:
    """Every figure that the committed file lacks, holds alone, or gives another value."""
    differences = []
    for key in sorted(set(fresh) | set(committed)):
        name = ".".join((key[0], key[2])) + f" at {key[1]}"
        if key not in committed:
            differences.append(f"{name} is {fresh[key]:.6g} and not in the committed file")
        elif key not in fresh:
            differences.append(f"{name} is in the committed file but was not measured")
        elif abs(fresh[key] - committed[key]) > max(COMMITTED_SHARE * abs(committed[key]), COMMITTED_FLOOR):
            differences.append(f"{name} is {fresh[key]:.6g}, the committed file gives {committed[key]:.6g}")
    return differences


def plan(cells: list[str], benches_found: list[Bench], corners: list[spec.Corner], netlists: dict[str, Path],
         work: Path, only: list[str] | None) -> list[Job]:
    jobs = []
    for bench in benches_found:
        if not set(bench.cells) & set(cells) or (only and bench.name not in only):
            continue
        driver = next(cell for cell in bench.cells if cell in cells)
        for corner in corners:
            jobs.append(Job(bench, driver, corner, netlists[driver], work / bench.name / corner.name))
    if only:
        unknown = [name for name in only if name not in [job.bench.name for job in jobs]]
        if unknown:
            raise RunnerError(f"no bench of {', '.join(cells)} is named {', '.join(unknown)}")
    if not jobs:
        raise RunnerError(f"no bench names {', '.join(cells)}")
    return jobs


def run(jobs: list[Job], limits: spec.Spec, root: Path, workers: int, report=say) -> list[Verdict]:
    """Run every job, longest kinds first, and judge each against its rows and expected figures."""
    order = sorted(jobs, key=lambda job: (job.bench.command is None, job.bench.name, job.corner.name))
    report(f"running {len(order)} bench runs on {workers} workers")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, root, limits.kit) for job in order]
        outcomes = []
        for future in as_completed(futures):
            outcome = future.result()
            state = "failed" if outcome.problems else "ran"
            report(f"{state} {outcome.job.name} in {outcome.seconds:.1f} s ({outcome.log})")
            outcomes.append(outcome)
    for outcome in outcomes:
        if outcome.problems:
            report(f"failed {outcome.job.name}: " + "; ".join(outcome.problems[:5])
                   + (f" (see {outcome.log})" if outcome.log else ""))
    verdicts = []
    for outcome in sorted(outcomes, key=lambda found: (found.job.bench.name, found.job.corner.name)):
        job = outcome.job
        verdicts += judge(outcome, rows_of(limits, job.bench.name, job.cell),
                          benches.expected_figures(job.bench.name, job.cell))
    seconds: dict[str, float] = {}
    for outcome in outcomes:
        seconds[outcome.job.corner.name] = seconds.get(outcome.job.corner.name, 0.0) + outcome.seconds
    for corner, total in seconds.items():
        report(f"ngspice and command time at {corner}: {total:.1f} s")
    return verdicts


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run every bench of an NWell-ballasted driver at "
                                                               "every corner on its own netlist, against the rows.")
    parser.add_argument("cells", nargs="+", help="drivers whose benches to run")
    parser.add_argument("--config", type=Path, default=nwell_lvs.CONFIG, help="signoff configuration")
    parser.add_argument("--limits", type=Path, default=Path(spec.DEFAULT_PATH), help="specification")
    parser.add_argument("--corner", action="append", help="only this corner (may be given again)")
    parser.add_argument("--bench", action="append", help="only this bench (may be given again)")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="simulate this netlist of a cell in place of its extracted entry")
    parser.add_argument("--work", type=Path, default=WORK, help="run folders and the values file")
    parser.add_argument("--jobs", type=int, default=None, help="runs at once (default: cores)")
    parser.add_argument("--committed", type=Path, default=None,
                        help="committed figures file that the fresh figures must equal within 1 %%")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = time.monotonic()
    try:
        limits = spec.load(args.limits)
        corners = [limits.corner(name) for name in args.corner] if args.corner else limits.corners
        given = {}
        for item in args.netlist:
            cell, equals, path = item.partition("=")
            if not equals or not cell or not path:
                raise RunnerError(f"--netlist '{item}' is not CELL=PATH")
            given[cell] = Path(path)
        netlists = {cell: given.get(cell) or nwell_lvs.own_netlist_path(cell, args.config) for cell in args.cells}
        jobs = plan(args.cells, read_benches(args.config), corners, netlists, args.work, args.bench)
        for cell, path in netlists.items():
            say(f"spec: {cell} on {path}, rsh_nwell {', '.join(f'{c.rsh_nwell:g}' for c in corners)} Ohm/sq at "
                f"{', '.join(c.name for c in corners)} (the library's assumption)")
        verdicts = run(jobs, limits, Path.cwd(), args.jobs or ngspice.workers())
    except (RunnerError, benches.BenchError, spec.SpecError, nwell_lvs.LvsError, kit.KitError) as error:
        print(f"spec: error: {error}", file=sys.stderr)
        return 1

    # print the table and keep the figures for the datasheets
    for line in table(verdicts):
        say(line)
    write_values(verdicts, args.work / "values.csv")
    (args.work / "table.md").write_text("\n".join(table(verdicts)) + "\n")
    misses = [verdict for verdict in verdicts if not verdict.passes]
    rows = [verdict for verdict in verdicts if verdict.row is not None]
    took = f"in {time.monotonic() - start:.1f} s"
    if misses:
        print(f"spec: FAIL, {len(misses)} of {len(verdicts)} items missed {took}:", file=sys.stderr)
        for verdict in misses:
            print(f"  {verdict.bench}.{verdict.figure} at {verdict.corner}: {verdict.reason}", file=sys.stderr)
        return 1
    say(f"spec: pass, {len(rows)} row items and {len(verdicts) - len(rows)} more figures {took}; "
        f"wrote {args.work / 'values.csv'}")

    # hold the committed figures, which the datasheets read, to this run
    if args.committed is not None:
        try:
            differences = compare_committed(read_values(args.work / "values.csv"), read_values(args.committed))
        except RunnerError as error:
            print(f"spec: error: {error}", file=sys.stderr)
            return 1
        if differences:
            print(f"spec: {args.committed} differs from this run in {len(differences)} figures; run 'make views' "
                  f"and commit it:", file=sys.stderr)
            for line in differences:
                print(f"  {line}", file=sys.stderr)
            return 1
        say(f"spec: {args.committed} equals this run's figures within {COMMITTED_SHARE * 100:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
