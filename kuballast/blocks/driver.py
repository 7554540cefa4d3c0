# Pad driver block generator

from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from kuballast import kit
from kuballast import electromigration as em
from kuballast.blocks import slot

CELL = "kuio_drv_npbal"
MARKER = "kuio_nwbal"
RAIL_LAYERS = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
RAIL_VIAS = {"Metal4": "Via3", "Metal5": "Via4", "TopMetal1": "TopVia1", "TopMetal2": "TopVia2"}
GRID = 5

# placement of the output arrays, in nm: the NMOS fingers' bottom above the
# lower IOVSS strip's bottom, the PMOS fingers' above the lower IOVDD strip's,
# the height that a finger's gate bus, thick oxide and guard ring add above it,
# and the left end of the arrays
NMOS_ABOVE_STRIP = 9000
PMOS_ABOVE_STRIP = 4000
RING_ABOVE_FINGER = 2000
ARRAY_LEFT = 15000
VIA_INSET = 100

# the gate drivers' NMOS row above the upper IOVSS strip's bottom, and their
# PMOS row above the lower IOVDD strip's bottom, in nm
DRIVER_NMOS_ABOVE_STRIP = 5500
DRIVER_PMOS_ABOVE_STRIP = 6000

# room that each side's guard ties need, from the edge inwards
EDGE_CLEARANCE = 4100

# the kit cells whose rated current and pad diode the driver matches
RATED_CELL = "sg13g2_IOPadOut16mA"
DIODE_CELL = "sg13g2_DCPDiode"

# the N+ ring around each P+ island: its contacted Activ width, and the
# room above the PMOS fingers that it takes from the PG gate bus
ISLAND_RING = 400


class DriverError(Exception):
    pass


@dataclass(frozen=True)
class DriverParams:
    fingers: int = 8
    nmos_width: float = 6.0
    pmos_width: float = 14.0
    length: float = 0.45
    bridge: float = 1.0
    landing: float = 5.0
    # rated DC current in mA and island width in um; None takes the kit's
    # output cell's drive current and its pad diode's stripe
    current: float | None = None
    island: float | None = None


# gate drivers: name, kind, total width, gate count, source, gate, drain
GATE_DRIVER_NMOS = (
    ("MND0", "n", 1.0, 1, "IOVSS", "PGATE", "net1"),
    ("MND1", "n", 1.0, 1, "IOVSS", "NG", "net1"),
    ("MND2", "n", 8.0, 2, "IOVSS", "net1", "PG"),
    ("MND3", "n", 2.0, 1, "net4", "NGATE", "net3"),
    ("MND4", "n", 2.0, 1, "IOVSS", "PG", "net4"),
    ("MND5", "n", 5.0, 2, "IOVSS", "net3", "NG"),
)
GATE_DRIVER_PMOS = (
    ("MPD0", "p", 4.0, 1, "net2", "PGATE", "net1"),
    ("MPD1", "p", 4.0, 1, "IOVDD", "NG", "net2"),
    ("MPD2", "p", 16.0, 2, "IOVDD", "net1", "PG"),
    ("MPD3", "p", 2.0, 1, "IOVDD", "NGATE", "net3"),
    ("MPD4", "p", 2.0, 1, "IOVDD", "PG", "net3"),
    ("MPD5", "p", 10.0, 2, "IOVDD", "net3", "NG"),
)


def nm(value: float) -> int:
    """Round a length in um to the 5 nm grid, in nm."""
    return int(round(value * 1000 / GRID)) * GRID


def up(value: float) -> int:
    return int(math.ceil(round(value * 1000 / GRID, 6))) * GRID


@dataclass
class Rules:
    values: dict = field(default_factory=dict)

    def __getitem__(self, name: str) -> int:
        if name not in self.values:
            self.values[name] = up(kit.rule(name))
        return self.values[name]


@dataclass(frozen=True)
class Frame:
    """Positions in nm that the whole block is built from."""
    pitch: int
    y_drv: int
    y_nmos: int
    y_pmos: int
    pad: tuple
    strips: dict
    edges: tuple
    iovss_low: tuple
    iovss_high: tuple
    iovdd_low: tuple
    iovdd_high: tuple
    current: float
    island: int


def island_ring_space(rules) -> int:
    """Gap between a P+ island and its N+ ring: the pSD edge lies between them."""
    return rules["pSD_c"] + rules["pSD_d"]


def pmos_bus_raise(rules) -> int:
    """How far the PG bus must rise above the PMOS fingers to clear the island rings."""
    # the bus and the ring's side run parallel for microns, so M1.e's spacing applies
    ring_top = island_ring_space(rules) + ISLAND_RING
    return max(0, ring_top + rules["M1_e"] - (rules["M1_e"] + 20))


def pmos_oxide_below(rules) -> int:
    """Thick oxide below the PMOS fingers, enough to enclose the island rings."""
    return max(1000, island_ring_space(rules) + ISLAND_RING + rules["TGO_a"])


def frame(params: DriverParams, kit_name: str = kit.DEFAULT_KIT) -> Frame:
    """Read the kit's I/O geometry and place the outline; refuse parameters that do not fit."""
    geometry = kit.io_geometry(kit_name)
    rules = Rules()

    # check the parameters against the kit's rules
    if params.fingers < 2 or params.fingers % 2:
        raise DriverError(f"fingers must be an even count of at least 2, not {params.fingers}")
    if nm(params.length) < rules["Gat_a3"] or nm(params.length) < rules["Gat_a4"]:
        raise DriverError(f"gate length {params.length} um is below the kit's hv minimum "
                          f"{max(rules['Gat_a3'], rules['Gat_a4']) / 1000} um")
    if nm(params.bridge) < rules["Act_b"]:
        raise DriverError(f"bridge {params.bridge} um is below the kit's Activ spacing "
                          f"{rules['Act_b'] / 1000} um")

    # rate the driver like the kit's output cell, and match its pad diode's stripe
    current = kit.drive_current(RATED_CELL, kit=kit_name) if params.current is None else params.current
    if not current > 0:
        raise DriverError(f"rated current {current} mA must be positive")
    stripe = nm(kit.diode_junction(DIODE_CELL, kit=kit_name).width)
    island = stripe if params.island is None else nm(params.island)
    if island < stripe:
        raise DriverError(f"island {params.island} um is narrower than the {stripe / 1000} um stripe "
                          f"of the kit's {DIODE_CELL}")

    iovss = geometry.bands("IOVSS", "Metal3")
    iovdd = geometry.bands("IOVDD", "Metal3")
    if len(iovdd) != 2 or len(iovss) < 2:
        raise DriverError(f"expected two IOVDD strips and at least two IOVSS strips on Metal3, "
                          f"found {len(iovdd)} and {len(iovss)}")

    # end the outline below the top IOVDD strip by the level shifter's landing
    top_low, top_high = iovdd[1]
    landing = nm(params.landing)
    least = rules["Vn_a"] + 2 * rules["Vn_c1"]
    if landing < least:
        raise DriverError(f"landing {params.landing} um is too small for a Via2 with its "
                          f"enclosure ({least / 1000} um), so y_drv would lie past the top "
                          f"of the IOVDD strip")
    y_drv = nm(top_high) - landing
    if y_drv < nm(top_low):
        raise DriverError(f"landing {params.landing} um puts y_drv at {y_drv / 1000} um, below the "
                          f"IOVDD strip's bottom {top_low} um, so the level shifter's via landing "
                          f"would reach the strip gap")

    # refuse a strip piece under y_drv that is thinner than its layer allows
    widths = {"Metal3": "Mn_a", "Metal4": "Mn_a", "Metal5": "Mn_a", "TopMetal1": "TM1_a", "TopMetal2": "TM2_a"}
    for strip in geometry.strips:
        if strip.net == "IOVDD" and nm(strip.y0) < y_drv < nm(strip.y1):
            piece = y_drv - nm(strip.y0)
            if strip.layer in widths and piece < rules[widths[strip.layer]]:
                raise DriverError(f"y_drv {y_drv / 1000} um leaves a {piece / 1000} um piece of the "
                                  f"{strip.layer} IOVDD strip, under its minimum width "
                                  f"{rules[widths[strip.layer]] / 1000} um")

    # fit each finger array and its guard ring under its Metal3 strip
    y_nmos, y_pmos = nm(iovss[0][0]) + NMOS_ABOVE_STRIP, nm(iovdd[0][0]) + PMOS_ABOVE_STRIP
    least = rules["V1_a"] + 2 * rules["V1_c1"] + 2 * VIA_INSET
    for name, width, bottom, top in (("nmos_width", params.nmos_width, y_nmos, nm(iovss[0][1])),
                                     ("pmos_width", params.pmos_width, y_pmos,
                                      nm(iovdd[0][1]) - pmos_bus_raise(rules))):
        greatest = top - bottom - RING_ABOVE_FINGER
        if not least <= nm(width) <= greatest:
            raise DriverError(f"{name} {width} um lies outside {least / 1000}..{greatest / 1000} um: a "
                              f"finger needs a Via1 column, and it and its guard ring must lie under "
                              f"their Metal3 strip")

    strips = {}
    for strip in geometry.strips:
        if strip.net in ("IOVSS", "IOVDD") and nm(strip.y0) < y_drv:
            strips.setdefault(strip.net, []).append((strip.layer, nm(strip.y0), min(nm(strip.y1), y_drv)))
    return Frame(pitch=nm(geometry.pitch), y_drv=y_drv, y_nmos=y_nmos, y_pmos=y_pmos,
                 pad=tuple((layer, nm(x0), nm(y0), nm(x1), nm(y1)) for layer, x0, y0, x1, y1 in geometry.pad),
                 strips=strips, edges=kit.io_edges(kit_name),
                 iovss_low=(nm(iovss[0][0]), nm(iovss[0][1])), iovss_high=(nm(iovss[1][0]), nm(iovss[1][1])),
                 iovdd_low=(nm(iovdd[0][0]), nm(iovdd[0][1])), iovdd_high=(nm(iovdd[1][0]), nm(iovdd[1][1])),
                 current=current, island=island)


