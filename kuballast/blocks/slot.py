# GPIO slot floorplan

from __future__ import annotations

from dataclasses import dataclass


class SlotError(Exception):
    pass


@dataclass(frozen=True)
class SlotBlock:
    """A slot block above the driver: its x span across the pitch and the driver pin it meets."""
    cell: str
    x0: float
    x1: float
    pin: str
    pin_x: float
    reference: str

    @property
    def width(self) -> float:
        return self.x1 - self.x0


# The blocks between y_drv and the slot's core-side edge, left to right, in um
# from the slot's left edge. Each one meets the driver's core-side pin at
# pin_x by abutment. The reference is the kit cell of the same job whose
# width the block must at least have.
SLOT = (
    SlotBlock("kuio_inprot", 5.0, 29.0, "PAD", 17.0, "sg13g2_SecondaryProtection"),
    SlotBlock("kuio_ls_up_hi", 31.0, 51.0, "PGATE", 41.0, "sg13g2_LevelUp"),
    SlotBlock("kuio_ls_up", 53.0, 75.0, "NGATE", 64.0, "sg13g2_LevelUp"),
)


def block(cell: str) -> SlotBlock:
    found = [entry for entry in SLOT if entry.cell == cell]
    if len(found) != 1:
        raise SlotError(f"the slot floorplan has no block {cell}; it holds "
                        f"{', '.join(entry.cell for entry in SLOT)}")
    return found[0]


def pin_x(pin: str) -> float:
    """x of the driver's core-side pin that a slot block meets, in um."""
    found = [entry for entry in SLOT if entry.pin == pin]
    if len(found) != 1:
        raise SlotError(f"no slot block meets the driver pin {pin}")
    return found[0].pin_x
