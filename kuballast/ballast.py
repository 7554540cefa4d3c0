# Per-finger ballast of a pad driver

from __future__ import annotations

import argparse
import itertools
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from kuballast import kit, spec
from kuballast.blocks import driver

DEFAULT_GDS = Path("build/gds") / f"{driver.CELL}.gds"
DEFAULT_ROW = "ballast_spread_npbal"
PAD = "PAD"
SUPPLIES = ("IOVDD", "IOVSS", "VDD", "VSS")
NMOS_CLASS = "sg13_hv_nmos"
MODEL = ("model: rsh_nwell * l / w for each bridge, contacts and vias in parallel, "
         "metal squares along the straight path")
VALUES_NOTE = ("contacts, vias and metal take the kit's typical values (its typical interconnect technology "
               "file, CONDUCTOR and VIA entries) at every corner, only rsh_nwell changes")


class BallastError(Exception):
    pass


class InputError(BallastError):
    """A file that cannot be read, as against a layout that fails the check."""


@dataclass(frozen=True)
class Interconnect:
    metal1: float
    metal2: float
    contact: float
    via1: float

    @staticmethod
    def from_kit(kit_name: str = kit.DEFAULT_KIT) -> Interconnect:
        return Interconnect(kit.sheet_resistance("Metal1", kit_name), kit.sheet_resistance("Metal2", kit_name),
                      kit.cut_resistance("ContIntActiv", kit_name), kit.cut_resistance("Via1", kit_name))


@dataclass(frozen=True)
class Finger:
    """One finger's path from drain to PAD; lengths in um."""
    tap: tuple[float, float]
    gap: float
    facing: float
    drain_contacts: int
    tap_contacts: int
    island_contacts: int
    island_vias: int
    strap_squares: float
    pad_squares: float

    @property
    def squares(self) -> float:
        return self.gap / self.facing

    def fixed(self, values: Interconnect) -> float:
        """Contacts, vias and metal in ohm."""
        cuts = 1 / self.drain_contacts + 1 / self.tap_contacts + 1 / self.island_contacts
        return (values.contact * cuts + values.via1 / self.island_vias
                + values.metal1 * self.strap_squares + values.metal2 * self.pad_squares)

    def resistance(self, rsh_nwell: float, values: Interconnect) -> float:
        return rsh_nwell * self.squares + self.fixed(values)


# spread arithmetic

def least_greatest(values) -> tuple[float, float]:
    values = list(values)
    if not values:
        raise BallastError("no finger to compare")
    return min(values), max(values)


def spread_pct(values) -> float:
    least, greatest = least_greatest(values)
    if not least > 0:
        raise BallastError(f"the least ballast {least} ohm is not positive, so it has no spread")
    return (greatest - least) / least * 100


def judge(spread: float, corner: str, limit: spec.Limit) -> str | None:
    """The failure message when the spread passes the row's max, else None."""
    if limit.max is None:
        raise BallastError(f"row {limit.name} has no max")
    if spread <= limit.max:
        return None
    return (f"ballast: spread {spread:.4f} {limit.unit} at corner {corner} passes the limit "
            f"{limit.max:g} {limit.unit} of row {limit.name} ({limit.figure})")


# conductor squares

def _at(point: db.Point, dbu: float) -> str:
    return f"({point.x * dbu:g}, {point.y * dbu:g}) um"


def _inside_point(polygon: db.Polygon) -> db.Point:
    piece = next(iter(polygon.decompose_trapezoids()))
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def _squares_along_x(conductor: db.Region, x0: int, x1: int, y: int) -> float | None:
    # cut the conductor into slabs between its vertices, each of constant cross-section
    low, high = min(x0, x1), max(x0, x1)
    extent = conductor.bbox()
    clipped = conductor & db.Region(db.Box(low, extent.bottom, high, extent.top))
    stops = {low, high} | {edge.p1.x for polygon in clipped.each() for edge in polygon.each_edge()}
    stops = sorted(x for x in stops if low <= x <= high)

    squares = 0.0
    for u, v in zip(stops, stops[1:]):
        slab = (clipped & db.Region(db.Box(u, extent.bottom, v, extent.top))).merged()
        pieces = list(slab.interacting(db.Region(db.Box(u, y - 1, v, y + 1))).each())
        if len(pieces) != 1:
            return None
        squares += (v - u) ** 2 / pieces[0].area()
    return squares


