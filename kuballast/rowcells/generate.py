# Row-cell generation with lclayout

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from kuballast import kit
from kuballast.rowcells import finish, techfile
from kuballast.views import lef

# placement candidates that lclayout may try, by count
PLACE_CANDIDATES = 8
ROUTE_ITERATIONS = 1000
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


def read_cdl(path: Path, cell: str) -> Schematic:
    path = Path(path)
    if not path.is_file():
        raise GenerateError(f"{path}: no such netlist")
    text = path.read_text()
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if header is None:
        raise GenerateError(f"{path}: no .SUBCKT {cell}")
    ports = header.group(1).split()
    if not {"VDD", "VSS"} <= set(ports):
        raise GenerateError(f"{path}: {cell} needs ports VDD and VSS")

    # take pin directions from the CDL's PININFO line
    info = re.search(r"^\*\.PININFO\s+([^\n]*)$", text[header.end():], re.IGNORECASE | re.MULTILINE)
    if info is None:
        raise GenerateError(f"{path}: {cell} has no *.PININFO line")
    directions = {}
    for item in info.group(1).split():
        name, _, kind = item.partition(":")
        if name not in ports:
            raise GenerateError(f"{path}: PININFO names {name}, which is not a port of {cell}")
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
    limits = {"sg13_lv_nmos": tech.max_nmos_width, "sg13_lv_pmos": tech.max_pmos_width}
    for device in schematic.devices:
        limit = tech.um(limits[device.model])
        if device.width_um > limit + 1e-9:
            raise GenerateError(
                f"{schematic.cell}: {device.name} is {device.width_um} um wide; "
                f"one {device.model} finger in the row is at most {limit} um")


def lclayout_netlist(source: Path, target: Path) -> None:
    # rename the models, because lclayout takes a model as NMOS only if its name starts with "n"
    text = Path(source).read_text()
    for model, kind in MODEL_KINDS.items():
        text = re.sub(rf"\b{model}\b", kind, text)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


def run_lclayout(cell: str, netlist: Path, tech_path: Path, out_dir: Path, placement_in: Path | None) -> Path:
    """Run lclayout on a netlist that lies in out_dir."""
    out_dir.mkdir(parents=True, exist_ok=True)
    log = out_dir / f"{cell}.lclayout.log"
    placement = out_dir / f"{cell}.placement.json"
    placement.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    # start from the committed placement; lclayout reads it and routes that placement alone
    if placement_in is not None:
        placement.write_text(Path(placement_in).read_text())

    # run inside the work folder with relative paths: lclayout's placement changes with the paths it is given
    tech_copy = out_dir / "tech.py"
    tech_copy.write_text(Path(tech_path).read_text())
    command = [
        sys.executable, "-c", "from lclayout.standalone import main; main()",
        "--cell", cell, "--netlist", Path(netlist).name, "--tech", tech_copy.name,
        "--output-dir", ".", "--placement-file", placement.name,
        "--placer", "meta", "--place-max-candidates", str(PLACE_CANDIDATES),
        "--route-max-iter", str(ROUTE_ITERATIONS), "--log", log.name,
    ]

    # fix the hash seed: lclayout iterates over sets of net names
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


def generate(cell: str, build: Path = Path("build"), cells_dir: Path = Path("cells"),
             kit_name: str = kit.DEFAULT_KIT, place: bool = False) -> Path:
    """Generate a row cell; with place, let lclayout place it anew and commit the placement."""
    build = Path(build)
    cdl = Path(cells_dir) / f"{cell}.cdl"
    schematic = read_cdl(cdl, cell)

    tech_path = build / "rowcells" / "tech.py"
    tech = techfile.write(tech_path, kit_name)
    check_sizes(schematic, tech)

    work = build / "rowcells" / cell
    netlist = work / f"{cell}.sp"
    lclayout_netlist(cdl, netlist)
    # keep lclayout's placement beside the CDL, because its placer orders equal candidates
    # by object hash, which changes with the process environment
    committed = Path(cells_dir) / f"{cell}.placement.json"
    if not place and not committed.is_file():
        raise GenerateError(f"{committed}: no placement; run 'make placements' to let lclayout place {cell}")
    raw = run_lclayout(cell, netlist, tech_path, work, None if place else committed)
    if place:
        committed.write_text((work / f"{cell}.placement.json").read_text())

    target = build / "gds" / f"{cell}.gds"
    finish.finish(raw, target, cell, schematic.ports, kit_name)

    geometry = kit.row_geometry(kit_name)
    text = lef.write_row_lef(target, cell, geometry.site, geometry.site_width, geometry.row_height,
                             schematic.directions)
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
