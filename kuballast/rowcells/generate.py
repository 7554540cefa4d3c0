# Row-cell generation with lclayout

import json
import os
import platform
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
from lccommon.net_util import load_transistor_netlist
from lclayout.data_types import ChannelType
from lclayout.place import euler_placer

from kuballast import kit
from kuballast.rowcells import finish, techfile
from kuballast.views import lef

# placement candidates that are routed in turn, by count
PLACE_CANDIDATES = 8
ROUTE_ITERATIONS = 1000
# first Python whose hash(None) is a constant
MIN_PYTHON = (3, 12)
MODEL_KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PIN_DIRECTIONS = {"I": "INPUT", "O": "OUTPUT"}


class GenerateError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    width_um: float
    length_um: float


@dataclass(frozen=True)
class Schematic:
    cell: str
    ports: list[str]
    directions: dict[str, str]
    devices: list[Device]


def read_pininfo(path: Path, cell: str) -> tuple[list[str], dict[str, str]]:
    """Ports of a cell's CDL and the letter that its PININFO line gives each one."""
    path = Path(path)
    if not path.is_file():
        raise GenerateError(f"{path}: no such netlist")
    text = path.read_text()
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if header is None:
        raise GenerateError(f"{path}: no .SUBCKT {cell}")
    ports = header.group(1).split()
    info = re.search(r"^\*\.PININFO\s+([^\n]*)$", text[header.end():], re.IGNORECASE | re.MULTILINE)
    if info is None:
        raise GenerateError(f"{path}: {cell} has no *.PININFO line")
    kinds = {}
    for item in info.group(1).split():
        name, _, kind = item.partition(":")
        if name not in ports:
            raise GenerateError(f"{path}: PININFO names {name}, which is not a port of {cell}")
        kinds[name] = kind
    return ports, kinds


