# PAD capacitance hand sum

from __future__ import annotations

import argparse
import ast
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from kuballast import kit, nwell_lvs, spec
from kuballast.views import libtables

CELL = "kuio_drv_npbal"
PAD = "PAD"
BRIDGE = "kuio_nwbal"
ISLAND = "dpantenna"
WELL = "ddnwpsub"
DEFAULT_LIBERTY = "lib/kuio_{corner}.lib"

# take the sections that the driver's characteriser takes
MOS_LIBRARY = "cornerMOShv.lib"

# the PSP model behind each hv device at rfmode=0, as the kit's wrapper picks it
MOS_MODELS = {"sg13_hv_nmos": "sg13g2_hv_nmos_psp", "sg13_hv_pmos": "sg13g2_hv_pmos_psp"}

# The sum leaves out the drains' gate overlap and fringe to their held gates. From the PSP
# parameters (CGOV from lov and toxovo, CFR from cfrw) that is at most 0.42 fF per um of hv NMOS
# width and 0.17 fF per um of hv PMOS width, about 40 fF or 8 % here, so the Liberty value should
# lie 0 to 15 % above the sum once the junctions' temperature (a few per cent at ss and ff) is
# added. The band widens that range by 20 % each way. It still fails a sum that is off by a
# factor of 2, and also a doubled or halved wiring term, which is half of the sum.
BAND = (0.8, 1.4)

OMITTED = (
    "gate overlap and fringe capacitance of the output drains to their held gates (PSP CGOV and CFR, "
    "bias dependent, at most about 40 fF here)",
    "junction temperature: every junction takes its parameters at the model's reference temperature "
    "(21 to 27 C), while the characteriser runs ss at 125 C and ff at -40 C",
    "PSP's effective finger width WE on the gate edge, for which the drawn W is taken",
    "the off transistors' channels, and forward bias, which PAD inside the rails never reaches",
)

# capacitance parameters of a diode model with their ngspice aliases: scale, grading, potential
AREA = ("area", ("cj", "cj0", "cjo"), ("m", "mj"), ("vj", "pb"))
SIDEWALL = ("pj", ("cjsw", "cjp"), ("mjsw",), ("php",))

# the kit's junction devices whose capacitance the hand sum takes, and the label of each part
JUNCTION_PARTS = {
    ISLAND: {"d1": ((AREA, "area"),), "d2": ((AREA, "perimeter"),)},
    WELL: {"doutcaparea": ((AREA, "bottom"), (SIDEWALL, "sidewall")),
           "doutcapcorner": ((SIDEWALL, "corners"),)},
}

# JUNCAP2 parameters of a PSP model: scale, potential, grading for each part of a drain
MOS_PARTS = (("bottom", "cjorbot", "vbirbot", "pbot"),
             ("STI edge", "cjorsti", "vbirsti", "psti"),
             ("gate edge", "cjorgat", "vbirgat", "pgat"))

NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*(?![\w.])")
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
FUNCTIONS = {"sqrt": math.sqrt, "ln": math.log, "log": math.log, "exp": math.exp, "abs": abs, "min": min,
             "max": max, "pow": math.pow, "floor": math.floor}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|=|[^\s=]+")


class PadCapError(Exception):
    pass


def say(line: str) -> None:
    print(line, flush=True)


def femto(farads: float) -> str:
    return f"{farads * 1e15:.3f} fF"


# SPICE text

def statements(path: Path) -> list[str]:
    """A SPICE file's statements, comments dropped and continuation lines joined."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PadCapError(f"cannot read {path}: {error.strerror}") from None
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def head(statement: str) -> str:
    return statement.split()[0].lower()


def split(statement: str) -> tuple[list[str], dict[str, str]]:
    """A statement's positional words and its name=value pairs, in lower case as SPICE reads them."""
    tokens = TOKEN.findall(statement.lower())
    words, pairs, k = [], {}, 0
    while k < len(tokens):
        if k + 2 < len(tokens) and tokens[k + 1] == "=":
            pairs[tokens[k].lstrip("(")] = tokens[k + 2]
            k += 3
        else:
            words.append(tokens[k])
            k += 1
    return words, pairs