def path_squares(conductor: db.Region, start: db.Point, end: db.Point, what: str, dbu: float = 0.001) -> float:
    """Squares of a conductor along a straight path, length over width summed slab by slab."""
    squares = None
    if start.y == end.y:
        squares = _squares_along_x(conductor, start.x, end.x, start.y)
    elif start.x == end.x:
        squares = _squares_along_x(conductor.transformed(db.Trans(db.Trans.M45)), start.y, end.y, start.x)
    if squares is None:
        raise BallastError(f"{what} does not run straight and unbroken from {_at(start, dbu)} to {_at(end, dbu)}")
    return squares


def pin_path(conductor: db.Region, pins: db.Region, start: db.Point, what: str, dbu: float = 0.001) -> db.Point:
    """The nearest point of a pin that a straight run of the conductor reaches from start."""
    found = []
    for turn in range(4):
        rotate = db.Trans(turn, False, 0, 0)
        wire, targets, origin = conductor.transformed(rotate), pins.transformed(rotate), rotate * start
        far = wire.bbox().right
        if far <= origin.x:
            continue

        # follow the conductor along +x, then meet the first pin on that run
        ray = (wire & db.Region(db.Box(origin.x, origin.y - 1, far, origin.y + 1))).merged()
        runs = [p.bbox() for p in ray.each() if p.bbox().left == origin.x]
        if not runs:
            continue
        reach = runs[0].right
        hits = (targets & db.Region(db.Box(origin.x, origin.y - 1, reach, origin.y + 1))).merged()
        if not hits.is_empty():
            entry = min(p.bbox().left for p in hits.each())
            found.append((entry - origin.x, rotate.inverted() * db.Point(entry, origin.y)))
    if not found:
        raise BallastError(f"no straight run of {what} leads from {_at(start, dbu)} to a {PAD} pin")
    return min(found, key=lambda item: item[0])[1]


# extraction

def read_layout(path: Path) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    layout = kit.read_gds(path, InputError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, expected exactly one")
    tops[0].flatten(-1, True)
    return layout, tops[0]


class Extraction:
    """Nets and hv NMOS devices of a flat layout, with NWell left out of the connectivity."""

    def __init__(self, layout: db.Layout, top: db.Cell, kit_name: str = kit.DEFAULT_KIT):
        self.layout, self.top, self.kit_name = layout, top, kit_name
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        make = lambda name: l2n.make_layer(self.index(name), name)  # noqa: E731
        activ, psd, self.nwell, self.poly, oxide = (make(f"{name}.drawing") for name in
                                                    ("Activ", "pSD", "NWell", "GatPoly", "ThickGateOx"))
        self.cuts = [make(f"{name}.drawing") for name in kit.CUT_LAYERS]
        self.metals = [make(f"{name}.drawing") for name in kit.METAL_LAYERS]
        labels = [l2n.make_text_layer(self.index(f"{name}.text"), f"{name}.text") for name in kit.METAL_LAYERS]

        # derive diffusion, gate and N+ source/drain layers
        self.diffusion = activ - self.poly
        nactiv = activ - psd
        self.nplus_well = (nactiv & self.nwell) - self.poly
        self.nsd = (nactiv - self.poly) - self.nwell
        gate = ((nactiv & self.poly) & oxide) - self.nwell
        bulk = nactiv - self.nwell

        # extract hv NMOS devices
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(NMOS_CLASS),
                            {"SD": self.nsd, "G": gate, "P": self.poly, "W": bulk})

        # connect diffusion and poly up through every metal; the bulk joins nothing, so it stays off every net
        for layer in [self.diffusion, self.nsd, self.nplus_well, self.poly, bulk] + self.cuts + self.metals:
            l2n.connect(layer)
        l2n.connect(self.nsd, self.diffusion)
        l2n.connect(self.nplus_well, self.diffusion)
        l2n.connect(self.diffusion, self.cuts[0])
        l2n.connect(self.poly, self.cuts[0])
        for k, cut in enumerate(self.cuts):
            l2n.connect(cut, self.metals[k])
            if k:
                l2n.connect(cut, self.metals[k - 1])
        for metal, label in zip(self.metals, labels):
            l2n.connect(metal, label)
        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(top.name)
        self.contacts, self.vias = self.flat("Cont.drawing"), self.flat("Via1.drawing")

        # take the one PAD net, its Metal2 and its pins
        pads = [net for net in self.circuit.each_net() if net.name == PAD]
        if len(pads) != 1:
            raise BallastError(f"cell {top.name}: {len(pads)} nets named {PAD}, expected exactly one")
        self.pad = pads[0]
        self.pad_metal2 = self.shapes(self.pad, self.metals[1])
        self.pad_pins = self.flat("Metal2.pin").interacting(self.pad_metal2)

    def index(self, name: str) -> int:
        return self.layout.layer(*kit.layer(name, self.kit_name))

    def flat(self, name: str) -> db.Region:
        return db.Region(self.top.begin_shapes_rec(self.index(name))).merged()

    def net(self, layer: db.Region, polygon: db.Polygon):
        return self.l2n.probe_net(layer, _inside_point(polygon))

    def shapes(self, net, layer: db.Region) -> db.Region:
        return self.l2n.shapes_of_net(net, layer, True).merged()

    def output_nmos(self) -> list:
        """hv NMOS devices with a drain on a non-supply net that reaches N+ inside an NWell."""
        reached = {self.net(self.nplus_well, p).cluster_id for p in self.nplus_well.merged().each()}
        found = []
        for device in self.circuit.each_device():
            nets = [device.net_for_terminal(t) for t in ("S", "D")]
            if any(n is not None and n.cluster_id in reached and n.name not in SUPPLIES for n in nets):
                found.append(device)
        return found