def read_cdl(path: Path, cell: str) -> Schematic:
    path = Path(path)
    ports, kinds = read_pininfo(path, cell)
    if not {"VDD", "VSS"} <= set(ports):
        raise GenerateError(f"{path}: {cell} needs ports VDD and VSS")

    # take pin directions from the CDL's PININFO line
    directions = {}
    for name, kind in kinds.items():
        if name not in ("VDD", "VSS"):
            if kind not in PIN_DIRECTIONS:
                raise GenerateError(f"{path}: pin {name} has direction '{kind}'; use I or O")
            directions[name] = PIN_DIRECTIONS[kind]
    unset = [p for p in ports if p not in directions and p not in ("VDD", "VSS")]
    if unset:
        raise GenerateError(f"{path}: PININFO gives no direction for {unset}")

    netlist = db.Netlist()
    netlist.case_sensitive = True
    try:
        netlist.read(str(path), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise GenerateError(f"{path}: unreadable netlist: {error}") from None
    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise GenerateError(f"{path}: no circuit {cell}")

    devices = []
    for device in circuit.each_device():
        model = device.device_class().name.lower()
        if model not in MODEL_KINDS:
            raise GenerateError(f"{path}: device {device.name} is a {model}; row cells take {sorted(MODEL_KINDS)}")
        devices.append(Device("M" + device.name, model, device.parameter("W"), device.parameter("L")))
    if not devices:
        raise GenerateError(f"{path}: {cell} has no transistors")
    return Schematic(cell, ports, directions, devices)


def check_sizes(schematic: Schematic, tech: techfile.RowTech) -> None:
    """Refuse a transistor that lclayout would draw at another size."""
    limits = {"sg13_lv_nmos": tech.max_nmos_width, "sg13_lv_pmos": tech.max_pmos_width}
    least_width = tech.um(tech.rules["Act_a"])
    length = tech.um(tech.rules["Gat_a"])
    for device in schematic.devices:
        where = f"{schematic.cell}: {device.name} ({device.model})"
        limit = tech.um(limits[device.model])
        if device.width_um > limit + 1e-9:
            raise GenerateError(f"{where} is {device.width_um} um wide; "
                                f"one finger in the row is at most {limit} um")

        # lclayout widens a narrower device without an error, and draws every gate at the least poly width
        if device.width_um < least_width - 1e-9:
            raise GenerateError(f"{where} is {device.width_um} um wide, below the kit's least Activ width "
                                f"(rule Act_a, {least_width} um)")
        if abs(device.length_um - length) > 1e-9:
            raise GenerateError(f"{where} is {device.length_um} um long; the row cells draw every gate "
                                f"at the kit's least GatPoly width (rule Gat_a, {length} um)")


def lclayout_netlist(source: Path, target: Path) -> None:
    # rename the models, because lclayout takes a model as NMOS only if its name starts with "n"
    text = Path(source).read_text()
    for model, kind in MODEL_KINDS.items():
        text = re.sub(rf"\b{model}\b", kind, text)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


def _row_diffusions(row, widths: dict[str, float]):
    """Net and height of each diffusion of a row, a shared one counted once."""
    diffusions = []
    previous = None
    for transistor in row:
        if transistor is None:
            previous = None
            continue
        width = widths[transistor.name]
        if previous is not None and previous.drain_net == transistor.source_net:
            net, height = diffusions[-1]
            diffusions[-1] = (net, max(height, width))
        else:
            diffusions.append((transistor.source_net, width))
        diffusions.append((transistor.drain_net, width))
        previous = transistor
    return diffusions


def output_diffusion(candidate, outputs: set[str], widths: dict[str, float]) -> float:
    """Summed height of the diffusions on output nets, in um."""
    return round(sum(height for row in (candidate.lower, candidate.upper)
                     for net, height in _row_diffusions(row, widths) if net in outputs), 6)


def placement_record(cell: str, candidate) -> dict:
    """A placement in lclayout's placement-file form."""
    locations, nets = {}, {}
    for y, row in enumerate((candidate.lower, candidate.upper)):
        for x, transistor in enumerate(row):
            if transistor is not None:
                locations[transistor.name] = [x, y]
                nets[transistor.name] = [transistor.source_net, transistor.gate_net, transistor.drain_net]
    return {"cell_name": cell, "description": f"lclayout transistor placement of cell '{cell}'",
            "placement_file_version": "0.0", "transistor_locations": locations, "transistor_nets": nets}


def placement_candidates(netlist: Path, schematic: Schematic) -> list[dict]:
    """lclayout's placements of least width, best first by output diffusion."""
    transistors, _ = load_transistor_netlist(str(netlist), schematic.cell)
    widths = {t.name: round(t.channel_width * 1e6, 6) for t in transistors}
    outputs = {pin.upper() for pin, direction in schematic.directions.items() if direction == "OUTPUT"}

    # pair every optimal NMOS row with every optimal PMOS row
    rows = [euler_placer._find_optimal_single_row_placements(euler_placer._transistors2graph(
        [t for t in transistors if t.channel_type == kind])) for kind in (ChannelType.NMOS, ChannelType.PMOS)]
    scored = []
    for lower in rows[0]:
        for upper in rows[1]:
            candidate = euler_placer._assemble_cell(list(lower), list(upper))
            record = placement_record(schematic.cell, candidate)

            # rank by straight gates, then output diffusion, then lclayout's wiring estimate; the
            # record's text breaks ties, so the order never depends on lclayout's set order
            key = (-euler_placer._num_gate_matches(candidate), output_diffusion(candidate, outputs, widths),
                   euler_placer.wiring_length_bbox(candidate), json.dumps(record, sort_keys=True))
            scored.append((key, record))
    scored.sort(key=lambda item: item[0])
    unique = {json.dumps(record, sort_keys=True): record for _, record in scored}
    return list(unique.values())


def check_placement(path: Path, netlist: Path, schematic: Schematic) -> None:
    """Refuse a committed placement that no longer fits the netlist."""
    renew = f"run 'make placements CELLS={schematic.cell}' and commit {path}"
    try:
        record = json.loads(Path(path).read_text())
        locations, nets = record["transistor_locations"], record["transistor_nets"]
        cell = record["cell_name"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise GenerateError(f"{path}: unreadable placement of {schematic.cell} ({error}); {renew}") from None
    if cell != schematic.cell:
        raise GenerateError(f"{path}: placement of {cell}, not of {schematic.cell}; {renew}")

    # compare names, gates and diffusion nets with the netlist
    transistors, _ = load_transistor_netlist(str(netlist), schematic.cell)
    expected = {t.name: t for t in transistors}
    if set(locations) != set(expected) or set(nets) != set(expected):
        raise GenerateError(f"{path}: placement of {schematic.cell} is stale, it places "
                            f"{sorted(locations)} and the netlist has {sorted(expected)}; {renew}")
    taken = set()
    for name, transistor in expected.items():
        try:
            source, gate, drain = nets[name]
            x, y = locations[name]
        except (TypeError, ValueError):
            raise GenerateError(f"{path}: placement of {schematic.cell} is garbled at {name}; {renew}") from None
        if gate != transistor.gate_net or {source, drain} != {transistor.source_net, transistor.drain_net}:
            raise GenerateError(f"{path}: placement of {schematic.cell} is stale, {name} is placed as "
                                f"{source} {gate} {drain} and the netlist has {' '.join(transistor.terminals())}; "
                                f"{renew}")
        row = 0 if transistor.channel_type == ChannelType.NMOS else 1
        if y != row or not isinstance(x, int) or x < 0 or (x, y) in taken:
            raise GenerateError(f"{path}: placement of {schematic.cell} puts {name} at ({x}, {y}); {renew}")
        taken.add((x, y))


def run_lclayout(cell: str, netlist: Path, tech_path: Path, out_dir: Path, placement_in: Path) -> Path:
    """Route a given placement with lclayout, for a netlist that lies in out_dir."""
    # refuse Python 3.11: there hash(None) differs between builds of the interpreter, and
    # lclayout's router breaks cost ties in the order of sets that hold None
    if sys.version_info < MIN_PYTHON:
        raise GenerateError(f"lclayout's routing repeats only under Python {MIN_PYTHON[0]}.{MIN_PYTHON[1]} "
                            f"or later, and this is {platform.python_version()}")

    out_dir.mkdir(parents=True, exist_ok=True)
    log = out_dir / f"{cell}.lclayout.log"
    placement = out_dir / f"{cell}.placement.json"
    placement.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    # hand lclayout the placement, which it then routes alone
    placement.write_text(Path(placement_in).read_text())

    # run inside the work folder with relative paths, so that no build path reaches the layout
    tech_copy = out_dir / "tech.py"
    tech_copy.write_text(Path(tech_path).read_text())
    command = [
        sys.executable, "-c", "from lclayout.standalone import main; main()",
        "--cell", cell, "--netlist", Path(netlist).name, "--tech", tech_copy.name,
        "--output-dir", ".", "--placement-file", placement.name,
        "--placer", "meta", "--place-max-candidates", "1",
        "--route-max-iter", str(ROUTE_ITERATIONS), "--log", log.name,
    ]

    # fix the hash seed, because lclayout iterates over sets of net names
    env = dict(os.environ, PYTHONHASHSEED="0")
    result = subprocess.run(command, env=env, cwd=out_dir, capture_output=True, text=True)
    gds = out_dir / f"{cell}.gds"
    if result.returncode != 0 or not gds.is_file():
        tail = (log.read_text() if log.is_file() else "")[-2000:] + result.stderr[-2000:]
        raise GenerateError(f"lclayout failed on {cell} (exit {result.returncode}); log {log}:\n{tail}")
    errors = [line for line in log.read_text().splitlines() if " ERROR: " in line]
    if errors:
        raise GenerateError(f"lclayout reported errors on {cell}:\n" + "\n".join(errors))
    return gds


def place_cell(schematic: Schematic, netlist: Path, tech_path: Path, work: Path, committed: Path) -> Path:
    """Route the best candidates in turn and keep the first that lclayout completes."""
    failures = []
    for number, record in enumerate(placement_candidates(netlist, schematic)[:PLACE_CANDIDATES], 1):
        trial = work / "candidate.placement.json"
        trial.parent.mkdir(parents=True, exist_ok=True)
        trial.write_text(json.dumps(record, sort_keys=True))
        print(f"{schematic.cell}: routing placement candidate {number}", flush=True)
        try:
            raw = run_lclayout(schematic.cell, netlist, tech_path, work, trial)
        except GenerateError as error:
            failures.append(f"candidate {number}: {str(error).splitlines()[0]}")
            continue
        committed.write_text(json.dumps(record, sort_keys=True))
        return raw
    raise GenerateError(f"no placement of {schematic.cell} could be routed:\n" + "\n".join(failures))


def generate(cell: str, build: Path = Path("build"), cells_dir: Path = Path("cells"),
             kit_name: str = kit.DEFAULT_KIT, place: bool = False) -> Path:
    """Generate a row cell; with place, choose a new placement and keep it beside the CDL."""
    build = Path(build)
    cdl = Path(cells_dir) / f"{cell}.cdl"
    schematic = read_cdl(cdl, cell)

    tech_path = build / "rowcells" / "tech.py"
    tech = techfile.write(tech_path, kit_name)
    check_sizes(schematic, tech)

    work = build / "rowcells" / cell
    netlist = work / f"{cell}.sp"
    lclayout_netlist(cdl, netlist)
    # keep the chosen placement beside the CDL, so that every build routes the same one
    committed = Path(cells_dir) / f"{cell}.placement.json"
    if place:
        raw = place_cell(schematic, netlist, tech_path, work, committed)
    else:
        if not committed.is_file():
            raise GenerateError(f"{committed}: no placement; run 'make placements CELLS={cell}' "
                                f"to place {cell}, and commit the file")
        check_placement(committed, netlist, schematic)
        raw = run_lclayout(cell, netlist, tech_path, work, committed)

    target = build / "gds" / f"{cell}.gds"
    finish.finish(raw, target, cell, schematic.ports, kit_name)

    geometry = kit.row_geometry(kit_name)
    text = lef.write_row_lef(target, cell, geometry.site, schematic.directions)
    lef_path = build / "lef" / f"{cell}.lef"
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(text)
    return target


def main(argv: list[str]) -> int:
    place = argv[:1] == ["--place"]
    cells = argv[1:] if place else argv
    if not cells or any(c.startswith("-") for c in cells):
        print("usage: python -m kuballast.rowcells.generate [--place] CELL [CELL ...]", file=sys.stderr)
        return 2
    for cell in cells:
        print(f"generating {cell}{' with a new placement' if place else ''}", flush=True)
        try:
            path = generate(cell, place=place)
        except (GenerateError, finish.FinishError, techfile.TechError, kit.KitError, lef.LefError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