def number(text: str, where: str) -> float:
    return evaluate(text, {}, where)


# safe arithmetic

def evaluate(text: str, scope: dict[str, float], where: str) -> float:
    """The value of a SPICE parameter expression over the names in scope, with no eval."""
    body = text.strip().strip("'\"{}").lower().replace("^", "**")

    # write SPICE numbers with scale suffixes as plain floats
    def plain(match: re.Match) -> str:
        return repr(float(match.group(1)) * SCALE[match.group(2)])

    try:
        tree = ast.parse(NUMBER.sub(plain, body), mode="eval")
    except SyntaxError:
        raise PadCapError(f"{where}: cannot read the expression {text!r}") from None

    def walk(node) -> float:
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise PadCapError(f"{where}: {text!r} needs '{node.id}', which is not set there")
            return scope[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            value = OPERATORS[type(node.op)](walk(node.left), walk(node.right))
            if isinstance(value, complex):
                raise ValueError("a negative base under a fractional power")
            return value
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
                and not node.keywords):
            return float(FUNCTIONS[node.func.id](*(walk(argument) for argument in node.args)))
        raise PadCapError(f"{where}: {text!r} holds something other than arithmetic")

    try:
        return walk(tree)
    except (ArithmeticError, ValueError, TypeError) as error:
        raise PadCapError(f"{where}: cannot evaluate {text!r}: {error}") from None


# model libraries

@dataclass
class Subckt:
    name: str
    nodes: list[str]
    defaults: list[tuple[str, str]]
    params: list[tuple[str, str]]
    devices: list[str]
    where: str

    def scope(self, given: dict[str, float]) -> dict[str, float]:
        """Parameter values inside one instance: its own values over the subckt's defaults."""
        values: dict[str, float] = {}
        for name, text in self.defaults:
            values[name] = evaluate(text, values, f"{self.where} parameter {name}")
        values.update(given)
        for name, text in self.params:
            if name not in given:
                values[name] = evaluate(text, values, f"{self.where} parameter {name}")
        return values


@dataclass
class Library:
    """The statements of a corner section and every file that it includes."""
    files: list[Path]
    section: dict[str, float]
    texts: dict[Path, list[str]] = field(default_factory=dict)
    models: dict[str, dict[str, str]] = field(default_factory=dict)

    def model(self, name: str) -> dict[str, str]:
        if name in self.models:
            return self.models[name]
        for path in self.files:
            for statement in self.texts[path]:
                words, pairs = split(statement)
                if len(words) >= 2 and words[0] == ".model" and words[1] == name:
                    # drop the bracket that closes a parenthesised parameter list
                    self.models[name] = {key: value[:-1] if value.count(")") > value.count("(") else value
                                         for key, value in pairs.items()}
                    return self.models[name]
        raise PadCapError(f"no .model {name} in {', '.join(str(path) for path in self.files)}")

    def subckt(self, name: str) -> Subckt:
        for path in self.files:
            found = read_subckt(self.texts[path], name, str(path))
            if found is not None:
                return found
        raise PadCapError(f"no .subckt {name} in {', '.join(str(path) for path in self.files)}")


def read_subckt(texts: list[str], name: str, where: str) -> Subckt | None:
    for k, statement in enumerate(texts):
        words, pairs = split(statement)
        if words[:2] != [".subckt", name]:
            continue
        sub = Subckt(name, [word for word in words[2:] if word != "params:"], list(pairs.items()), [], [],
                     f"{where} .subckt {name}")
        for line in texts[k + 1:]:
            if head(line) == ".ends":
                return sub
            if head(line) in (".param", ".params"):
                sub.params += list(split(line)[1].items())
            elif not line.startswith("."):
                sub.devices.append(line)
        raise PadCapError(f"{where}: .subckt {name} has no .ends")
    return None


