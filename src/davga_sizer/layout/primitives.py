"""Device primitives in klayout.db"""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from davga_sizer.layout import rules as r
from davga_sizer.taps import RING_CLEARANCE, TRACK_PITCH


class LayoutError(ValueError):
    """A primitive cannot be drawn legally with the sizes asked for."""


@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    @property
    def width(self) -> int:
        return self.x2 - self.x1

    @property
    def height(self) -> int:
        return self.y2 - self.y1

    @property
    def cx(self) -> int:
        return (self.x1 + self.x2) // 2

    @property
    def cy(self) -> int:
        return (self.y1 + self.y2) // 2

    def grown(self, dx: int, dy: int | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)


def snap(value: float) -> int:
    """Round down to the manufacturing grid (nm)."""
    return int(value // r.GRID) * r.GRID


class Canvas:
    """One flat cell of a layout, in nm."""

    def __init__(self, name: str):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._layers = {}

    def layer(self, key: tuple[int, int]) -> int:
        if key not in self._layers:
            self._layers[key] = self.layout.layer(*key)
        return self._layers[key]

    def rect(self, layer: str, box: Box) -> Box:
        if layer not in r.LAYERS:
            raise LayoutError(f"unknown layer {layer!r}")
        for value in (box.x1, box.y1, box.x2, box.y2):
            if value % r.GRID:
                raise LayoutError(f"{layer} shape {box} is off the {r.GRID} nm grid")
        if box.x2 <= box.x1 or box.y2 <= box.y1:
            raise LayoutError(f"{layer} shape {box} is empty")
        self.cell.shapes(self.layer(r.LAYERS[layer])).insert(kdb.Box(box.x1, box.y1, box.x2, box.y2))
        return box

    def pin(self, layer: str, box: Box, text: str) -> None:
        self.rect(layer, box)
        self.cell.shapes(self.layer(r.PINS[layer])).insert(kdb.Box(box.x1, box.y1, box.x2, box.y2))
        # Snap the label down to the grid, because the centre of an odd-sized box falls between grid points
        position = kdb.Trans(snap(box.cx), snap(box.cy))
        self.cell.shapes(self.layer(r.LABELS[layer])).insert(kdb.Text(text, position))

    def write(self, path: str) -> None:
        self.layout.write(str(path))


def cut_positions(low: int, high: int, size: int, space: int, round_up: bool = False) -> list[int]:
    """Lower edges of as many cuts as fit between low and high, centred.

    Where the centred row falls between grid points it moves down, or up with round_up.
    """
    room = high - low
    count = (room + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    offset = -snap(-(room - used) / 2) if round_up else snap((room - used) / 2)
    start = low + offset
    return [start + index * (size + space) for index in range(count)]


def cut_column(canvas: Canvas, layer: str, cx: int, low: int, high: int, size: int, space: int,
               round_up: bool = False) -> list[Box]:
    boxes = []
    for y in cut_positions(low, high, size, space, round_up):
        boxes.append(canvas.rect(layer, Box(cx - size // 2, y, cx + size // 2, y + size)))
    if not boxes:
        raise LayoutError(f"no {layer} fits between {low} and {high} nm")
    return boxes


def cut_row(canvas: Canvas, layer: str, cy: int, low: int, high: int, size: int, space: int) -> list[Box]:
    boxes = []
    for x in cut_positions(low, high, size, space):
        boxes.append(canvas.rect(layer, Box(x, cy - size // 2, x + size, cy + size // 2)))
    if not boxes:
        raise LayoutError(f"no {layer} fits between {low} and {high} nm")
    return boxes


# Source and drain column width: room for a licon, its gate spacing and a met1 strip
SD_WIDTH = 480
STRIP_WIDTH = 290
BAR_GAP = 300
BAR_HEIGHT = 350


@dataclass
class MosUnit:
    """Multi-finger MOS on one diffusion island, gates joined by a poly bar."""

    diff: Box
    columns: list[int]
    gates: list[int]
    gate_lefts: list[int]
    bar: Box
    gate_contact_y: int
    gate_contacts: list[int]
    source_first: bool = True
    strips: list[Box] = field(default_factory=list)

    def column_net(self, index: int) -> str:
        return "s" if (index % 2 == 0) == self.source_first else "d"


def gate_contacts_between_strips(length: int) -> bool:
    """Whether a gate stub fits between the met1 strips of its two neighbouring columns."""
    return (length + SD_WIDTH) // 2 >= STRIP_WIDTH + r.MET1_SPACE


def mos_unit(canvas: Canvas, x0: int, y0: int, fingers: int, width: int, length: int,
             bar_below: bool = True, source_first: bool = True) -> MosUnit:
    """Draw diffusion, gates, poly bar and every contact up to met1 over the island.

    Columns alternate source and drain from the left, starting with a source unless
    source_first is false.
    """
    if width % r.GRID or length % r.GRID:
        raise LayoutError("finger width and length must lie on the grid")
    if fingers < 1:
        raise LayoutError(f"a MOS unit needs at least one finger, got {fingers}")
    if length < r.POLY_WIDTH:
        raise LayoutError(f"L = {length} nm is under the poly width of {r.POLY_WIDTH} nm")
    pitch = length + SD_WIDTH

    diff = canvas.rect("diff", Box(x0, y0, x0 + fingers * pitch + SD_WIDTH, y0 + width))
    columns = [x0 + SD_WIDTH // 2 + index * pitch for index in range(fingers + 1)]
    gate_lefts = [x0 + SD_WIDTH + index * pitch for index in range(fingers)]
    # Round an odd L's gate centre down to the grid, or up in a unit with its bar above, which is
    # then the turned image of one with its bar below
    turned = not bar_below
    gates = [left + (-snap(-length / 2) if turned else snap(length / 2)) for left in gate_lefts]

    # Contact short gates under the drain columns, whose strips leave on the far side of the island
    if gate_contacts_between_strips(length):
        contacts = gates
    else:
        contacts = [column for index, column in enumerate(columns) if (index % 2 == 1) == source_first]
    half = r.LICON // 2
    bar_left = min(gate_lefts[0], contacts[0] - half - r.LICON_POLY_ENCLOSE)
    bar_right = max(gate_lefts[-1] + length, contacts[-1] + half + r.LICON_POLY_ENCLOSE)

    # Place the poly bar
    if bar_below:
        bar = Box(bar_left, y0 - BAR_GAP - BAR_HEIGHT, bar_right, y0 - BAR_GAP)
        gate_low, gate_high = bar.y1, diff.y2 + r.POLY_ENDCAP
    else:
        bar = Box(bar_left, diff.y2 + BAR_GAP, bar_right, diff.y2 + BAR_GAP + BAR_HEIGHT)
        gate_low, gate_high = diff.y1 - r.POLY_ENDCAP, bar.y2
    canvas.rect("poly", bar)
    for left in gate_lefts:
        canvas.rect("poly", Box(left, gate_low, left + length, gate_high))

    # Contact the gates through the bar
    contact_y = bar.cy
    for contact in contacts:
        canvas.rect("licon", Box(contact - half, contact_y - half, contact + half, contact_y + half))
        mcon_half = r.MCON // 2
        canvas.rect("mcon", Box(contact - mcon_half, contact_y - mcon_half,
                                contact + mcon_half, contact_y + mcon_half))
    li_half_height = half + 30
    canvas.rect("li1", Box(contacts[0] - half - r.LI_ENCLOSE_LICON_ONE, contact_y - li_half_height,
                           contacts[-1] + half + r.LI_ENCLOSE_LICON_ONE, contact_y + li_half_height))
    npc_half = half + r.NPC_ENCLOSE_LICON
    canvas.rect("npc", Box(contacts[0] - npc_half, contact_y - npc_half,
                           contacts[-1] + npc_half, contact_y + npc_half))

    # Contact every source and drain column
    low = y0 + r.LICON_DIFF_ENCLOSE_ONE
    high = y0 + width - r.LICON_DIFF_ENCLOSE_ONE
    unit = MosUnit(diff, columns, gates, gate_lefts, bar, contact_y, contacts, source_first)
    for column in columns:
        licons = cut_column(canvas, "licon", column, low, high, r.LICON, r.LICON_SPACE, turned)
        li = canvas.rect("li1", Box(column - half, licons[0].y1 - r.LI_ENCLOSE_LICON_ONE,
                                    column + half, licons[-1].y2 + r.LI_ENCLOSE_LICON_ONE))
        mcons = cut_column(canvas, "mcon", column, li.y1, li.y2, r.MCON, r.MCON_SPACE, turned)
        unit.strips.append(Box(column - STRIP_WIDTH // 2, mcons[0].y1 - r.MET1_ENCLOSE_MCON_ONE,
                               column + STRIP_WIDTH // 2, mcons[-1].y2 + r.MET1_ENCLOSE_MCON_ONE))
    return unit


# Met2 tracks, and the met1 end cap of a strip that lands on one through a via1
TRACK_WIDTH = 300
STRIP_END = r.VIA // 2 + r.MET1_ENCLOSE_VIA_ONE


def wire_to_tracks(canvas: Canvas, unit: MosUnit, strip_tracks: list[int], gate_track: int) -> None:
    """Run every source/drain strip and gate contact of a unit in met1 to its track's y, with a via1."""
    # Refuse a strip that would meet the gate stub on its own column
    gate_side_low = gate_track < unit.diff.y1
    for strip, track in zip(unit.strips, strip_tracks, strict=True):
        if strip.cx in unit.gate_contacts and (track < unit.diff.y1) == gate_side_low:
            raise LayoutError(f"the strip at x = {strip.cx} nm leaves on the side of its own gate contact")
    for strip, track in zip(unit.strips, strip_tracks, strict=True):
        if track > strip.y2:
            canvas.rect("met1", Box(strip.x1, strip.y1, strip.x2, track + STRIP_END))
        else:
            canvas.rect("met1", Box(strip.x1, track - STRIP_END, strip.x2, strip.y2))
        via1(canvas, strip.cx, track)
    pad_half = r.MCON // 2 + r.MET1_ENCLOSE_MCON_ONE
    half = STRIP_WIDTH // 2
    for contact in unit.gate_contacts:
        if gate_track < unit.gate_contact_y:
            stub = Box(contact - half, gate_track - STRIP_END, contact + half, unit.gate_contact_y + pad_half)
        else:
            stub = Box(contact - half, unit.gate_contact_y - pad_half, contact + half, gate_track + STRIP_END)
        canvas.rect("met1", stub)
        via1(canvas, contact, gate_track)


def via1(canvas: Canvas, cx: int, cy: int) -> Box:
    half = r.VIA // 2
    return canvas.rect("via", Box(cx - half, cy - half, cx + half, cy + half))


def via2(canvas: Canvas, cx: int, cy: int) -> Box:
    half = r.VIA2 // 2
    return canvas.rect("via2", Box(cx - half, cy - half, cx + half, cy + half))


RING_TAP_WIDTH = r.LICON + 2 * r.LICON_TAP_ENCLOSE_ONE
RING_METAL_WIDTH = 290


def ring_around(canvas: Canvas, kind: str) -> Box:
    """Tap ring round everything drawn so far; returns its outer edge."""
    content = canvas.cell.bbox()
    inner = Box(content.left - RING_CLEARANCE, content.bottom - RING_CLEARANCE,
                content.right + RING_CLEARANCE, content.top + RING_CLEARANCE)
    outer = inner.grown(RING_TAP_WIDTH)
    tap_ring(canvas, outer, kind)
    return outer


def ring_pin(canvas: Canvas, outer: Box, net: str) -> None:
    """Label a ring's met1 on its left side."""
    inset = (RING_TAP_WIDTH - RING_METAL_WIDTH) // 2
    canvas.pin("met1", Box(outer.x1 + inset, outer.cy - 500, outer.x1 + inset + RING_METAL_WIDTH, outer.cy + 500), net)


def tap_ring(canvas: Canvas, outer: Box, kind: str = "p") -> list[Box]:
    """Substrate (p) or n-well (n) tap ring with contacts all round, up to met1."""
    if kind not in ("p", "n"):
        raise LayoutError(f"tap ring kind must be p or n, got {kind!r}")
    width = RING_TAP_WIDTH
    sides = [
        Box(outer.x1, outer.y2 - width, outer.x2, outer.y2),
        Box(outer.x1, outer.y1, outer.x2, outer.y1 + width),
        Box(outer.x1, outer.y1 + width, outer.x1 + width, outer.y2 - width),
        Box(outer.x2 - width, outer.y1 + width, outer.x2, outer.y2 - width),
    ]
    for side in sides:
        canvas.rect("tap", side)

    implant = "psdm" if kind == "p" else "nsdm"
    enclose = r.SDM_ENCLOSE_DIFF
    canvas.rect(implant, Box(outer.x1 - enclose, outer.y2 - width - enclose, outer.x2 + enclose, outer.y2 + enclose))
    canvas.rect(implant, Box(outer.x1 - enclose, outer.y1 - enclose, outer.x2 + enclose, outer.y1 + width + enclose))
    canvas.rect(implant, Box(outer.x1 - enclose, outer.y1 - enclose, outer.x1 + width + enclose, outer.y2 + enclose))
    canvas.rect(implant, Box(outer.x2 - width - enclose, outer.y1 - enclose, outer.x2 + enclose, outer.y2 + enclose))
    if kind == "n":
        well = r.NWELL_ENCLOSE_PDIFF
        canvas.rect("nwell", outer.grown(well))

    # Contact all round, corners from the horizontal sides only
    inset = (width - RING_METAL_WIDTH) // 2
    centre_top = outer.y2 - width // 2
    centre_bottom = outer.y1 + width // 2
    centre_left = outer.x1 + width // 2
    centre_right = outer.x2 - width // 2
    for cy in (centre_top, centre_bottom):
        cut_row(canvas, "licon", cy, outer.x1 + inset + r.LI_ENCLOSE_LICON_ONE,
                outer.x2 - inset - r.LI_ENCLOSE_LICON_ONE, r.LICON, r.LICON_SPACE)
        cut_row(canvas, "mcon", cy, outer.x1 + inset + r.MET1_ENCLOSE_MCON_ONE,
                outer.x2 - inset - r.MET1_ENCLOSE_MCON_ONE, r.MCON, r.MCON_SPACE)
    for cx in (centre_left, centre_right):
        cut_column(canvas, "licon", cx, outer.y1 + width + r.LICON_SPACE, outer.y2 - width - r.LICON_SPACE,
                   r.LICON, r.LICON_SPACE)
        cut_column(canvas, "mcon", cx, outer.y1 + width + r.MCON_SPACE, outer.y2 - width - r.MCON_SPACE,
                   r.MCON, r.MCON_SPACE)
    ring = outer.grown(-inset)
    for layer in ("li1", "met1"):
        canvas.rect(layer, Box(ring.x1, ring.y2 - RING_METAL_WIDTH, ring.x2, ring.y2))
        canvas.rect(layer, Box(ring.x1, ring.y1, ring.x2, ring.y1 + RING_METAL_WIDTH))
        canvas.rect(layer, Box(ring.x1, ring.y1, ring.x1 + RING_METAL_WIDTH, ring.y2))
        canvas.rect(layer, Box(ring.x2 - RING_METAL_WIDTH, ring.y1, ring.x2, ring.y2))
    return sides


def tap_strip(canvas: Canvas, ring: Box, y_top: int, kind: str = "p") -> Box:
    """Tap strip across a tap ring, joined to its two sides, top edge at y_top."""
    width = RING_TAP_WIDTH
    strip = canvas.rect("tap", Box(ring.x1, y_top - width, ring.x2, y_top))
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.rect(implant, strip.grown(r.SDM_ENCLOSE_DIFF))
    inset = (width - RING_METAL_WIDTH) // 2
    low, high = ring.x1 + width + r.LICON_SPACE, ring.x2 - width - r.LICON_SPACE
    cut_row(canvas, "licon", strip.cy, low, high, r.LICON, r.LICON_SPACE)
    cut_row(canvas, "mcon", strip.cy, low, high, r.MCON, r.MCON_SPACE)
    metal = Box(ring.x1 + inset, strip.y1 + inset, ring.x2 - inset, strip.y2 - inset)
    canvas.rect("li1", metal)
    canvas.rect("met1", metal)
    return strip