# bridges

def _facing(a: db.Box, b: db.Box, others: list[db.Box]) -> tuple[int, int] | None:
    """Gap and facing length of two boxes that face each other with no third box between."""
    for turn in (db.Trans(0, False, 0, 0), db.Trans(db.Trans.M45)):
        p, q = sorted((a.transformed(turn), b.transformed(turn)), key=lambda box: box.left)
        low, high = max(p.bottom, q.bottom), min(p.top, q.top)
        if high <= low or q.left <= p.right:
            continue
        between = db.Box(p.right, low, q.left, high)
        if not any(o.transformed(turn).overlaps(between) for o in others):
            return q.left - p.right, high - low
    return None


def _between(a: db.Box, b: db.Box) -> tuple[db.Point, db.Point]:
    """Middles of the facing sides of two boxes apart along x or y; one point when they overlap."""
    for turn in (db.Trans(0, False, 0, 0), db.Trans(db.Trans.M45)):
        p, q = sorted((a.transformed(turn), b.transformed(turn)), key=lambda box: box.left)
        if p.right < q.left:
            y = (max(p.bottom, q.bottom) + min(p.top, q.top)) // 2
            return turn * db.Point(p.right, y), turn * db.Point(q.left, y)
    return a.center(), a.center()


def measure(path: Path, kit_name: str = kit.DEFAULT_KIT) -> list[Finger]:
    layout, top = read_layout(path)
    source = kit.layer("NWell.drawing", kit_name)
    index = layout.find_layer(*source)
    if index is None or top.begin_shapes_rec(index).at_end():
        raise BallastError(f"{path}: no NWell ({source[0]}/{source[1]}) shapes, so there is no bridge well")

    print(f"ballast: extracting nets and hv NMOS devices of {top.name}", flush=True)
    found = Extraction(layout, top, kit_name)
    pad, devices = found.pad, found.output_nmos()

    # find the marked wells
    marks = db.Texts(top.begin_shapes_rec(found.index("TEXT.drawing"))).with_text(driver.MARKER, False)
    wells = found.nwell.merged().interacting(marks)
    print(f"ballast: {len(devices)} output NMOS fingers, {wells.count()} NWell bridge wells marked "
          f"{driver.MARKER}", flush=True)
    if wells.is_empty():
        raise BallastError(f"{path}: no NWell carries a {driver.MARKER} marker, so there is no bridge")

    fingers = []
    for well in wells.each():
        where = f"the bridge well at {_at(well.bbox().center(), layout.dbu)}"
        pieces = [p for p in (found.nplus_well & db.Region(well)).merged().each()]
        if len(pieces) < 2:
            raise BallastError(f"{where} holds {len(pieces)} N+ diffusion, a bridge needs two")
        if not all(p.is_box() for p in pieces):
            raise BallastError(f"an N+ diffusion in {where} is not a rectangle")
        nets = [found.net(found.nplus_well, p) for p in pieces]
        boxes = [p.bbox() for p in pieces]

        # pair every facing tap and island
        for i, j in itertools.combinations(range(len(boxes)), 2):
            facing = _facing(boxes[i], boxes[j], [b for k, b in enumerate(boxes) if k not in (i, j)])
            if facing is None:
                continue
            if nets[i].cluster_id == nets[j].cluster_id:
                raise BallastError(f"a facing pair of N+ diffusions in {where} lies on one net, "
                                   f"{nets[i].name or nets[i].expanded_name()}, so it is no bridge")
            if pad.cluster_id not in (nets[i].cluster_id, nets[j].cluster_id):
                raise BallastError(f"a facing pair of N+ diffusions in {where} has no {PAD} side")
            tap, island = (i, j) if nets[j].cluster_id == pad.cluster_id else (j, i)
            fingers.append(_finger(found, devices, boxes[tap], nets[tap], boxes[island], facing, where))
    fingers.sort(key=lambda finger: finger.tap)
    if len(fingers) != len(devices):
        raise BallastError(f"{len(devices)} output NMOS fingers in the layout, {len(fingers)} measured bridges; "
                           f"a bridge well without its {driver.MARKER} marker drops out")
    return fingers