def open_library(path: Path, section: str | None) -> Library:
    """A library file, or one section of a corner library, with every file it includes."""
    if not path.is_file():
        raise PadCapError(f"model library {path} does not exist")
    texts = statements(path)
    if section is not None:
        starts = [k for k, line in enumerate(texts) if line.lower().split()[:2] == [".lib", section]]
        if not starts:
            raise PadCapError(f"{path} has no section {section}")
        ends = [k for k, line in enumerate(texts) if k > starts[0] and head(line) == ".endl"]
        texts = texts[starts[0] + 1:ends[0] if ends else len(texts)]
    library = Library([path], {}, {path: texts})

    # read the section's parameters in order
    for line in texts if section is not None else []:
        if head(line) in (".param", ".params"):
            for name, text in split(line)[1].items():
                library.section[name] = evaluate(text, library.section, f"{path} section {section}")

    # follow includes, each file once
    queue = [path]
    while queue:
        current = queue.pop(0)
        for line in library.texts[current]:
            words = line.split()
            if head(line) != ".include" or len(words) < 2:
                continue
            target = current.parent / words[1].strip("'\"")
            if target in library.texts:
                continue
            if not target.is_file():
                raise PadCapError(f"{current} includes {target}, which does not exist")
            library.texts[target] = statements(target)
            library.files.append(target)
            queue.append(target)
    return library


def parameter(model: dict[str, str], names: tuple[str, ...], scope: dict[str, float], where: str) -> float:
    for name in names:
        if name in model:
            return evaluate(model[name], scope, f"{where} {name}")
    raise PadCapError(f"{where} lacks parameter {names[0]}")


# depletion charge over the swing

def bias_factor(grading: float, potential: float, volts: float, where: str = "junction") -> float:
    """Mean capacitance over a reverse bias from 0 to volts, as a share of the zero-bias value."""
    if not 0 <= grading < 1 or potential <= 0:
        raise PadCapError(f"{where}: grading {grading:g} and potential {potential:g} V give no depletion capacitance")
    return potential / ((1 - grading) * volts) * ((1 + volts / potential) ** (1 - grading) - 1)


@dataclass
class Term:
    name: str
    zero: float
    factor: float
    count: int = 1

    @property
    def swing(self) -> float:
        return self.zero * self.factor


class Terms:
    """Terms by name, each summed over the devices that share its parameters."""

    def __init__(self) -> None:
        self.found: dict[str, Term] = {}

    def add(self, name: str, zero: float, factor: float, count: int = 1) -> None:
        if name in self.found:
            if not math.isclose(self.found[name].factor, factor, rel_tol=1e-12):
                raise PadCapError(f"term {name} mixes bias factors {self.found[name].factor} and {factor}")
            self.found[name].zero += zero
            self.found[name].count += count
        else:
            self.found[name] = Term(name, zero, factor, count)

    def __iter__(self):
        return iter(self.found.values())


# own netlist

@dataclass
class Device:
    name: str
    nodes: list[str]
    kind: str
    values: dict[str, str]


@dataclass
class OwnNetlist:
    path: Path
    devices: list[Device]
    capacitors: list[tuple[str, str, str, float]]


def read_netlist(path: Path, cell: str = CELL) -> OwnNetlist:
    if not path.is_file():
        raise PadCapError(f"own netlist {path} does not exist; build it with make own_extract")
    texts = statements(path)
    sub = read_subckt(texts, cell.lower(), str(path))
    if sub is None:
        raise PadCapError(f"{path} has no .subckt {cell}")
    # keep capacitors apart from the other devices
    netlist = OwnNetlist(path, [], [])
    for line in sub.devices:
        words, pairs = split(line)
        name = words[0]
        if name[0] == "c":
            if len(words) < 4:
                raise PadCapError(f"{path}: capacitor line '{line}' gives no value")
            netlist.capacitors.append((name, words[1], words[2], number(words[3], f"{path} {name}")))
        elif name[0] == "x":
            netlist.devices.append(Device(name, words[1:-1], words[-1], pairs))
        else:
            netlist.devices.append(Device(name, words[1:], name[0], pairs))
    return netlist