class Canvas:
    """A flat cell and the kit's layers, drawn in nm."""

    def __init__(self, name: str, kit_name: str):
        self.kit_name = kit_name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.rules = Rules()
        self._indexes = {}

    def index(self, name: str) -> int:
        if name not in self._indexes:
            self._indexes[name] = self.layout.layer(*kit.layer(name, self.kit_name))
        return self._indexes[name]

    def box(self, name: str, x0: int, y0: int, x1: int, y1: int) -> db.Box:
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.index(f"{name}.drawing" if "." not in name else name)).insert(box)
        return box

    def text(self, name: str, string: str, x: int, y: int) -> None:
        self.cell.shapes(self.index(name)).insert(db.Text(string, db.Trans(x, y)))

    def cuts(self, name: str, x0: int, y0: int, x1: int, y1: int, size: int, space: int) -> int:
        """Fill a box with a centred grid of square cuts; return their count."""
        columns = (x1 - x0 + space) // (size + space)
        rows = (y1 - y0 + space) // (size + space)
        if columns < 1 or rows < 1:
            raise DriverError(f"no {name} fits in {(x1 - x0) / 1000} x {(y1 - y0) / 1000} um at "
                              f"({x0 / 1000}, {y0 / 1000})")
        pitch = size + space
        left = x0 + ((x1 - x0) - (columns * pitch - space)) // 2 // GRID * GRID
        bottom = y0 + ((y1 - y0) - (rows * pitch - space)) // 2 // GRID * GRID
        layer = self.index(f"{name}.drawing")
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.cell.shapes(layer).insert(db.Box(x, y, x + size, y + size))
        return columns * rows

    def contacts(self, x0: int, y0: int, x1: int, y1: int) -> int:
        """Contacts in a box already inset by the enclosures."""
        rules = self.rules
        wide = (x1 - x0) > 4 * (rules["Cnt_a"] + rules["Cnt_b1"]) and (y1 - y0) > 4 * (rules["Cnt_a"] + rules["Cnt_b1"])
        return self.cuts("Cont", x0, y0, x1, y1, rules["Cnt_a"], rules["Cnt_b1"] if wide else rules["Cnt_b"])

    def vias(self, name: str, x0: int, y0: int, x1: int, y1: int) -> int:
        """Vias of one via layer in a box already inset by the enclosures."""
        rules = self.rules
        if name == "Via1":
            size, space, space_array = rules["V1_a"], rules["V1_b"], rules["V1_b1"]
        elif name in ("Via2", "Via3", "Via4"):
            size, space, space_array = rules["Vn_a"], rules["Vn_b"], rules["Vn_b1"]
        elif name == "TopVia1":
            size, space, space_array = rules["TV1_a"], rules["TV1_b"], rules["TV1_b"]
        else:
            size, space, space_array = rules["TV2_a"], rules["TV2_b"], rules["TV2_b"]
        wide = (x1 - x0) > 3 * (size + space_array) and (y1 - y0) > 3 * (size + space_array)
        return self.cuts(name, x0, y0, x1, y1, size, space_array if wide else space)

    def via_enclosure(self, name: str) -> int:
        rules = self.rules
        return {"Via1": rules["V1_c1"], "Via2": rules["Vn_c1"], "Via3": rules["Vn_c1"],
                "Via4": rules["Vn_c1"], "TopVia1": rules["TV1_d"], "TopVia2": rules["TV2_d"]}[name]

    def via_stack(self, lower: str, upper: str, x0: int, y0: int, x1: int, y1: int) -> None:
        """Vias from metal `lower` up to metal `upper` inside a box that all those metals cover."""
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
        via_names = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
        for k in range(metals.index(lower), metals.index(upper)):
            inset = self.via_enclosure(via_names[k])
            self.vias(via_names[k], x0 + inset, y0 + inset, x1 - inset, y1 - inset)
            if k + 1 < metals.index(upper):
                self.box(metals[k + 1], x0, y0, x1, y1)


class PCells:
    """The kit's SG13_dev devices, loaded once."""

    def __init__(self, canvas: Canvas):
        root = kit.kit_dir(canvas.kit_name) / "libs.tech" / "klayout" / "python"
        for path in (root, root / "pycell4klayout-api" / "source" / "python"):
            if str(path) not in sys.path:
                sys.path.insert(0, str(path))
        try:
            import sg13g2_pycell_lib  # noqa: F401
        except ImportError as error:
            raise DriverError(f"cannot load the kit's SG13_dev PCells from {root}: {error}") from None
        self.canvas = canvas
        self._cells = {}

    def device(self, kind: str, width: int, length: int, gates: int) -> db.Cell:
        """A device of `gates` fingers, each `width` wide."""
        key = (kind, width, length, gates)
        if key not in self._cells:
            name = "nmosHV" if kind == "n" else "pmosHV"
            params = {"w": f"{width * gates / 1000:g}u", "l": f"{length / 1000:g}u", "ng": str(gates)}
            cell = self.canvas.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise DriverError(f"the kit's library SG13_dev has no PCell {name}")
            self._cells[key] = cell
        return self._cells[key]

    def place(self, kind: str, width: int, length: int, gates: int, x: int, y: int, mirror: bool = False) -> None:
        cell = self.device(kind, width, length, gates)
        activ = db.Region(cell.begin_shapes_rec(self.canvas.index("Activ.drawing"))).bbox()
        if mirror:
            transform = db.Trans(db.Trans.M90, x + activ.right, y - activ.bottom)
        else:
            transform = db.Trans(x - activ.left, y - activ.bottom)
        self.canvas.cell.insert(db.CellInstArray(cell.cell_index(), transform))