def _finger(found: Extraction, devices, tap: db.Box, net, island: db.Box, facing, where: str) -> Finger:
    um, contacts, pad_metal2 = found.layout.dbu, found.contacts, found.pad_metal2
    gap, length = facing

    # find the finger's drain diffusion on the tap net
    drivers = [d for d in devices if net.cluster_id in
               {n.cluster_id for n in (d.net_for_terminal("S"), d.net_for_terminal("D")) if n is not None}]
    if len(drivers) != 1:
        raise BallastError(f"the tap at {_at(tap.center(), um)} in {where} reaches {len(drivers)} output NMOS "
                           f"fingers, expected one")
    drain = db.Region([p for p in found.nsd.merged().each()
                       if found.net(found.nsd, p).cluster_id == net.cluster_id])

    # count the cuts on the drain, the tap and the island
    drain_cuts, tap_cuts = contacts.inside(drain), contacts.inside(db.Region(tap))
    island_cuts = contacts.inside(db.Region(island))
    island_vias = found.vias.inside(db.Region(island)).interacting(pad_metal2)
    for what, cuts in (("drain contacts", drain_cuts), ("tap contacts", tap_cuts),
                       ("island contacts", island_cuts), ("island Via1", island_vias)):
        if cuts.is_empty():
            raise BallastError(f"the tap at {_at(tap.center(), um)} in {where} has no {what}")

    # run Metal1 across from the drain's contact column to the tap's
    start, end = _between(drain_cuts.bbox(), tap_cuts.bbox())
    strap_squares = path_squares(found.shapes(net, found.metals[0]), start, end, "the Metal1 strap", um)

    # run PAD Metal2 from the island's Via1 array straight to the pin
    centre = island_vias.bbox().center()
    end = pin_path(pad_metal2, found.pad_pins, centre, f"{PAD} Metal2", um)
    pad_squares = path_squares(pad_metal2, centre, end, f"{PAD} Metal2", um)

    return Finger(tap=(tap.center().x * um, tap.center().y * um), gap=gap * um, facing=length * um,
                  drain_contacts=drain_cuts.count(), tap_contacts=tap_cuts.count(),
                  island_contacts=island_cuts.count(), island_vias=island_vias.count(),
                  strap_squares=strap_squares, pad_squares=pad_squares)


# report

