"""Drain and source junctions of drawn fingers"""

from __future__ import annotations

import math
from dataclasses import dataclass

from davga_sizer.layout.primitives import SD_WIDTH
from davga_sizer.layout.rules import GRID
from davga_sizer.record import PairDesign


class JunctionError(ValueError):
    """A row of fingers that cannot be drawn, so it has no junctions to share out."""


def _area(nm2: int) -> str:
    return f"{nm2 / 1e6:.6f}".rstrip("0").rstrip(".")


def _length(nm: int) -> str:
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


@dataclass(frozen=True)
class Junction:
    """One finger's share of its drain and source columns, in nm2 and nm."""

    drain_area: int
    source_area: int
    drain_perimeter: int
    source_perimeter: int

    def parameters(self) -> str:
        """AD and AS in um2, PD and PS in um, as the kit's subcircuits take them under its scale of 1u."""
        return (f"AD={_area(self.drain_area)} AS={_area(self.source_area)} "
                f"PD={_length(self.drain_perimeter)} PS={_length(self.source_perimeter)}")


def width_nm(width_um: float) -> int:
    if isinstance(width_um, bool) or not isinstance(width_um, (int, float)) or not math.isfinite(width_um):
        raise JunctionError(f"finger width must be a number, got {width_um!r}")
    width = round(width_um * 1000)
    if width <= 0:
        raise JunctionError(f"finger width must be positive, got {width_um} um")
    if abs(width_um * 1000 - width) > 1e-6 or width % GRID:
        raise JunctionError(f"finger width {width_um} um is off the {GRID} nm grid")
    return width


def row_junctions(fingers: int, width_um: float, source_first: bool = True) -> list[Junction]:
    """Each finger's junctions, left to right, in a row of mos_unit.

    The row has fingers + 1 columns that alternate source and drain from the left. An end
    column belongs wholly to its finger and an inner one half to each neighbour. A column's
    perimeter is its whole outline, gate edges included, as BSIM4 takes it with permod = 1.
    """
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise JunctionError(f"finger count must be an integer, got {fingers!r}")
    if fingers < 1:
        raise JunctionError(f"a row needs at least one finger, got {fingers}")
    width = width_nm(width_um)
    area = width * SD_WIDTH
    perimeter = 2 * (width + SD_WIDTH)

    # Share each column among the fingers beside it
    def share(column: int) -> tuple[int, int]:
        owners = 1 if column in (0, fingers) else 2
        return area // owners, perimeter // owners

    junctions = []
    for finger in range(fingers):
        left, right = finger, finger + 1
        left_is_source = (left % 2 == 0) == source_first
        source, drain = (left, right) if left_is_source else (right, left)
        (source_area, source_perimeter), (drain_area, drain_perimeter) = share(source), share(drain)
        junctions.append(Junction(drain_area, source_area, drain_perimeter, source_perimeter))
    return junctions


def pair_junctions(pair: PairDesign) -> list[Junction]:
    """Every finger of the pair cell in the order of netlist.pair_devices, slots first and dummies last.

    Each slot and each dummy group is an island of its own, rows from the top and islands from
    the left, with the dummies of a row at its left end and then its right.
    """
    # Import here, because the pair layout imports the netlist writer, which imports this module
    from davga_sizer.layout.pair import _source_first

    width = pair.finger_w_um
    junctions = []
    for row, pattern in enumerate(pair.pattern()):
        for _ in pattern:
            junctions += row_junctions(pair.slot_fingers, width, _source_first(row % 2 == 1, pair.slot_fingers))
    for row in range(pair.rows):
        for _ in ("left", "right"):
            junctions += row_junctions(pair.dummies, width, _source_first(row % 2 == 1, pair.dummies))
    return junctions
