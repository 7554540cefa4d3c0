# Static timing of a routed block at the corners of the specification

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from kuballast import kit, spec
from kuballast.views import libtables

SCRIPT = Path(__file__).with_name("sta.tcl")
KINDS = ("hold", "setup")

# lines that OpenSTA prints on a clean run besides the script's own
ANNOTATION = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")
RESULT = re.compile(r"kuio_sta: (hold|setup) (?:none|(\S+) (.+))")
UNTIMED = re.compile(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.", re.MULTILINE)


class StaError(Exception):
    pass


@dataclass(frozen=True)
class Slack:
    kind: str
    ns: float
    endpoint: str


@dataclass(frozen=True)
class CornerTiming:
    corner: str
    hold: Slack
    setup: Slack
    untimed: int
    report: Path

    @property
    def met(self) -> bool:
        return self.hold.ns >= 0 and self.setup.ns >= 0


def parse(output: str, where: str) -> dict[str, Slack]:
    """The worst hold and setup slack in OpenSTA's output; any other line is an error."""
    found: dict[str, list[Slack]] = {kind: [] for kind in KINDS}
    for line in output.splitlines():
        text = line.strip()
        if not text:
            continue
        annotation = ANNOTATION.fullmatch(text)
        if annotation:
            if int(annotation.group(1)):
                raise StaError(f"{where}: {text[0].lower()}{text[1:]} The SPEF does not belong to this netlist")
            continue
        result = RESULT.fullmatch(text)
        if result is None:
            raise StaError(f"{where}: OpenSTA printed: {text}")
        kind, value, endpoint = result.groups()
        if value is None:
            continue
        try:
            ns = float(value)
        except ValueError:
            raise StaError(f"{where}: {kind} slack is not a number: {value}") from None
        if not math.isfinite(ns):
            raise StaError(f"{where}: {kind} slack is {value}, so no path was timed")
        found[kind].append(Slack(kind, ns, endpoint))
    if not ANNOTATION.search(output):
        raise StaError(f"{where}: OpenSTA did not report the parasitic annotation")
    worst = {}
    for kind in KINDS:
        if not found[kind]:
            raise StaError(f"{where}: OpenSTA timed no {kind} path")
        worst[kind] = min(found[kind], key=lambda slack: slack.ns)
    return worst


def untimed_endpoints(report: Path) -> int:
    """How many endpoints the constraints leave untimed, from the report's first lines."""
    try:
        text = report.read_text()
    except OSError as error:
        raise StaError(f"cannot read {report}: {error.strerror}") from None
    if "Startpoint:" not in text:
        raise StaError(f"{report} holds no path report")
    match = UNTIMED.search(text)
    return int(match.group(1)) if match else 0


def check_liberty(path: Path, corner: spec.Corner) -> None:
    try:
        text = path.read_text()
    except OSError as error:
        raise StaError(f"cannot read Liberty file {path}: {error.strerror}") from None
    for key, value in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        if not libtables.header_matches(text, key, value):
            raise StaError(f"{path}: {key} is missing or differs from corner {corner.name}'s {value:g}")


def run_corner(corner: spec.Corner, liberty: list[Path], netlist: Path, spef: Path, sdc: Path,
               design: str, work: Path) -> CornerTiming:
    """Time the netlist at one corner with the kit's standard cells and the given Liberty files."""
    for path, what in ((netlist, "netlist"), (spef, "SPEF"), (sdc, "constraint file")):
        if not path.is_file():
            raise StaError(f"{path}: no such {what}")
    try:
        libraries = [kit.stdcell_liberty(corner.process, corner.vdd, corner.temp)] + liberty
    except kit.KitError as error:
        raise StaError(str(error)) from None
    for path in libraries:
        check_liberty(path, corner)
    if any(" " in str(path) for path in libraries):
        raise StaError("a Liberty path holds a space, which the timing script cannot pass on")
    sta = shutil.which("sta")
    if sta is None:
        raise StaError("OpenSTA (sta) is not on PATH")

    folder = work / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "paths.rpt"
    report.unlink(missing_ok=True)
    env = dict(os.environ,
               KUIO_STA_LIBERTY=" ".join(str(path.resolve()) for path in libraries),
               KUIO_STA_NETLIST=str(netlist.resolve()), KUIO_STA_DESIGN=design,
               KUIO_STA_SPEF=str(spef.resolve()), KUIO_STA_SDC=str(sdc.resolve()),
               KUIO_STA_REPORT=str(report.resolve()))
    done = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)],
                          cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "sta.log").write_text(output)
    where = f"corner {corner.name} (log {folder / 'sta.log'})"
    if done.returncode != 0:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise StaError(f"{where}: OpenSTA exited with {done.returncode}: {last[0]}")
    worst = parse(output, where)
    return CornerTiming(corner.name, worst["hold"], worst["setup"], untimed_endpoints(report), report)


def describe(timing: CornerTiming) -> str:
    plural = "" if timing.untimed == 1 else "s"
    return (f"sta: {timing.corner} worst hold slack {timing.hold.ns:.3f} ns at {timing.hold.endpoint}, "
            f"worst setup slack {timing.setup.ns:.3f} ns at {timing.setup.endpoint}; "
            f"{timing.untimed} endpoint{plural} untimed by the constraints; paths in {timing.report}")


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m kuballast.sta",
                                     description="Time a routed block with OpenSTA at corners of the specification, "
                                                 "and fail on a negative hold or setup slack.")
    parser.add_argument("--netlist", required=True, help="routed Verilog netlist")
    parser.add_argument("--spef", required=True, help="parasitics of the routed netlist")
    parser.add_argument("--sdc", required=True, help="constraints")
    parser.add_argument("--design", required=True, help="top module")
    parser.add_argument("--liberty", action="append", default=[],
                        help="Liberty file besides the kit's standard cells; {corner} stands for the corner's name")
    parser.add_argument("--corner", action="append", default=[], help="corner to time (default: every corner)")
    parser.add_argument("--limits", default=spec.DEFAULT_PATH, help="specification with the corners")
    parser.add_argument("--work", default="build/sta", help="folder for the logs and path reports")
    parser.add_argument("--untimed", type=int, default=None,
                        help="how many endpoints the constraints leave untimed on purpose; another count fails")
    args = parser.parse_args(argv)
    if args.untimed is not None and args.untimed < 0:
        parser.error("--untimed must be 0 or more")

    failed = []
    try:
        limits = spec.load(args.limits)
        corners = [limits.corner(name) for name in args.corner] if args.corner else limits.corners
        for corner in corners:
            liberty = [Path(pattern.replace("{corner}", corner.name)) for pattern in args.liberty]
            timing = run_corner(corner, liberty, Path(args.netlist), Path(args.spef), Path(args.sdc),
                                args.design, Path(args.work))
            print(describe(timing), flush=True)
            failed += [f"{slack.kind} at {corner.name}" for slack in (timing.hold, timing.setup) if slack.ns < 0]
            if args.untimed is not None and timing.untimed != args.untimed:
                raise StaError(f"corner {corner.name}: {timing.untimed} endpoints are untimed, but the block "
                               f"leaves {args.untimed} untimed on purpose; see {timing.report}")
    except (spec.SpecError, StaError) as error:
        print(f"error: {error}", file=sys.stderr)
        print("sta: FAIL", flush=True)
        return 1
    if failed:
        print(f"sta: FAIL, negative slack: {', '.join(failed)}", flush=True)
        return 1
    plural = "" if len(corners) == 1 else "s"
    print(f"sta: PASS, no negative hold or setup slack at {len(corners)} corner{plural}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
