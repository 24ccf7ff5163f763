"""Common-centroid input pair cell"""

from __future__ import annotations

from dataclasses import dataclass, field

from davga_sizer.layout import rules as r
from davga_sizer.layout.primitives import (
    BAR_GAP, BAR_HEIGHT, RING_METAL_WIDTH, RING_TAP_WIDTH, SD_WIDTH, TRACK_PITCH, TRACK_WIDTH,
    Box, Canvas, LayoutError, MosUnit, mos_unit, ring_around, ring_pin, tap_strip, via2, wire_to_tracks,
)
from davga_sizer.netlist import HALF_NETS
from davga_sizer.record import VgaDesign
from davga_sizer.taps import DRAIN_TRACK_OFFSET, TRACK_END

SLOT_GAP = 600
GATE_TRACK_OFFSET = 600
VERTICAL_WIDTH = 500
VERTICAL_PITCH = 900


@dataclass
class Placement:
    """What the pair builder drew, for the centroid and symmetry checks."""

    gates: dict[str, list[Box]] = field(default_factory=lambda: {"A": [], "B": []})
    patterns: list[str] = field(default_factory=list)
    ring: Box | None = None
    bbox: Box | None = None

    def centroid(self, half: str) -> tuple[float, float]:
        boxes = self.gates[half]
        area = sum(box.width * box.height for box in boxes)
        if not area:
            raise LayoutError(f"half {half} has no gate area")
        x = sum(box.width * box.height * (box.x1 + box.x2) / 2 for box in boxes) / area
        y = sum(box.width * box.height * (box.y1 + box.y2) / 2 for box in boxes) / area
        return x, y


def _half_nets(half: str) -> dict[str, str]:
    drain, gate, source = HALF_NETS[half]
    return {"d": drain, "g": gate, "s": source}


def _track_orders(row: int) -> tuple[list[str], list[str]]:
    """Drain and gate-source tracks of a row, nearest the row first.

    Odd rows are the even rows turned by 180 degrees with A and B exchanged, so every
    wire of one half has a twin of the same shape in the other half.
    """
    drains = ["dp", "dn"]
    gate_sources = ["inp", "sp", "sn", "inn"]
    if row % 2:
        swap = {"dp": "dn", "dn": "dp", "inp": "inn", "inn": "inp", "sp": "sn", "sn": "sp"}
        drains = [swap[net] for net in drains]
        gate_sources = [swap[net] for net in gate_sources]
    return drains, gate_sources


def _source_first(flipped: bool, fingers: int) -> bool:
    # An island with an odd finger count ends in a drain, so the turned one must start with it
    return not flipped or fingers % 2 == 0


