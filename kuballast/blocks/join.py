# Slot join test cell: a driver block between two kit I/O cells

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from kuballast import kit
from kuballast.blocks import driver

CELL = "kuio_drv_npbal_join"
NEIGHBOURS = ("sg13g2_IOPadOut16mA", "sg13g2_IOPadIOVdd")

# the join's ports and the kit pins they are found on, by side
KIT_PINS = {
    "sg13g2_IOPadOut16mA": {"c2p": "C2P", "pad": "PADOUT"},
    "sg13g2_IOPadIOVdd": {},
}


class JoinError(Exception):
    pass


def generate(target: Path, driver_gds: Path, kit_name: str = kit.DEFAULT_KIT) -> dict:
    """Write the join cell's GDS; return the x offset of each instance."""
    geometry = kit.io_geometry(kit_name)
    io_gds = kit.kit_dir(kit_name) / kit.IO_GDS
    if not Path(driver_gds).is_file():
        raise JoinError(f"{driver_gds}: no such driver layout; build it first")

    # read the kit's I/O cells and the driver into one layout
    layout = db.Layout()
    layout.read(str(io_gds))
    keep = set(NEIGHBOURS)
    layout.read(str(driver_gds))
    if layout.dbu != 0.001:
        raise JoinError(f"{io_gds} and {driver_gds} must share a 0.001 um database unit")
    if layout.cell(driver.CELL) is None:
        raise JoinError(f"{driver_gds}: no cell {driver.CELL}")
    for name in NEIGHBOURS:
        if layout.cell(name) is None:
            raise JoinError(f"{io_gds}: no cell {name}")
    top = layout.create_cell(CELL)

    # place left neighbour, driver, right neighbour on the pad pitch
    pitch = round(geometry.pitch / layout.dbu)
    offsets = {NEIGHBOURS[0]: 0, driver.CELL: pitch, NEIGHBOURS[1]: 2 * pitch}
    for name, x in offsets.items():
        top.insert(db.CellInstArray(layout.cell(name).cell_index(), db.Trans(x, 0)))

    # drop every kit cell the three do not use
    used = set()
    for name in list(keep) + [driver.CELL, CELL]:
        cell = layout.cell(name)
        used.add(cell.cell_index())
        used.update(cell.called_cells())
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() not in used]:
        if layout.is_valid_cell_index(index):
            layout.delete_cell(index)

    # continue every ring strip over the gap above the driver
    frame = driver.frame(driver.DriverParams(), kit_name)
    height = round(geometry.height / layout.dbu)
    y_drv = frame.y_drv
    for strip in geometry.strips:
        y0, y1 = round(strip.y0 / layout.dbu), round(strip.y1 / layout.dbu)
        if y1 <= y_drv:
            continue
        index = layout.layer(*kit.layer(f"{strip.layer}.drawing", kit_name))
        top.shapes(index).insert(db.Box(pitch, max(y0, y_drv), 2 * pitch, y1))

    # label the join's ports in the top cell
    labels = []
    for net in ("IOVDD", "IOVSS", "VDD", "VSS"):
        strips = [s for s in geometry.strips if s.net == net and s.layer == "Metal3"]
        if not strips:
            raise JoinError(f"the kit LEF has no {net} strip on Metal3")
        labels.append((net, "Metal3", pitch // 2, round((strips[0].y0 + strips[0].y1) / 2 / layout.dbu)))
    for name, pins in KIT_PINS.items():
        for pin, port in pins.items():
            side = "L" if offsets[name] == 0 else "R"
            layer, x0, y0, x1, y1 = kit.io_pin(name, pin, kit_name)[0]
            labels.append((f"{port}_{side}", layer, offsets[name] + round((x0 + x1) / 2 / layout.dbu),
                           round((y0 + y1) / 2 / layout.dbu)))
    for net, layer, x, y in labels:
        top.shapes(layout.layer(*kit.layer(f"{layer}.text", kit_name))).insert(db.Text(net, db.Trans(x, y)))

    # name the driver's signal ports in the top cell at its core-side labels
    metal2_text = layout.layer(*kit.layer("Metal2.text", kit_name))
    driver_cell = layout.cell(driver.CELL)
    found = {}
    for shape in driver_cell.shapes(metal2_text).each():
        if shape.is_text() and shape.text.string in ("PAD", "PGATE", "NGATE"):
            previous = found.get(shape.text.string)
            if previous is None or shape.text.y > previous.y:
                found[shape.text.string] = shape.text
    missing = sorted({"PAD", "PGATE", "NGATE"} - set(found))
    if missing:
        raise JoinError(f"{driver_gds}: no Metal2 label for {', '.join(missing)}")
    for net, text in sorted(found.items()):
        top.shapes(metal2_text).insert(db.Text(net, db.Trans(pitch + text.x, text.y)))

    # outline over the three cells
    top.shapes(layout.layer(*kit.boundary_layer(kit_name))).insert(db.Box(0, 0, 3 * pitch, height))

    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(target), options)
    return offsets


IO_SPICE = Path("libs.ref/sg13g2_io/spice/sg13g2_io.spi")


def _subcircuits(path: Path) -> dict[str, list[str]]:
    """Every .subckt block of a SPICE or CDL file by name, with its lines."""
    blocks, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            if current is not None:
                raise JoinError(f"{path}: .subckt {words[1]} opens inside .subckt {current}")
            current = words[1]
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if words[:1] and words[0].lower() == ".ends":
                current = None
    if current is not None:
        raise JoinError(f"{path}: .subckt {current} has no .ends")
    return blocks


def write_schematic(target: Path, top: Path, driver_cdl: Path, kit_name: str = kit.DEFAULT_KIT) -> list[str]:
    """The join's netlist with every subcircuit it uses; return their names."""
    io_spice = kit.kit_dir(kit_name) / IO_SPICE
    for path in (top, driver_cdl, io_spice):
        if not Path(path).is_file():
            raise JoinError(f"{path}: no such netlist")
    tops = _subcircuits(Path(top))
    if CELL not in tops:
        raise JoinError(f"{top}: no .SUBCKT {CELL}")
    library = _subcircuits(io_spice)
    library.update(_subcircuits(Path(driver_cdl)))

    # take every subcircuit that an X line reaches, depth first
    order, pending = [], [CELL]
    known = dict(library, **{CELL: tops[CELL]})
    while pending:
        name = pending.pop()
        if name in order:
            continue
        order.append(name)
        for line in known[name][1:]:
            words = line.split()
            if words and words[0][:1].upper() == "X":
                cells = [word for word in words[1:] if "=" not in word]
                if cells and cells[-1] in library and cells[-1] not in order:
                    pending.append(cells[-1])
    missing = [name for name in ("sg13g2_IOPadOut16mA", "sg13g2_IOPadIOVdd", driver.CELL) if name not in order]
    if missing:
        raise JoinError(f"{top}: the join uses no {', '.join(missing)}")

    lines = [f"* {CELL}: generated by kuballast.blocks.join from {top}, {driver_cdl} and {io_spice}; do not edit"]
    for name in order:
        lines += known[name] + [""]
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines))
    return order


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m kuballast.blocks.join",
                                     description="Place kuio_drv_npbal between two kit I/O cells.")
    parser.add_argument("--gds", type=Path, default=Path("build/gds") / f"{CELL}.gds")
    parser.add_argument("--driver", type=Path, default=Path("build/gds") / f"{driver.CELL}.gds")
    parser.add_argument("--cdl", type=Path, default=Path("build/cells") / f"{CELL}.cdl")
    args = parser.parse_args(argv)
    try:
        offsets = generate(args.gds, args.driver)
        used = write_schematic(args.cdl, Path("cells") / f"{CELL}.cdl", Path("cells") / f"{driver.CELL}.cdl")
    except (JoinError, driver.DriverError, kit.KitError) as error:
        print(f"join: {error}", file=sys.stderr)
        return 1
    print(f"join: wrote {args.gds}: " + ", ".join(f"{name} at x {x / 1000:g} um" for name, x in offsets.items()))
    print(f"join: wrote {args.cdl} with {len(used)} subcircuits")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