def report(fingers: list[Finger], limits: spec.Spec, limit: spec.Limit, values: Interconnect,
           corners: list[spec.Corner] | None = None, bench: bool = False) -> list[str]:
    """Print every finger and each corner's spread; return the failure messages."""
    print(f"ballast: {MODEL}")
    print(f"ballast: {VALUES_NOTE}: Metal1 {values.metal1:g} and Metal2 {values.metal2:g} ohm/sq, "
          f"contact {values.contact:g} and Via1 {values.via1:g} ohm per cut")
    for k, finger in enumerate(fingers):
        print(f"ballast: finger {k} tap at ({finger.tap[0]:g}, {finger.tap[1]:g}) um: bridge l {finger.gap:g} / "
              f"w {finger.facing:g} um = {finger.squares:.4f} sq, contacts drain {finger.drain_contacts} tap "
              f"{finger.tap_contacts} island {finger.island_contacts}, Via1 {finger.island_vias}, Metal1 "
              f"{finger.strap_squares:.4f} sq, Metal2 {finger.pad_squares:.4f} sq, {finger.fixed(values):.3f} ohm "
              f"besides the bridge")

    failures = []
    for corner in corners or limits.corners:
        ohms = [finger.resistance(corner.rsh_nwell, values) for finger in fingers]
        least, greatest = least_greatest(ohms)
        spread = spread_pct(ohms)
        print(f"ballast: {corner.name} at rsh_nwell {corner.rsh_nwell:g} ohm/sq (the library's assumption), "
              f"{MODEL}")
        print("ballast: " + ", ".join(f"finger {k} {ohm:.3f}" for k, ohm in enumerate(ohms)) + " ohm")
        print(f"ballast: least {least:.3f} ohm (finger {ohms.index(least)}), greatest {greatest:.3f} ohm "
              f"(finger {ohms.index(greatest)})")
        if bench:
            # name the least and greatest finger beside the spread, with the variant's prefix
            variant = limit.figure.partition('.')[2].partition("_")[0]
            print(f"{limit.figure.partition('.')[2]} = {spread:.4f}")
            print(f"{variant}_least_ohm = {least:.3f}")
            print(f"{variant}_greatest_ohm = {greatest:.3f}")
        else:
            print(f"{limit.figure} = {spread:.4f} {limit.unit} at {corner.name} (max {limit.max:g} {limit.unit}, "
                  f"row {limit.name}), {MODEL}")
        failure = judge(spread, corner.name, limit)
        if failure:
            failures.append(failure)
    return failures


def check_netlist(path: Path, fingers: int) -> None:
    """Hold the netlist that a bench simulates to one bridge instance for each measured finger."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"cannot read the netlist {path}: {error.strerror}") from None
    bridges = sum(1 for line in lines if line[:1] in "XxRr" and driver.MARKER in line.split()[1:])
    print(f"ballast: {path} holds {bridges} {driver.MARKER} bridges")
    if bridges != fingers:
        raise BallastError(f"{path} holds {bridges} {driver.MARKER} bridges, not one for each of the {fingers} "
                           f"measured fingers, so it is no netlist of this driver with its ballast")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m kuballast.ballast",
                                     description="Measure each output finger's ballast and its spread.")
    parser.add_argument("gds", nargs="?", type=Path, default=DEFAULT_GDS)
    parser.add_argument("--limits", type=Path, default=Path(spec.DEFAULT_PATH))
    parser.add_argument("--row", default=DEFAULT_ROW)
    parser.add_argument("--corner", help="measure at this corner alone, and print its figure as a bench does")
    parser.add_argument("--netlist", type=Path,
                        help="fail unless this netlist holds one kuio_nwbal bridge for each measured finger")
    args = parser.parse_args(argv)
    started = time.monotonic()

    try:
        limits = spec.load(args.limits)
        limit = limits.limit(args.row)
        if limit.max is None:
            raise spec.SpecError(f"{args.limits}: row {limit.name} has no max")
        values = Interconnect.from_kit(limits.kit)
        print(f"ballast: reading {args.gds}", flush=True)
        corners = [limits.corner(args.corner)] if args.corner else None
        fingers = measure(args.gds, limits.kit)
        if args.netlist is not None:
            check_netlist(args.netlist, len(fingers))
        failures = report(fingers, limits, limit, values, corners, bench=bool(args.corner))
        code = 1 if failures else 0
    except (spec.SpecError, kit.KitError, InputError) as error:
        failures, code = [f"ballast: {error}"], 2
    except BallastError as error:
        failures, code = [f"ballast: {error}"], 1

    for failure in failures:
        print(failure, file=sys.stderr)
    print(f"ballast: {'pass' if code == 0 else 'fail'}, {time.monotonic() - started:.2f} s", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main())