def build_pair(design: VgaDesign) -> tuple[Canvas, Placement]:
    pair = design.pair
    length = round(pair.l_um * 1000)
    width = round(pair.finger_w_um * 1000)
    canvas = Canvas(design.name)
    placement = Placement(patterns=pair.pattern())

    pitch = length + SD_WIDTH
    slot_width = pair.slot_fingers * pitch + SD_WIDTH
    dummy_width = pair.dummies * pitch + SD_WIDTH

    # Columns: verticals, dummy, four slots, dummy, verticals
    left_nets = ["inp", "sp", "dp"]
    right_nets = ["inn", "sn", "dn"]
    verticals = {}
    x = 0
    for net in left_nets:
        verticals[net] = x + VERTICAL_WIDTH // 2
        x += VERTICAL_PITCH
    x += SLOT_GAP
    dummy_left_x = x
    x += dummy_width + SLOT_GAP
    slot_x = []
    for _ in range(4):
        slot_x.append(x)
        x += slot_width + SLOT_GAP
    dummy_right_x = x
    x += dummy_width + SLOT_GAP + VERTICAL_PITCH - VERTICAL_WIDTH
    for net in reversed(right_nets):
        verticals[net] = x + VERTICAL_WIDTH // 2
        x += VERTICAL_PITCH
    slots_left = slot_x[0]
    slots_right = slot_x[-1] + slot_width

    # Rows from the top down
    tracks: dict[str, list[int]] = {net: [] for net in left_nets + right_nets}
    dummy_units: list[MosUnit] = []
    y = 0
    strip_tops = []
    for row, pattern in enumerate(pair.pattern()):
        drain_order, gate_source_order = _track_orders(row)
        flipped = row % 2 == 1

        # Put a substrate tap between row pairs to keep every diffusion in reach of a tap
        if row and not flipped:
            strip_tops.append(y)
            y -= RING_TAP_WIDTH + TRACK_PITCH
        row_tracks = {}
        if not flipped:
            # Drain band above, poly bar and gate-source band below
            for index, net in enumerate(reversed(drain_order)):
                row_tracks[net] = y - index * TRACK_PITCH
            diff_top = y - (len(drain_order) - 1) * TRACK_PITCH - DRAIN_TRACK_OFFSET
            diff_bottom = diff_top - width
            bar_edge = diff_bottom - BAR_GAP - BAR_HEIGHT
            for index, net in enumerate(gate_source_order):
                row_tracks[net] = bar_edge - GATE_TRACK_OFFSET - index * TRACK_PITCH
            y = bar_edge - GATE_TRACK_OFFSET - len(gate_source_order) * TRACK_PITCH
        else:
            # Gate-source band above, poly bar and drain band below
            for index, net in enumerate(reversed(gate_source_order)):
                row_tracks[net] = y - index * TRACK_PITCH
            bar_edge = y - (len(gate_source_order) - 1) * TRACK_PITCH - GATE_TRACK_OFFSET
            diff_top = bar_edge - BAR_HEIGHT - BAR_GAP
            diff_bottom = diff_top - width
            for index, net in enumerate(drain_order):
                row_tracks[net] = diff_bottom - DRAIN_TRACK_OFFSET - index * TRACK_PITCH
            y = diff_bottom - DRAIN_TRACK_OFFSET - len(drain_order) * TRACK_PITCH
        for net, track_y in row_tracks.items():
            tracks[net].append(track_y)

        # Draw the slots and wire each to its tracks
        for slot, half in enumerate(pattern):
            unit = mos_unit(canvas, slot_x[slot], diff_bottom, pair.slot_fingers, width, length,
                            bar_below=not flipped, source_first=_source_first(flipped, pair.slot_fingers))
            nets = _half_nets(half)
            for left in unit.gate_lefts:
                placement.gates[half].append(Box(left, diff_bottom, left + length, diff_top))
            strip_tracks = [row_tracks[nets[unit.column_net(index)]] for index in range(len(unit.strips))]
            wire_to_tracks(canvas, unit, strip_tracks, row_tracks[nets["g"]])

        # Draw the dummies, every terminal on the ring
        for dummy_x in (dummy_left_x, dummy_right_x):
            dummy_units.append(mos_unit(canvas, dummy_x, diff_bottom, pair.dummies, width, length,
                                        bar_below=not flipped, source_first=_source_first(flipped, pair.dummies)))

        # Cover the row with n+ implant
        canvas.rect("nsdm", Box(dummy_left_x - r.SDM_ENCLOSE_DIFF, diff_bottom - r.SDM_ENCLOSE_DIFF,
                                dummy_right_x + dummy_width + r.SDM_ENCLOSE_DIFF, diff_top + r.SDM_ENCLOSE_DIFF))

    # Draw the met2 tracks, each reaching its own side's vertical
    for net, ys in tracks.items():
        for track_y in ys:
            if net in left_nets:
                box = Box(verticals[net] - TRACK_END, track_y - TRACK_WIDTH // 2, slots_right, track_y + TRACK_WIDTH // 2)
            else:
                box = Box(slots_left, track_y - TRACK_WIDTH // 2, verticals[net] + TRACK_END, track_y + TRACK_WIDTH // 2)
            canvas.rect("met2", box)
            via2(canvas, verticals[net], track_y)

    # Join the rows with met3 verticals, the pins of the cell
    for net, ys in tracks.items():
        vertical = Box(verticals[net] - VERTICAL_WIDTH // 2, min(ys) - TRACK_END,
                       verticals[net] + VERTICAL_WIDTH // 2, max(ys) + TRACK_END)
        canvas.pin("met3", vertical, net)

    # Place the guard ring round everything
    outer = ring_around(canvas, "p")
    for strip_top in strip_tops:
        tap_strip(canvas, outer, strip_top, "p")
    placement.ring = outer

    # Tie each dummy to the ring in met1
    inset = (RING_TAP_WIDTH - RING_METAL_WIDTH) // 2
    for unit in dummy_units:
        pad_half = r.MCON // 2 + r.MET1_ENCLOSE_MCON_ONE
        top = max(max(strip.y2 for strip in unit.strips), unit.gate_contact_y + pad_half)
        bottom = min(min(strip.y1 for strip in unit.strips), unit.gate_contact_y - pad_half)
        if unit.diff.x1 < slots_left:
            box = Box(outer.x1 + inset, bottom, unit.strips[-1].x2, top)
        else:
            box = Box(unit.strips[0].x1, bottom, outer.x2 - inset, top)
        canvas.rect("met1", box)

    # Label the substrate tie on the ring
    ring_pin(canvas, outer, "vss")
    bbox = canvas.cell.bbox()
    placement.bbox = Box(bbox.left, bbox.bottom, bbox.right, bbox.top)
    return canvas, placement


def write_pair(design: VgaDesign, path: str) -> Placement:
    canvas, placement = build_pair(design)
    canvas.write(path)
    return placement
