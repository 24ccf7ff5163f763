"""PMOS primitive probe cell"""

from __future__ import annotations

from davga_sizer import kit
from davga_sizer.layout import rules as r
from davga_sizer.layout.primitives import RING_TAP_WIDTH, Box, Canvas, mos_unit, tap_ring, via1

# The PMOS groups are not sized yet, so the probe has fixed sizes of its own
PROBE_NAME = "vga_pfet_probe"
PROBE_PORTS = ("d", "g", "s", "vdd")
PROBE_DEVICE = "pfet_01v8_lvt"
PROBE_FINGERS = 4
PROBE_WIDTH = 2000
PROBE_LENGTH = 500

TRACK_WIDTH = 300
TRACK_OFFSET = 700
TRACK_PITCH = 600
RING_CLEARANCE = 1000
STRIP_END = r.VIA // 2 + r.MET1_ENCLOSE_VIA_ONE


def build_probe() -> Canvas:
    """A pfet_01v8_lvt finger group in an n-well, inside its n+ tap ring."""
    canvas = Canvas(PROBE_NAME)
    unit = mos_unit(canvas, 0, 0, PROBE_FINGERS, PROBE_WIDTH, PROBE_LENGTH)
    canvas.rect("psdm", unit.diff.grown(r.SDM_ENCLOSE_DIFF))
    canvas.rect("lvtn", unit.diff.grown(r.LVTN_ENCLOSE_GATE))

    # Drains up, gates and sources down
    tracks = {"d": unit.diff.y2 + TRACK_OFFSET,
              "g": unit.bar.y1 - TRACK_OFFSET,
              "s": unit.bar.y1 - TRACK_OFFSET - TRACK_PITCH}
    for index, strip in enumerate(unit.strips):
        net = unit.column_net(index)
        track = tracks[net]
        if track > strip.y2:
            canvas.rect("met1", Box(strip.x1, strip.y1, strip.x2, track + STRIP_END))
        else:
            canvas.rect("met1", Box(strip.x1, track - STRIP_END, strip.x2, strip.y2))
        via1(canvas, strip.cx, track)
    pad_half = r.MCON // 2 + r.MET1_ENCLOSE_MCON_ONE
    for gate in unit.gates:
        canvas.rect("met1", Box(gate - 145, tracks["g"] - STRIP_END, gate + 145, unit.gate_contact_y + pad_half))
        via1(canvas, gate, tracks["g"])
    for net, track in tracks.items():
        canvas.pin("met2", Box(unit.diff.x1, track - TRACK_WIDTH // 2, unit.diff.x2, track + TRACK_WIDTH // 2), net)

    # Ring the group with n+ taps in the n-well
    content = canvas.cell.bbox()
    inner = Box(content.left - RING_CLEARANCE, content.bottom - RING_CLEARANCE,
                content.right + RING_CLEARANCE, content.top + RING_CLEARANCE)
    outer = inner.grown(RING_TAP_WIDTH)
    tap_ring(canvas, outer, "n")
    inset = (RING_TAP_WIDTH - 290) // 2
    canvas.pin("met1", Box(outer.x1 + inset, outer.cy - 500, outer.x1 + inset + 290, outer.cy + 500), "vdd")
    return canvas


def probe_subckt() -> str:
    model = kit.device_limits(PROBE_DEVICE).model
    size = f"L={PROBE_LENGTH / 1000:g} W={PROBE_WIDTH / 1000:g}"
    lines = [f"* {PROBE_NAME}: PMOS primitive probe, written by davga-sizer",
             f".subckt {PROBE_NAME} {' '.join(PROBE_PORTS)}"]
    for index in range(PROBE_FINGERS):
        lines.append(f"XP_{index + 1} d g s vdd {model} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
