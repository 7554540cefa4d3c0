# ngspice run pool and output reader

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kuballast.characterize.decks import MARK

LINE = re.compile(rf"^{MARK} (\S+)(?: (\S*))?\s*$")


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    folder: Path
    deck: str
    spiceinit: str
    names: tuple[str, ...]


@dataclass(frozen=True)
class Result:
    name: str
    values: dict[str, float]
    seconds: float


def parse(text: str, names, where: str) -> dict[str, float]:
    """Read the marked 'name value' lines; every expected name must carry a finite number."""
    values, ended = {}, False
    for line in text.splitlines():
        if not line.startswith(MARK):
            continue
        match = LINE.match(line)
        if match is None:
            raise SimulationError(f"{where}: unreadable line '{line}'")
        name, value = match.group(1), match.group(2)
        if name == "end" and value is None:
            ended = True
            continue
        if ended:
            raise SimulationError(f"{where}: line after the end mark: '{line}'")
        if name not in names:
            raise SimulationError(f"{where}: unexpected measure '{name}'")
        if name in values:
            raise SimulationError(f"{where}: measure '{name}' is given twice")
        if not value:
            raise SimulationError(f"{where}: measure '{name}' did not resolve")
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"{where}: measure '{name}' is not a number: '{value}'") from None
        if not math.isfinite(number):
            raise SimulationError(f"{where}: measure '{name}' is {value}")
        values[name] = number
    if not ended:
        raise SimulationError(f"{where}: ngspice output has no end mark; the run stopped early")
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{where}: measures {missing[:5]} did not resolve"
                              + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return values


# ngspice reports an aborted analysis without the word error, and its measures then read 0
ABORTED = re.compile(r"simulation\(s\) aborted|timestep too small", re.IGNORECASE)


def error_lines(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines()
            if line.lstrip().lower().startswith("error") or ABORTED.search(line)]


def read(text: str, stdout: str, names, where: str) -> dict[str, float]:
    """Values of a finished run; a missing value or any ngspice error fails it."""
    errors = error_lines(text)
    reported = "ngspice reported: " + "; ".join(errors[:3])
    try:
        values = parse(stdout, names, where)
    except SimulationError as error:
        raise SimulationError(f"{error}; {reported}" if errors else str(error)) from None
    if errors:
        raise SimulationError(f"{where}: {reported}")
    return values


def run_one(run: Run) -> Result:
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found on PATH")

    # give the run its own folder, deck and start-up file
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    (run.folder / "deck.sp").write_text(run.deck)
    (run.folder / ".spiceinit").write_text(run.spiceinit)

    # keep ngspice on one thread; the start-up file in the run folder also says so
    env = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run.folder, env=env,
                            capture_output=True, text=True)
    seconds = time.monotonic() - start
    text = result.stdout + result.stderr
    (run.folder / "ngspice.out").write_text(text)

    where = f"{run.name} ({run.folder / 'ngspice.out'})"
    if result.returncode != 0:
        raise SimulationError(f"{where}: ngspice exited with {result.returncode}")
    return Result(run.name, read(text, result.stdout, run.names, where), seconds)


def workers() -> int:
    return len(os.sched_getaffinity(0))


def run_all(runs: list[Run], jobs: int | None = None, report=print) -> dict[str, Result]:
    """Run every deck, one ngspice process a worker; raise one error naming every failed run."""
    jobs = jobs or workers()
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, run): run for run in runs}
        for future, run in futures.items():
            try:
                result = future.result()
            except SimulationError as error:
                failures.append(str(error))
                report(f"failed {run.name}")
                continue
            results[run.name] = result
            report(f"ran {run.name} in {result.seconds:.1f} s")
    if failures:
        raise SimulationError(f"{len(failures)} of {len(runs)} runs failed:\n" + "\n".join(failures))
    return results