def pad_group(netlist: OwnNetlist) -> set[str]:
    """PAD and every net that a bridge joins to it, which all move together."""
    group, grown = {PAD.lower()}, True
    while grown:
        grown = False
        for device in netlist.devices:
            if device.kind == BRIDGE and len(device.nodes) >= 2 and set(device.nodes[:2]) & group:
                grown |= not set(device.nodes[:2]) <= group
                group |= set(device.nodes[:2])
    if group == {PAD.lower()}:
        raise PadCapError(f"{netlist.path} has no {BRIDGE} bridge on {PAD}, so it is not the ballasted "
                          f"driver's own netlist")
    return group


def instance_values(device: Device, where: str) -> dict[str, float]:
    return {key: number(value, f"{where} {device.name} {key}") for key, value in device.values.items()}


def check_rail(node: str, rail: str, where: str) -> None:
    """Refuse a junction whose far side is not the rail that keeps it in reverse bias over the swing."""
    if node.upper() != rail:
        raise PadCapError(f"{where}: the junction's far side is {node}, not {rail}, so its bias over the swing "
                          f"is not 0 to vddio in reverse")


# terms

def junction_terms(terms: Terms, subckt: Subckt, given: dict[str, float], diodes: Library, label: str,
                   volts: float) -> None:
    """Add the capacitance of one instance of a kit junction subckt."""
    scope = subckt.scope(given)
    parts = JUNCTION_PARTS[subckt.name]
    seen = set()
    for line in subckt.devices:
        words, pairs = split(line)
        if words[0][0] != "d" or len(words) < 4:
            continue
        model = diodes.model(words[3])
        where = f"{subckt.where} {words[0]} .model {words[3]}"
        if words[0] not in parts:
            # refuse capacitance on a device that the table does not name
            for _, scales, _, _ in (AREA, SIDEWALL):
                if any(name in model and parameter(model, (name,), scope, where) != 0 for name in scales):
                    raise PadCapError(f"{where} carries junction capacitance that the hand sum does not take")
            continue
        seen.add(words[0])
        for (size, scales, gradings, potentials), part in parts[words[0]]:
            if size not in pairs:
                raise PadCapError(f"{subckt.where} {words[0]} gives no {size}")
            amount = evaluate(pairs[size], scope, f"{subckt.where} {words[0]} {size}")
            scale = parameter(model, scales, scope, where)
            grading = parameter(model, gradings, scope, where)
            potential = parameter(model, potentials, scope, where)
            terms.add(f"{label} {words[3]} {part}", amount * scale, bias_factor(grading, potential, volts, where))
    missing = sorted(set(parts) - seen)
    if missing:
        raise PadCapError(f"{subckt.where} has no {', '.join(missing)}, which the hand sum takes")


def mos_terms(terms: Terms, device: Device, group: set[str], models: dict[str, dict[str, str]],
              scope: dict[str, float], volts: float, where: str) -> None:
    """Add the JUNCAP2 drain junctions that a transistor has on PAD's group."""
    model = models[device.kind]
    label = "nmos" if "nmos" in device.kind else "pmos"
    there = f"{where} .model {MOS_MODELS[device.kind]}"
    if len(device.nodes) != 4:
        raise PadCapError(f"{where}: {device.name} does not have four terminals")
    drain, gate, source, bulk = device.nodes
    if gate in group or bulk in group:
        raise PadCapError(f"{where}: {device.name} has its gate or bulk on {PAD}, which the hand sum does not take")
    check_rail(bulk, "IOVSS" if label == "nmos" else "IOVDD", f"{where} {device.name}")

    # split the perimeter as PSP does with swjuncap=3: the gate edge is W, the rest faces STI
    switch = parameter(model, ("swjuncap",), scope, there)
    if switch not in (2, 3) or parameter(model, ("swjunasym",), scope, there) != 0:
        raise PadCapError(f"{there}: the hand sum takes symmetric JUNCAP2 junctions with swjuncap 2 or 3")
    values = instance_values(device, where)
    for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
        if terminal not in group:
            continue
        if area not in values or perimeter not in values or "w" not in values:
            raise PadCapError(f"{where}: {device.name} gives no {area}, {perimeter} and w")
        width = values["w"] * values.get("m", 1.0)
        lengths = {"bottom": values[area] * values.get("m", 1.0),
                   "STI edge": values[perimeter] * values.get("m", 1.0) - (width if switch == 3 else 0.0),
                   "gate edge": width}
        for part, scale, potential, grading in MOS_PARTS:
            factor = bias_factor(parameter(model, (grading,), scope, there),
                                 parameter(model, (potential,), scope, there), volts, there)
            terms.add(f"{label} drain {part} ({scale})", lengths[part] * parameter(model, (scale,), scope, there),
                      factor)


