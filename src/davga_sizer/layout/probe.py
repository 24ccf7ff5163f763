"""PMOS primitive probe cell"""

from __future__ import annotations

from davga_sizer import kit
from davga_sizer.netlist import spice_size
from davga_sizer.layout import rules as r
from davga_sizer.layout.primitives import (
    TRACK_PITCH, TRACK_WIDTH, Box, Canvas, mos_unit, ring_around, ring_pin, wire_to_tracks,
)

# The PMOS groups are not sized yet, so the probe has fixed sizes of its own
PROBE_NAME = "vga_pfet_probe"
PROBE_PORTS = ("d", "g", "s", "vdd")
PROBE_DEVICE = "pfet_01v8_lvt"
PROBE_FINGERS = 4
PROBE_WIDTH = 2000
PROBE_LENGTH = 500

TRACK_OFFSET = 700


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
    strip_tracks = [tracks[unit.column_net(index)] for index in range(len(unit.strips))]
    wire_to_tracks(canvas, unit, strip_tracks, tracks["g"])
    for net, track in tracks.items():
        canvas.pin("met2", Box(unit.diff.x1, track - TRACK_WIDTH // 2, unit.diff.x2, track + TRACK_WIDTH // 2), net)

    # Ring the group with n+ taps in the n-well
    ring_pin(canvas, ring_around(canvas, "n"), "vdd")
    return canvas


def probe_subckt() -> str:
    model = kit.device_limits(PROBE_DEVICE).model
    size = f"L={spice_size(PROBE_LENGTH / 1000)} W={spice_size(PROBE_WIDTH / 1000)}"
    lines = [f"* {PROBE_NAME}: PMOS primitive probe, written by davga-sizer",
             f".subckt {PROBE_NAME} {' '.join(PROBE_PORTS)}"]
    for index in range(PROBE_FINGERS):
        lines.append(f"XP_{index + 1} d g s vdd {model} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