@dataclass(frozen=True)
class Terminal:
    net: str
    x: int
    y: int


@dataclass(frozen=True)
class Island:
    kind: str
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def centre(self) -> tuple[int, int]:
        return (self.x0 + self.x1) // 2 // GRID * GRID, (self.y0 + self.y1) // 2 // GRID * GRID


@dataclass
class Drawn:
    """Where the generator put what the tests and views need."""
    frame: Frame
    params: DriverParams
    nmos_drains: list = field(default_factory=list)
    pmos_drains: list = field(default_factory=list)
    islands: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    bridges: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    lines: list = field(default_factory=list)
    cuts: list = field(default_factory=list)

    def declarations(self) -> em.Declarations:
        """The output path's lines and cut arrays with their currents, for the conductor check."""
        return em.Declarations(cell=CELL, pins=("PAD",), lines=tuple(self.lines), cuts=tuple(self.cuts))


def end(layer: str, x: int, y: int) -> em.End:
    return em.End(layer, x / 1000, y / 1000)


class Driver:
    def __init__(self, params: DriverParams, kit_name: str = kit.DEFAULT_KIT):
        self.params = params
        self.frame = frame(params, kit_name)
        self.canvas = Canvas(CELL, kit_name)
        self.rules = self.canvas.rules
        self.pcells = PCells(self.canvas)
        self.drawn = Drawn(self.frame, params)
        self.length = nm(params.length)
        self.tap = 2 * self.rules["Cnt_c"] + self.rules["Cnt_a"] + 40
        self.bus = {}
        self.density = kit.current_densities(kit_name)

        # the rated current and each finger's share of it
        self.current = self.frame.current
        self.share = self.current / params.fingers

    def box(self, *args):
        return self.canvas.box(*args)

    # sizing from the rated current

    def need(self, current: float, layer: str) -> int:
        """Cuts of a contact or via layer that carry `current` mA."""
        return math.ceil(current / self.density[layer] - 1e-9)

    def width(self, current: float, layer: str) -> int:
        """Metal width in nm that carries `current` mA, rounded up to twice the grid."""
        return int(math.ceil(current / self.density[layer] * 1000 / (2 * GRID) - 1e-9)) * 2 * GRID

    def require(self, what: str, have: int, need: int, unit: str) -> None:
        if have < need:
            raise DriverError(f"the outline cannot carry {self.current:g} mA: {what} holds {have} {unit}, "
                              f"{need} needed")

    def line(self, name: str, net: str, current: float, x0: int, y0: int, x1: int, y1: int, ends) -> None:
        self.drawn.lines.append(em.Line(name, net, current, x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000, tuple(ends)))

    def cut_array(self, name: str, net: str, current: float, layer: str, area: db.Box, ends, have: int) -> None:
        self.require(name, have, self.need(current, layer), f"{layer} cuts")
        self.drawn.cuts.append(em.CutArray(name, net, current, layer, area.left / 1000, area.bottom / 1000,
                                           area.right / 1000, area.top / 1000, tuple(ends)))

    # output finger arrays

    def activ(self, kind: str, width: int, gates: int) -> db.Box:
        cell = self.pcells.device(kind, width, self.length, gates)
        return db.Region(cell.begin_shapes_rec(self.canvas.index("Activ.drawing"))).bbox()

    def poly(self, kind: str, width: int, gates: int) -> list[db.Box]:
        cell = self.pcells.device(kind, width, self.length, gates)
        activ = self.activ(kind, width, gates)
        region = db.Region(cell.begin_shapes_rec(self.canvas.index("GatPoly.drawing"))).merged()
        return sorted((box.bbox().moved(-activ.left, -activ.bottom) for box in region.each()),
                      key=lambda box: box.left)

    def column_contacts(self, kind: str, width: int) -> int:
        """Contacts that the kit's PCell puts on one source or drain column of a finger."""
        cell = self.pcells.device(kind, width, self.length, 1)
        activ = self.activ(kind, width, 1)
        diffusion = self.poly(kind, width, 1)[0].left
        contacts = db.Region(cell.begin_shapes_rec(self.canvas.index("Cont.drawing")))
        return sum(1 for c in contacts.each() if c.bbox().right <= activ.left + diffusion)

    def array_columns(self, width: int) -> dict:
        """x of every drawn part of an output finger array, left end at 0."""
        rules, tap, bridge, island = self.rules, self.tap, nm(self.params.bridge), self.frame.island
        single = self.activ("n", width, 1).width()
        double = self.activ("n", width, 2).width()
        diffusion = self.poly("n", width, 1)[0].left
        gap, enclosure = rules["NW_d1"], rules["NW_e1"]
        well = 2 * enclosure + 2 * tap + 2 * bridge + island
        pairs = self.params.fingers // 2

        devices, wells, drains, gates, x = [], [], {}, [], 0
        for k in range(pairs + 1):
            gates_here = 1 if k in (0, pairs) else 2
            mirrored = k == pairs
            devices.append((x, gates_here, mirrored))
            width_here = single if gates_here == 1 else double
            for gate in self.poly("n", width, gates_here):
                left = x + (width_here - gate.right if mirrored else gate.left)
                gates.append((left, left + self.length))
            if k == 0:
                drains[0] = (x + width_here - diffusion, x + width_here)
            else:
                drains[2 * k - 1] = (x, x + diffusion)
                if k < pairs:
                    drains[2 * k] = (x + width_here - diffusion, x + width_here)
            if gates_here == 2 or k == 0:
                sources = [(x + diffusion + self.length, x + width_here - diffusion - self.length)] \
                    if gates_here == 2 else [(x, x + diffusion)]
            else:
                sources = [(x + width_here - diffusion, x + width_here)]
            devices[-1] = devices[-1] + (sources,)
            x += width_here
            if k < pairs:
                left = x + gap
                taps = ((left + enclosure, left + enclosure + tap),
                        (left + well - enclosure - tap, left + well - enclosure))
                island_left = left + enclosure + tap + bridge
                wells.append({"well": (left, left + well), "taps": taps,
                              "island": (island_left, island_left + island)})
                x += gap + well + gap
        return {"devices": devices, "wells": wells, "drains": drains, "gates": gates, "right": x,
                "diffusion": diffusion}

    def drain_line(self, columns: dict, finger: int) -> int:
        """x centre of the Metal2 line of DRN<finger>, in the STI between drain and tap."""
        well = columns["wells"][finger // 2]
        drain = columns["drains"][finger]
        if finger % 2 == 0:
            return (drain[1] + well["well"][0]) // 2 // GRID * GRID
        return (well["well"][1] + drain[0]) // 2 // GRID * GRID

    def place_array(self, kind: str, width: int, x0: int, y0: int, columns: dict) -> None:
        for x, gates, mirrored, _ in columns["devices"]:
            self.pcells.place(kind, width, self.length, gates, x0 + x, y0, mirrored)

    def gate_contacts(self, gates, x0: int, top: int, net: str, x_end: int, rise: int = 0) -> tuple[int, int]:
        """Poly pads and contacts over the gates' top ends, joined by a Metal1 bus; return the bus's y span."""
        rules = self.rules
        bus_bottom = top + rules["M1_e"] + 20 + rise
        contact_bottom = bus_bottom + 10
        contact_top = contact_bottom + rules["Cnt_a"]
        pad_top = contact_top + rules["Cnt_d"]
        bus_top = pad_top + 20
        half = rules["Cnt_a"] // 2
        lefts = []
        for left, right in gates:
            centre = (x0 + (left + right) // 2) // GRID * GRID
            self.box("GatPoly", x0 + left, top, x0 + right, pad_top)
            self.box("Cont", centre - half, contact_bottom, centre + half, contact_top)
            lefts.append(x0 + left)
        self.box("Metal1", min(lefts) - 100, bus_bottom, x_end, bus_top)
        self.bus[net] = (bus_bottom, bus_top, x_end)
        return bus_bottom, bus_top

    def strap_column(self, x0: int, x1: int, y0: int, y1: int) -> int:
        """Contacts over a diffusion column, inset by the Activ enclosure; return their count."""
        rules = self.rules
        return self.canvas.contacts(x0 + rules["Cnt_c"], y0 + rules["Cnt_c"], x1 - rules["Cnt_c"], y1 - rules["Cnt_c"])

    def via1_column(self, x: int, y0: int, y1: int) -> int:
        """Via1 column at x centre between y0 and y1, with its Metal1 landing; return the via count."""
        rules = self.rules
        half = rules["V1_a"] // 2 + rules["V1_c1"]
        self.box("Metal1", x - half, y0, x + half, y1)
        return self.canvas.vias("Via1", x - rules["V1_a"] // 2, y0 + rules["V1_c1"], x + rules["V1_a"] // 2 + 5,
                                y1 - rules["V1_c1"])

    def island_vias(self, box: db.Box) -> int:
        """Metal1 over an island and Via1 across it; return the via count."""
        rules = self.rules
        self.box("Metal1", box.left + 20, box.bottom, box.right - 20, box.top)
        inset = rules["V1_c1"]
        return self.canvas.vias("Via1", box.left + 20 + inset, box.bottom + VIA_INSET + inset,
                                box.right - 20 - inset, box.top - VIA_INSET - inset)

    def output_arrays(self) -> None:
        rules, frame, params = self.rules, self.frame, self.params
        n_width, p_width = nm(params.nmos_width), nm(params.pmos_width)
        columns = self.array_columns(n_width)
        self.x0 = x0 = ARRAY_LEFT
        self.y_n = y_n = frame.y_nmos
        self.y_p = y_p = frame.y_pmos
        right = x0 + columns["right"]
        self.array_right = right
        share, pair = self.share, 2 * self.share

        # nmos fingers, bridges and islands
        self.place_array("n", n_width, x0, y_n, columns)
        drain_contacts = self.column_contacts("n", n_width)
        for j, well in enumerate(columns["wells"]):
            left, right_well = well["well"]
            self.box("NWell", x0 + left, y_n - rules["NW_e1"], x0 + right_well, y_n + n_width + rules["NW_e1"])
            island = db.Box(x0 + well["island"][0], y_n, x0 + well["island"][1], y_n + n_width)
            self.box("Activ", island.left, island.bottom, island.right, island.top)
            island_contacts = self.strap_column(island.left, island.right, island.bottom, island.top)
            self.canvas.text("TEXT.drawing", MARKER, x0 + (left + right_well) // 2 // GRID * GRID,
                             y_n + n_width // 2)
            self.drawn.islands.append(Island("n", island.left, island.bottom, island.right, island.top))
            for side, finger in ((0, 2 * j), (1, 2 * j + 1)):
                tap = well["taps"][side]
                self.box("Activ", x0 + tap[0], y_n, x0 + tap[1], y_n + n_width)
                tap_contacts = self.strap_column(x0 + tap[0], x0 + tap[1], y_n, y_n + n_width)
                self.drawn.bridges.append((finger, n_width, nm(params.bridge)))
                drain = columns["drains"][finger]
                self.box("Metal1", x0 + min(drain[0], tap[0]) + rules["Cnt_c"], y_n,
                         x0 + max(drain[1], tap[1]) - rules["Cnt_c"], y_n + n_width)
                middle = y_n + n_width // 2
                tap_end, drain_end = end("Activ", x0 + sum(tap) // 2, middle), end("Activ", x0 + sum(drain) // 2, middle)
                self.cut_array(f"DRN{finger} tap contacts", f"DRN{finger}", share, "Cont",
                               db.Box(x0 + tap[0], y_n, x0 + tap[1], y_n + n_width), (tap_end, drain_end), tap_contacts)
                self.cut_array(f"DRN{finger} NMOS drain contacts", f"DRN{finger}", share, "Cont",
                               db.Box(x0 + drain[0], y_n, x0 + drain[1], y_n + n_width), (drain_end, tap_end),
                               drain_contacts)
            centre = island.center()
            self.cut_array(f"PAD N+ island {j} contacts", "PAD", pair, "Cont", island,
                           (end("Activ", centre.x, centre.y), end("Metal2", centre.x, centre.y)), island_contacts)
            vias = self.island_vias(island)
            self.cut_array(f"PAD N+ island {j} Via1", "PAD", pair, "Via1", island,
                           (end("Activ", centre.x, centre.y), end("Metal2", centre.x, centre.y)), vias)

        # pmos fingers, P+ islands and the N+ ring around each island
        self.place_array("p", p_width, x0, y_p, columns)
        space = island_ring_space(rules)
        implant = db.Region(db.Box(x0 - rules["pSD_c"], y_p - rules["pSD_i1"], right + rules["pSD_c"],
                                   y_p + p_width + rules["pSD_i1"]))
        for j, well in enumerate(columns["wells"]):
            island = db.Box(x0 + well["island"][0], y_p, x0 + well["island"][1], y_p + p_width)
            self.box("Activ", island.left, island.bottom, island.right, island.top)
            island_contacts = self.strap_column(island.left, island.right, island.bottom, island.top)
            self.drawn.islands.append(Island("p", island.left, island.bottom, island.right, island.top))
            outer = self.ring(island.enlarged(space, space), "n", ISLAND_RING)
            self.drawn.rings.append((island.enlarged(space, space), outer))
            implant -= db.Region(outer.enlarged(rules["pSD_d"], rules["pSD_d"]))
            implant += db.Region(island.enlarged(rules["pSD_c"], rules["pSD_c"]))
            centre = island.center()
            ends = (end("Activ", centre.x, centre.y), end("Metal2", centre.x, centre.y))
            self.cut_array(f"PAD P+ island {j} contacts", "PAD", pair, "Cont", island, ends, island_contacts)
            self.cut_array(f"PAD P+ island {j} Via1", "PAD", pair, "Via1", island, ends, self.island_vias(island))
        for polygon in implant.merged().each():
            self.canvas.cell.shapes(self.canvas.index("pSD.drawing")).insert(polygon)

        # pmos drains reach over the STI to their DRN line
        pmos_contacts = self.column_contacts("p", p_width)
        for finger, drain in columns["drains"].items():
            line = self.drain_line(columns, finger)
            if finger % 2 == 0:
                low, high = drain[0] + 70, line + 150
            else:
                low, high = line - 150, drain[1] - 70
            self.box("Metal1", x0 + low, y_p, x0 + high, y_p + p_width)

        # widen the sources for their supply vias
        source_contacts = {"n": drain_contacts, "p": pmos_contacts}
        for x, gates, mirrored, sources in columns["devices"]:
            for source in sources:
                centre = (x0 + (source[0] + source[1]) // 2) // GRID * GRID
                for kind, y, width, net in (("n", y_n, n_width, "IOVSS"), ("p", y_p, p_width, "IOVDD")):
                    name = f"{net} source at x {centre / 1000:g} um"
                    current = gates * share
                    stack = db.Box(centre - 200, y + 50, centre + 200, y + width - 50)
                    via1, via2 = self.supply_stack(centre, y, y + width, net)
                    ends = (end("Activ", centre, y + width // 2), end("Metal3", centre, y + width // 2))
                    self.cut_array(f"{name} contacts", net, current, "Cont",
                                   db.Box(x0 + source[0], y, x0 + source[1], y + width), ends, source_contacts[kind])
                    self.cut_array(f"{name} Via1", net, current, "Via1", stack, ends, via1)
                    self.cut_array(f"{name} Via2", net, current, "Via2", stack, ends, via2)

        # gate buses, the PMOS one above the island rings
        self.gate_contacts(columns["gates"], x0, y_n + n_width, "NG", right + 300)
        self.gate_contacts(columns["gates"], x0, y_p + p_width, "PG", right + 300, pmos_bus_raise(rules))

        # thick oxide, wells and guard rings
        margin = 500
        n_box = db.Box(x0 - margin, y_n - 1000, right + margin, y_n + n_width + 1000)
        p_box = db.Box(x0 - margin, y_p - pmos_oxide_below(rules), right + margin,
                       y_p + p_width + 1000 + pmos_bus_raise(rules))
        self.box("ThickGateOx", n_box.left, n_box.bottom, n_box.right, n_box.top)
        self.box("ThickGateOx", p_box.left, p_box.bottom, p_box.right, p_box.top)
        ring_n = self.ring(n_box.enlarged(400, 400), "p")
        ring_p = self.ring(p_box.enlarged(400, 400), "n")
        self.tie_ring(ring_n, "IOVSS")
        self.tie_ring(ring_p, "IOVDD")
        self.box("NWell", ring_p.left - 400, ring_p.bottom - 400, ring_p.right + 400, ring_p.top + 400)
        self.ring_n, self.ring_p = ring_n, ring_p

        # tie each island's ring down to the PMOS guard ring
        guard_inner = p_box.enlarged(400, 400)
        for _, outer in self.drawn.rings:
            self.box("Metal1", outer.left, guard_inner.bottom - 100, outer.right, outer.bottom + ISLAND_RING // 2)

        # drain lines join NMOS finger i and PMOS finger i
        drain_half = self.width(share, "Metal2") // 2
        middle_y = (ring_n.top + ring_p.bottom) // 2 // GRID * GRID
        for finger in range(params.fingers):
            line = x0 + self.drain_line(columns, finger)
            drain = columns["drains"][finger]
            well = columns["wells"][finger // 2]
            tap = well["taps"][finger % 2]
            n_vias = self.via1_column(line, y_n + VIA_INSET, y_n + n_width - VIA_INSET)
            p_vias = self.via1_column(line, y_p + VIA_INSET, y_p + p_width - VIA_INSET)
            self.box("Metal2", line - drain_half, y_n + 100, line + drain_half, y_p + p_width - 100)
            n_drain = (finger, x0 + sum(drain) // 2, y_n + n_width // 2)
            p_drain = (finger, x0 + sum(drain) // 2, y_p + p_width // 2)
            self.drawn.nmos_drains.append(n_drain)
            self.drawn.pmos_drains.append(p_drain)

            # the PMOS current runs from its drain over DRN to the NMOS tap, the NMOS current from tap to drain
            net = f"DRN{finger}"
            tap_end = end("Activ", x0 + sum(tap) // 2, y_n + n_width // 2)
            n_end, p_end = end("Activ", *n_drain[1:]), end("Activ", *p_drain[1:])
            self.cut_array(f"{net} Via1 at the NMOS", net, share, "Via1",
                           db.Box(line - 145, y_n, line + 145, y_n + n_width), (p_end, tap_end), n_vias)
            self.cut_array(f"{net} Via1 at the PMOS", net, share, "Via1",
                           db.Box(line - 145, y_p, line + 145, y_p + p_width), (p_end, tap_end), p_vias)
            self.cut_array(f"{net} PMOS drain contacts", net, share, "Cont",
                           db.Box(x0 + drain[0], y_p, x0 + drain[1], y_p + p_width), (p_end, tap_end), pmos_contacts)
            self.line(f"{net} Metal2 between the arrays", net, share, line - drain_half - 200, middle_y,
                      line + drain_half + 200, middle_y, (p_end, tap_end))

            # Metal1 across the strap on either side of the NMOS via column, and beside the PMOS drain
            toward = 1 if finger % 2 == 0 else -1
            tap_side = (line + toward * 145 + x0 + (tap[0] if toward > 0 else tap[1])) // 2 // GRID * GRID
            drain_side = (line - toward * 145 + x0 + (drain[1] if toward > 0 else drain[0])) // 2 // GRID * GRID
            self.line(f"{net} Metal1 between its via and tap", net, share, tap_side, y_n - 100, tap_side,
                      y_n + n_width + 100, (tap_end, n_end))
            self.line(f"{net} Metal1 between its NMOS drain and via", net, share, drain_side, y_n - 100, drain_side,
                      y_n + n_width + 100, (n_end, tap_end))
            self.line(f"{net} Metal1 between its PMOS drain and via", net, share, drain_side, y_p - 100,
                      drain_side, y_p + p_width + 100, (p_end, tap_end))

        # islands to PAD, one line a well from the pad bar up
        pad_half = self.width(pair, "Metal2") // 2
        self.pad_lines = []
        for j, well in enumerate(columns["wells"]):
            centre = x0 + (well["island"][0] + well["island"][1]) // 2 // GRID * GRID
            self.box("Metal2", centre - pad_half, 0, centre + pad_half, y_p + p_width - 100)
            self.pad_lines.append(centre)
            n_island, p_island = self.drawn.islands[j], self.drawn.islands[len(columns["wells"]) + j]
            self.line(f"PAD line {j} between the arrays", "PAD", pair, centre - pad_half - 200, middle_y,
                      centre + pad_half + 200, middle_y,
                      (end("Activ", *n_island.centre), end("Activ", *p_island.centre)))
        self.pad_half = pad_half

        # every line must fit beside its neighbours on Metal2
        for finger in range(params.fingers):
            line = x0 + self.drain_line(columns, finger)
            nearest = min(abs(line - centre) for centre in self.pad_lines)
            if nearest - pad_half - drain_half < rules["Mn_b"]:
                raise DriverError(f"the outline cannot carry {self.current:g} mA: the {2 * pad_half / 1000:g} um PAD "
                                  f"line and the {2 * drain_half / 1000:g} um DRN{finger} line do not fit side by side")

    def supply_stack(self, x: int, y0: int, y1: int, net: str) -> tuple[int, int]:
        """Via1 and Via2 from a source's Metal1 up to the rail strip above it; return their counts."""
        rules = self.rules
        half = 200
        self.box("Metal1", x - half, y0 + 50, x + half, y1 - 50)
        self.box("Metal2", x - half, y0 + 50, x + half, y1 - 50)
        via1 = self.canvas.vias("Via1", x - half + rules["V1_c1"], y0 + 50 + rules["V1_c1"], x + half - rules["V1_c1"],
                                y1 - 50 - rules["V1_c1"])
        via2 = self.canvas.vias("Via2", x - half + rules["Vn_c1"], y0 + 50 + rules["Vn_c1"], x + half - rules["Vn_c1"],
                                y1 - 50 - rules["Vn_c1"])
        if not self.under_strip(net, y0 + 50, y1 - 50):
            raise DriverError(f"a {net} via stack at y {y0 / 1000}..{y1 / 1000} um lies outside the "
                              f"{net} strips on Metal3")
        return via1, via2

    def under_strip(self, net: str, y0: int, y1: int) -> bool:
        return any(layer == "Metal3" and low <= y0 and y1 <= high for layer, low, high in self.frame.strips[net])

    def tie_ring(self, outer: db.Box, net: str, side: str = "left") -> None:
        """Via stacks from one side of a guard ring up to the rail strip over it."""
        for layer, low, high in self.frame.strips[net]:
            if layer != "Metal3":
                continue
            bottom, top = max(low, outer.bottom) + 700, min(high, outer.top) - 700
            if top - bottom > 1000:
                self.supply_stack(outer.left + 300 if side == "left" else outer.right - 300, bottom, top, net)

    def ring(self, inner: db.Box, kind: str, activ_width: int = 600) -> db.Box:
        """A contacted guard ring around `inner`; return its outer box."""
        rules = self.rules
        outer = inner.enlarged(activ_width, activ_width)
        pieces = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                  db.Box(outer.left, inner.top, outer.right, outer.top),
                  db.Box(outer.left, inner.bottom, inner.left, inner.top),
                  db.Box(inner.right, inner.bottom, outer.right, inner.top)]
        for piece in pieces:
            self.box("Activ", piece.left, piece.bottom, piece.right, piece.top)
            self.box("Metal1", piece.left, piece.bottom, piece.right, piece.top)
            self.canvas.contacts(piece.left + rules["Cnt_c"] + 50, piece.bottom + rules["Cnt_c"] + 50,
                                 piece.right - rules["Cnt_c"] - 50, piece.top - rules["Cnt_c"] - 50)
        if kind == "p":
            for piece in pieces:
                enlarged = piece.enlarged(rules["pSD_c"], rules["pSD_c"])
                self.box("pSD", enlarged.left, enlarged.bottom, enlarged.right, enlarged.top)
        return outer

    # gate drivers

    def gate_driver_row(self, kind: str, devices, x_start: int, y_row: int, columns: dict) -> dict:
        """Place one row of gate-driver devices with Metal1 tracks below and above; return the tracks."""
        rules, length = self.rules, self.length
        terminals_below, terminals_above = [], []
        supply = "IOVSS" if kind == "n" else "IOVDD"
        x, tallest = x_start, 0
        for name, _, width, gates, source, gate, drain in devices:
            finger = nm(width / gates)
            tallest = max(tallest, finger)
            activ = self.activ(kind, finger, gates)
            diffusion = self.poly(kind, finger, 1)[0].left
            self.pcells.place(kind, finger, length, gates, x, y_row)
            span = activ.width()

            # source and drain strips
            strips = [(source, 0, diffusion), (drain, diffusion + length, span - diffusion - length if gates == 2 else span)]
            if gates == 2:
                strips.append((source, span - diffusion, span))
            for net, left, right in strips:
                centre = (x + (left + right) // 2) // GRID * GRID
                if net == supply:
                    self.supply_stack(centre, y_row, y_row + finger, supply)
                else:
                    self.box("Metal1", centre - 150, y_row, centre + 150, y_row + 340)
                    self.box("Via1", centre - 95, y_row + 50, centre + 95, y_row + 240)
                    terminals_below.append(Terminal(net, centre, y_row + 290))

            # gate pad, joined across both gates of a two-gate device
            top = y_row + finger
            pad_left, pad_right = x + diffusion, x + span - diffusion
            if gates == 1:
                pad_right = pad_left + length
            centre = (pad_left + pad_right) // 2 // GRID * GRID
            self.box("GatPoly", pad_left, top + 180, pad_right, top + 480)
            if gates == 1:
                self.box("GatPoly", pad_left, top, pad_right, top + 180)
            self.box("Cont", centre - 80, top + 250, centre + 80, top + 410)
            self.box("Metal1", centre - 150, top + 200, centre + 150, top + 750)
            self.box("Via1", centre - 95, top + 500, centre + 95, top + 690)
            terminals_above.append(Terminal(gate, centre, top + 450))
            x += span + 1000

        # tracks, one net each, nearest first
        pitch = 700
        below = sorted({t.net for t in terminals_below}, key=lambda net: min(t.x for t in terminals_below if t.net == net))
        above = sorted({t.net for t in terminals_above}, key=lambda net: min(t.x for t in terminals_above if t.net == net))
        tracks = {}
        for k, net in enumerate(below):
            tracks.setdefault(net, []).append(y_row - 600 - k * pitch)
        for k, net in enumerate(above):
            tracks.setdefault(net, []).append(y_row + tallest + 1200 + k * pitch)
        for terminal, side in [(t, "below") for t in terminals_below] + [(t, "above") for t in terminals_above]:
            track = tracks[terminal.net][0 if side == "below" or terminal.net not in below else 1]
            low, high = sorted((track, terminal.y))
            self.box("Metal2", terminal.x - 150, low - 150, terminal.x + 150, high + 150)
            self.box("Via1", terminal.x - 95, track - 95, terminal.x + 95, track + 95)
        for net, ys in tracks.items():
            xs = [t.x for t in terminals_below + terminals_above if t.net == net]
            if net in columns:
                xs.append(columns[net])
            elif len(ys) > 1:
                raise DriverError(f"gate-driver net {net} needs a column to join its tracks")
            for y in ys:
                self.box("Metal1", min(xs) - 150, y - 150, max(xs) + 150, y + 150)
                if net in columns:
                    self.box("Via1", columns[net] - 95, y - 95, columns[net] + 95, y + 95)
        ys = [y for values in tracks.values() for y in values]
        return {"tracks": tracks, "low": min(ys) - 150, "high": max(ys) + 150, "right": x - 1000,
                "top": y_row + tallest}

    def gate_drivers(self) -> None:
        nets = ["PG", "NG", "net1", "net3", "PGATE", "NGATE"]
        left = self.ring_n.right + 3500
        columns = {net: left + 400 + k * 700 for k, net in enumerate(nets)}
        x_start = left + 400 + len(nets) * 700 + 600
        self.driver_columns = columns

        # nmos row under IOVSS, pmos row under IOVDD
        y_nmos = self.frame.iovss_high[0] + DRIVER_NMOS_ABOVE_STRIP
        y_pmos = self.frame.iovdd_low[0] + DRIVER_PMOS_ABOVE_STRIP
        n_row = self.gate_driver_row("n", GATE_DRIVER_NMOS, x_start, y_nmos, columns)
        p_row = self.gate_driver_row("p", GATE_DRIVER_PMOS, x_start, y_pmos, columns)
        for kind, row, y_row in (("n", n_row, y_nmos), ("p", p_row, y_pmos)):
            inner = db.Box(left - 100, row["low"] - 500, row["right"] + 900, row["high"] + 500)
            self.box("ThickGateOx", x_start - 600, y_row - 600, row["right"] + 600, row["top"] + 800)
            outer = self.ring(inner, "p" if kind == "n" else "n")
            reach = outer.right + (400 if kind == "p" else 0)
            if reach > self.frame.pitch - EDGE_CLEARANCE:
                raise DriverError(f"{self.params.fingers} fingers do not fit: the gate drivers end at "
                                  f"{reach / 1000} um, past {(self.frame.pitch - EDGE_CLEARANCE) / 1000} um "
                                  f"where the edge guards' ties begin")
            self.tie_ring(outer, "IOVSS" if kind == "n" else "IOVDD", "right")
            if kind == "p":
                self.box("NWell", outer.left - 400, outer.bottom - 400, outer.right + 400, outer.top + 400)
            setattr(self, f"driver_ring_{kind}", outer)

        # columns join each net's tracks
        for net, x in columns.items():
            ys = n_row["tracks"].get(net, []) + p_row["tracks"].get(net, [])
            low, high = min(ys), max(ys)
            if net == "NG":
                low = min(low, self.bus["NG"][0])
            if net == "PG":
                low, high = min(low, self.bus["PG"][0]), max(high, self.bus["PG"][1])
            self.box("Metal2", x - 150, low - 150, x + 150, high + 150)

        # PGATE and NGATE rise above every ring and jog to their slot blocks' pins
        self.core_pins = {}
        self.clear = max(self.ring_p.top, self.driver_ring_p.top)
        self.jog = self.clear + 3000
        spans = []
        for net in ("PGATE", "NGATE"):
            x, target = columns[net], nm(slot.pin_x(net))
            ys = n_row["tracks"].get(net, []) + p_row["tracks"].get(net, [])

            # Drop NGATE's jog 1 um where it would overlap PGATE's. With fewer
            # fingers both columns lie left of PGATE's pin, and one track
            # would join the two inputs.
            jog, span = self.jog, (min(x, target) - 150, max(x, target) + 150)
            if any(span[0] <= right and left <= span[1] for left, right in spans):
                jog -= 1000
            spans.append(span)
            self.box("Metal2", x - 150, max(ys), x + 150, jog + 150)
            self.box("Metal2", span[0], jog - 150, span[1], jog + 150)
            self.box("Metal2", target - 150, jog - 150, target + 150, self.frame.y_drv)
            self.core_pins[net] = target

        # jog NG and PG over the guard rings onto the output gate buses
        for net in ("NG", "PG"):
            bottom, top, x_end = self.bus[net]
            centre = (bottom + top) // 2 // GRID * GRID
            self.box("Metal2", x_end - 300, centre - 150, columns[net] + 150, centre + 150)
            self.box("Via1", x_end - 245, centre - 95, x_end - 55, centre + 95)

    # edges, rails and pins

    def edge_strips(self) -> None:
        """Repeat the kit's side-edge wells and guards on both sides, and tie them."""
        rules, frame = self.rules, self.frame
        pitch, top = frame.pitch, frame.y_drv
        guard = 400
        wells = [s for s in frame.edges if s.layer == "NWell.drawing" and nm(s.y0) < top]
        implants = [s for s in frame.edges if s.layer == "pSD.drawing" and nm(s.y0) < top]
        actives = [s for s in frame.edges if s.layer == "Activ.drawing" and nm(s.y0) < top]
        self.edge_guards = []
        for strip in actives:
            y0, y1 = nm(strip.y0), min(nm(strip.y1), top - 300)
            in_well = any(nm(w.y0) <= y0 and y1 <= nm(w.y1) for w in wells)
            in_implant = any(nm(i.y0) <= y0 and y1 <= min(nm(i.y1), top) for i in implants)
            if in_well == in_implant:
                raise DriverError(f"the kit's edge Activ strip at y {strip.y0}..{strip.y1} um lies in "
                                  f"{'both' if in_well else 'neither'} of its NWell and pSD strips")
            for side in (0, 1):
                x0, x1 = (0, guard) if side == 0 else (pitch - guard, pitch)
                self.box("Activ", x0, y0, x1, y1)
                self.box("Metal1", x0, y0, x1, y1)
                self.canvas.contacts(x0 + rules["Cnt_c"] + 50, y0 + rules["Cnt_c"] + 50,
                                     x1 - rules["Cnt_c"] - 50, y1 - rules["Cnt_c"] - 50)
            self.edge_guards.append(("IOVDD" if in_well else "IOVSS", y0, y1))
        for strip in wells:
            y0, y1 = nm(strip.y0), min(nm(strip.y1), top)
            reach = nm(strip.overhang)
            self.box("NWell", -reach, y0, guard + rules["NW_e"] + 100, y1)
            self.box("NWell", pitch - guard - rules["NW_e"] - 100, y0, pitch + reach, y1)
        for strip in implants:
            y0, y1 = nm(strip.y0), min(nm(strip.y1), top)
            reach = nm(strip.overhang)
            self.box("pSD", -reach, y0, guard + rules["pSD_c"], y1)
            self.box("pSD", pitch - guard - rules["pSD_c"], y0, pitch + reach, y1)

        # tie each guard to the rail strip of its net
        for net, y0, y1 in self.edge_guards:
            for side in (0, 1):
                def at(x):
                    return x if side == 0 else pitch - x
                line = 1500 if net == "IOVDD" else 2800
                if net == "IOVDD":
                    tab = y1 - 1200
                    target = frame.iovdd_low[0] + 800
                else:
                    tab = y0 + 4000
                    target = frame.iovss_high[1] - 800
                low, high = sorted((tab, target))
                self.box("Metal1", at(0), tab - 500, at(line + 300), tab + 500)
                self.box("Via1", at(line - 95), tab - 95, at(line + 95), tab + 95)
                self.box("Metal2", at(line - 300), low - 500, at(line + 300), high + 500)
                self.canvas.vias("Via2", min(at(line - 250), at(line + 250)), target - 450,
                                 max(at(line - 250), at(line + 250)), target + 450)

    def rails(self) -> None:
        """The ring's IOVSS and IOVDD strips over the block, joined through every layer."""
        frame = self.frame
        for net, strips in frame.strips.items():
            by_layer = {}
            for layer, y0, y1 in strips:
                self.box(layer, 0, y0, frame.pitch, y1)
                self.pin(net, layer, 0, y0, frame.pitch, y1)
                by_layer.setdefault(layer, []).append((y0, y1))
            for upper, via in RAIL_VIAS.items():
                lower = RAIL_LAYERS[RAIL_LAYERS.index(upper) - 1]
                for y0, y1 in by_layer.get(upper, []):
                    for low, high in by_layer.get(lower, []):
                        bottom, top = max(y0, low), min(y1, high)
                        if top - bottom < 3000:
                            continue
                        for x in range(3000, frame.pitch - 6000, 10000):
                            inset = self.canvas.via_enclosure(via)
                            self.canvas.vias(via, x + inset, bottom + 500 + inset, x + 4000 - inset,
                                             top - 500 - inset)

    def join_strips(self) -> None:
        """Join the two Metal3 strips of each supply on Metal2, so the block holds one net of each."""
        frame, x = self.frame, 8000
        for net, (low, high) in (("IOVSS", (frame.iovss_low, frame.iovss_high)),
                                 ("IOVDD", (frame.iovdd_low, frame.iovdd_high))):
            if high[0] >= frame.y_drv:
                continue
            self.box("Metal2", x - 1000, low[1] - 3000, x + 1000, high[0] + 3000)
            for y in (low[1] - 3000, high[0] + 1000):
                inset = self.rules["Vn_c1"]
                self.canvas.vias("Via2", x - 1000 + inset, y + inset, x + 1000 - inset, y + 2000 - inset)

    def pad(self) -> None:
        """PAD at the pad edge on every layer of the kit's pad pin, and at the core-side edge."""
        frame = self.frame
        layers = [layer for layer, *_ in frame.pad]
        for layer, x0, y0, x1, y1 in frame.pad:
            self.box(layer, x0, y0, x1, y1)
            self.pin("PAD", layer, x0, y0, x1, y1)
        _, x0, y0, x1, y1 = frame.pad[0]
        metals = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
        vias = ["Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
        bar = db.Box(x0, y0, x1, y1)
        middle = (y0 + y1) // 2 // GRID * GRID
        for k, via in enumerate(vias):
            if metals[k] in layers and metals[k + 1] in layers:
                inset = self.canvas.via_enclosure(via)
                count = self.canvas.vias(via, x0 + 500 + inset, y0 + inset, x1 - 500 - inset, y1 - inset)
                self.cut_array(f"PAD bar {via}", "PAD", self.current, via, bar,
                               (end(layers[-1], self.pad_lines[0], middle), end("Metal2", self.pad_lines[0], middle)),
                               count)

        # the whole current leaves the bar on the island lines, and each line carries its well's share
        above = y1 + 500
        n_islands = [i for i in self.drawn.islands if i.kind == "n"]
        self.line("PAD lines above the pad bar", "PAD", self.current, x0, above, x1, above,
                  (end("Metal2", self.pad_lines[0], middle), *(end("Activ", *i.centre) for i in n_islands)))
        for j, centre in enumerate(self.pad_lines):
            self.line(f"PAD line {j} above the pad bar", "PAD", 2 * self.share, centre - self.pad_half - 200, above,
                      centre + self.pad_half + 200, above,
                      (end("Metal2", centre, middle), end("Activ", *self.drawn.islands[j].centre)))

        # the first island line continues to the input block's pin at the core-side edge
        line, target = self.pad_lines[0], nm(slot.pin_x("PAD"))
        top = self.y_p + nm(self.params.pmos_width) - 100
        jog = self.clear + 1000
        self.box("Metal2", line - 300, top - 300, line + 300, jog + 300)
        self.box("Metal2", min(line, target) - 300, jog - 300, max(line, target) + 300, jog + 300)
        self.box("Metal2", target - 300, jog - 300, target + 300, frame.y_drv)
        self.core_pins["PAD"] = target

        # signal pins on Metal2 at the core-side edge
        for net, x in self.core_pins.items():
            half = 300 if net == "PAD" else 150
            self.pin(net, "Metal2", x - half, frame.y_drv - 1000, x + half, frame.y_drv)

    def pin(self, net: str, layer: str, x0: int, y0: int, x1: int, y1: int) -> None:
        self.drawn.pins.setdefault(net, []).append((layer, x0, y0, x1, y1))

    def finish(self) -> db.Layout:
        canvas = self.canvas
        cell = canvas.cell
        cell.flatten(True)

        # drop the pin shapes the device PCells carry
        for name in ("Metal1.pin", "GatPoly.pin", "TEXT.drawing"):
            source = kit.layer(name, canvas.kit_name)
            index = canvas.layout.find_layer(*source)
            if index is not None and name != "TEXT.drawing":
                cell.shapes(index).clear()

        # pins and labels
        for net, pieces in sorted(self.drawn.pins.items()):
            for layer, x0, y0, x1, y1 in pieces:
                self.box(f"{layer}.pin", x0, y0, x1, y1)
                canvas.text(f"{layer}.text", net, (x0 + x1) // 2 // GRID * GRID, (y0 + y1) // 2 // GRID * GRID)

        # outline
        boundary = canvas.layout.layer(*kit.boundary_layer(canvas.kit_name))
        cell.shapes(boundary).insert(db.Box(0, 0, self.frame.pitch, self.frame.y_drv))
        return canvas.layout

    def build(self) -> db.Layout:
        self.output_arrays()
        self.gate_drivers()
        self.edge_strips()
        self.rails()
        self.join_strips()
        self.pad()
        return self.finish()


def generate(target: Path, params: DriverParams = DriverParams(), kit_name: str = kit.DEFAULT_KIT) -> Drawn:
    """Draw the driver block into a GDS file; return where its parts lie."""
    driver = Driver(params, kit_name)
    layout = driver.build()
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)

    # leave the timestamps out, so that two builds give the same bytes
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(target), options)
    return driver.drawn


SUPPLIES = {"IOVDD": "POWER", "IOVSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}

# The CDL marks PAD bidirectional, as the slot's net is. The block itself only
# drives it or leaves it in Z, which is how its Liberty and Verilog state it.
TRISTATE = ("PAD",)


def pin_directions(cdl: Path, cell: str) -> dict[str, str]:
    """LEF directions of the signal pins, from the PININFO line of the cell's CDL."""
    path = Path(cdl)
    if not path.is_file():
        raise DriverError(f"{path}: no such netlist")
    lines = path.read_text().splitlines()
    header = [k for k, line in enumerate(lines) if line.split()[:2] == [".SUBCKT", cell]]
    if len(header) != 1:
        raise DriverError(f"{path}: expected one .SUBCKT {cell}, found {len(header)}")
    ports = lines[header[0]].split()[2:]
    info = lines[header[0] + 1].split() if header[0] + 1 < len(lines) else []
    if info[:1] != ["*.PININFO"]:
        raise DriverError(f"{path}: the line after .SUBCKT {cell} is not its *.PININFO line")
    directions = {}
    for item in info[1:]:
        name, _, kind = item.partition(":")
        if name not in ports or kind not in DIRECTIONS:
            raise DriverError(f"{path}: PININFO entry '{item}' names no port of {cell} or no direction I, O or B")
        if name in TRISTATE:
            directions[name] = "OUTPUT TRISTATE"
        elif name not in SUPPLIES:
            directions[name] = DIRECTIONS[kind]
    missing = [port for port in ports if port not in directions and port not in SUPPLIES]
    if missing or set(SUPPLIES) - set(ports):
        raise DriverError(f"{path}: ports {missing or sorted(set(SUPPLIES) - set(ports))} of {cell} have no direction or are missing")
    return directions


def main(argv: list[str]) -> int:
    import argparse
    from kuballast.views import lef

    parser = argparse.ArgumentParser(prog="python -m kuballast.blocks.driver", description="Draw kuio_drv_npbal.")
    parser.add_argument("--gds", type=Path, default=Path("build/gds") / f"{CELL}.gds")
    parser.add_argument("--lef", type=Path, default=Path("build/lef") / f"{CELL}.lef")
    parser.add_argument("--cdl", type=Path, default=Path("cells") / f"{CELL}.cdl")
    parser.add_argument("--lines", type=Path, default=Path("build/gds") / f"{CELL}.lines.json",
                        help="the output path's lines and cut arrays with their currents, for the conductor check")
    args = parser.parse_args(argv)
    try:
        directions = pin_directions(args.cdl, CELL)
        drawn = generate(args.gds)
        text = lef.write_block_lef(args.gds, CELL, directions, SUPPLIES)
        em.write_declarations(args.lines, drawn.declarations())
    except (DriverError, kit.KitError, lef.LefError, em.ConductorError) as error:
        print(f"driver: {error}", file=sys.stderr)
        return 1
    args.lef.parent.mkdir(parents=True, exist_ok=True)
    args.lef.write_text(text)
    print(f"driver: wrote {args.gds}, {args.lef} and {args.lines}, {drawn.frame.pitch / 1000:g} x "
          f"{drawn.frame.y_drv / 1000:g} um, {drawn.params.fingers} fingers rated for {drawn.frame.current:g} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