def hand_sum(netlist: OwnNetlist, corner: spec.Corner, models_dir: Path, bridge_library: Path) -> Terms:
    """Every term of PAD's capacitance over the corner's swing."""
    volts = corner.vddio
    group = pad_group(netlist)
    where = str(netlist.path)
    terms = Terms()

    # sum the wiring that crosses the group's edge; the corner's CAP section leaves plain C lines alone
    wiring = [value for _, a, b, value in netlist.capacitors if (a in group) != (b in group)]
    terms.add("wiring", sum(wiring), 1.0, len(wiring))

    # open the models that the characteriser loads
    diodes = open_library(models_dir / kit.DIODE_LIBRARY, kit.DIODE_SECTION)
    transistors = open_library(models_dir / MOS_LIBRARY, f"mos_{corner.process}")
    bridges = open_library(bridge_library, None)
    bridge = bridges.subckt(BRIDGE)
    well = diodes.subckt(WELL)
    island = diodes.subckt(ISLAND)
    models: dict[str, dict[str, str]] = {}

    for device in netlist.devices:
        touched = set(device.nodes) & group
        if not touched:
            continue
        if device.kind == BRIDGE:
            # take each well junction inside the bridge on its outer net
            outer = dict(zip(bridge.nodes, device.nodes))
            scope = bridge.scope(instance_values(device, where))
            for line in bridge.devices:
                words, pairs = split(line)
                if words[-1] != WELL:
                    continue
                node, substrate = (outer.get(name, name) for name in words[1:3])
                check_rail(substrate, "IOVSS", f"{where} {device.name} {words[0]}")
                if node in group:
                    given = {key: evaluate(value, scope, f"{bridge.where} {words[0]} {key}")
                             for key, value in pairs.items()}
                    junction_terms(terms, well, given, diodes, "bridge well", volts)
        elif device.kind == ISLAND:
            # hold the P+ anode on PAD and the NWell cathode on IOVDD
            if len(device.nodes) != 2 or device.nodes[0] not in group:
                raise PadCapError(f"{where}: {device.name} does not have its P+ side on {PAD}")
            check_rail(device.nodes[1], "IOVDD", f"{where} {device.name}")
            junction_terms(terms, island, instance_values(device, where), diodes, "island", volts)
        elif device.kind in MOS_MODELS:
            if device.kind not in models:
                models[device.kind] = transistors.model(MOS_MODELS[device.kind])
            mos_terms(terms, device, group, models, transistors.section, volts, where)
        else:
            raise PadCapError(f"{where}: {device.name} ({device.kind}) sits on {PAD}'s nets, and the hand sum "
                              f"has no term for it")
    return terms


# Liberty

@dataclass(frozen=True)
class PadValue:
    path: Path
    rise: float
    fall: float


def liberty_pad(path: Path, cell: str = CELL) -> PadValue:
    """PAD's rise and fall capacitance of the cell, in farad."""
    try:
        library = libtables.load(path)
    except libtables.LibertyReadError as error:
        raise PadCapError(str(error)) from None
    if not libtables.header_matches(path.read_text(), "capacitive_load_unit", "1,pf"):
        raise PadCapError(f"{path} does not give capacitance in units of 1 pF")
    if cell not in library.groups:
        raise PadCapError(f"{path} has no cell {cell}")
    pins = [pin for pin in library.groups[cell].get_groups("pin")
            if pin.args and str(pin.args[0]).strip('"') == PAD]
    if not pins:
        raise PadCapError(f"{path}: cell {cell} has no pin {PAD}")
    values = []
    for key in ("rise_capacitance", "fall_capacitance"):
        value = pins[0].get(key)
        if value is None:
            raise PadCapError(f"{path}: pin {PAD} of {cell} has no {key}")
        try:
            values.append(float(str(getattr(value, "value", value)).strip('"')) * 1e-12)
        except ValueError:
            raise PadCapError(f"{path}: {key} of pin {PAD} is not a number: {value}") from None
    return PadValue(path, *values)


# report

def check_corner(netlist: OwnNetlist, corner: spec.Corner, liberty: Path, models_dir: Path,
                 bridge_library: Path, band: tuple[float, float] = BAND) -> bool:
    say(f"padcap: corner {corner.name}, vddio {corner.vddio:g} V, junctions over a reverse bias of 0 to "
        f"{corner.vddio:g} V, models {MOS_LIBRARY} mos_{corner.process}, {kit.DIODE_LIBRARY} {kit.DIODE_SECTION} "
        f"and {bridge_library.name}")
    terms = list(hand_sum(netlist, corner, models_dir, bridge_library))
    pad = liberty_pad(liberty)
    say(f"  {'term':<44} {'count':>5} {'zero bias':>12} {'factor':>7} {'over swing':>12}")
    for term in terms:
        say(f"  {term.name:<44} {term.count:>5} {femto(term.zero):>12} {term.factor:>7.4f} {femto(term.swing):>12}")
    total = sum(term.swing for term in terms)
    say(f"  {'hand sum':<44} {'':>5} {'':>12} {'':>7} {femto(total):>12}")

    # compare both edges with the band
    good = True
    for edge, value in (("rise", pad.rise), ("fall", pad.fall)):
        ratio = value / total
        inside = band[0] <= ratio <= band[1]
        good &= inside
        say(f"  Liberty {edge}_capacitance {value * 1e12:.6f} pF ({liberty}), ratio {ratio:.3f}, "
            f"band {band[0]:g} to {band[1]:g}: {'inside' if inside else 'OUTSIDE'}")
    return good


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m kuballast.padcap",
                                     description=f"Compare {CELL}'s PAD capacitance in its Liberty with a hand sum.")
    parser.add_argument("--liberty", default=DEFAULT_LIBERTY, help="Liberty path, {corner} standing for the corner")
    parser.add_argument("--corner", help="check this corner alone")
    parser.add_argument("--limits", type=Path, default=Path(spec.DEFAULT_PATH))
    parser.add_argument("--netlist", type=Path, help="own netlist, by default the one that signoff names")
    parser.add_argument("--config", type=Path, default=nwell_lvs.CONFIG,
                        help="signoff configuration whose extracted entry names the own netlist")
    parser.add_argument("--models", type=Path, help="the kit's ngspice model folder")
    parser.add_argument("--bridge-library", type=Path, default=kit.BRIDGE_MODEL)
    args = parser.parse_args(argv)
    started = time.monotonic()

    try:
        # read the corners and the own netlist
        limits = spec.load(args.limits)
        corners = [limits.corner(args.corner)] if args.corner else limits.corners
        models_dir = args.models or kit.kit_dir(limits.kit) / kit.NGSPICE_MODELS
        path = args.netlist or nwell_lvs.own_netlist_path(CELL, args.config)
        say(f"padcap: reading {path}")
        netlist = read_netlist(path)

        # check every corner against its own Liberty
        failed = [corner.name for corner in corners
                  if not check_corner(netlist, corner, Path(args.liberty.replace("{corner}", corner.name)),
                                      models_dir, args.bridge_library)]

        # name what the sum leaves out
        say("padcap: left out of the hand sum:")
        for item in OMITTED:
            say(f"  {item}")
        problems = [f"padcap: PAD capacitance outside the band at {', '.join(failed)}"] if failed else []
    except (PadCapError, spec.SpecError, kit.KitError, nwell_lvs.LvsError) as error:
        problems = [f"padcap: {error}"]

    for problem in problems:
        print(problem, file=sys.stderr)
    say(f"padcap: {'fail' if problems else 'pass'}, {time.monotonic() - started:.2f} s")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
