"""Device probe cells"""

from __future__ import annotations

from dataclasses import dataclass

from davga_sizer import kit
from davga_sizer.netlist import spice_size
from davga_sizer.layout import rules as r
from davga_sizer.layout.primitives import (
    TRACK_PITCH, TRACK_WIDTH, Box, Canvas, LayoutError, mos_unit, ring_around, ring_pin, wire_to_tracks,
)

TRACK_OFFSET = 700


@dataclass(frozen=True)
class Probe:
    """A finger group of one kit device in its own rings, signed off beside the VGA's cells."""

    name: str
    device: str
    fingers: int
    width_nm: int
    length_nm: int

    def __post_init__(self) -> None:
        try:
            kit.check_size(self.device, self.width_nm / 1000, self.length_nm / 1000)
        except kit.KitError as error:
            raise LayoutError(str(error)) from None

    @property
    def pmos(self) -> bool:
        return self.device.startswith("pfet")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("d", "g", "s", "vdd", "vss") if self.pmos else ("d", "g", "s", "vss")


def _shortest(name: str, device: str) -> Probe:
    # Three narrowest fingers at the kit's shortest length, so the contacts sit both between and past the gates
    limits = kit.device_limits(device)
    return Probe(name, device, 3, round(limits.w_min_um * 1000), round(limits.l_min_um * 1000))


PROBES = {probe.name: probe for probe in (
    Probe("vga_pfet_probe", "pfet_01v8_lvt", 4, 2000, 500),
    _shortest("vga_nfet_lmin", "nfet_01v8"),
    _shortest("vga_pfet_lmin", "pfet_01v8"),
    _shortest("vga_pfet_lvt_lmin", "pfet_01v8_lvt"),
)}


def build_probe(probe: Probe) -> Canvas:
    canvas = Canvas(probe.name)
    unit = mos_unit(canvas, 0, 0, probe.fingers, probe.width_nm, probe.length_nm)
    if probe.pmos:
        canvas.rect("psdm", unit.diff.grown(r.SDM_ENCLOSE_DIFF))
    else:
        canvas.rect("nsdm", unit.diff.grown(r.SDM_ENCLOSE_DIFF))
    if probe.device.endswith("_lvt"):
        canvas.rect("lvtn", unit.diff.grown(r.LVTN_ENCLOSE_GATE))

    # Run drains up, gates and sources down
    tracks = {"d": unit.diff.y2 + TRACK_OFFSET,
              "g": unit.bar.y1 - TRACK_OFFSET,
              "s": unit.bar.y1 - TRACK_OFFSET - TRACK_PITCH}
    strip_tracks = [tracks[unit.column_net(index)] for index in range(len(unit.strips))]
    wire_to_tracks(canvas, unit, strip_tracks, tracks["g"])
    for net, track in tracks.items():
        canvas.pin("met2", Box(unit.diff.x1, track - TRACK_WIDTH // 2, unit.diff.x2, track + TRACK_WIDTH // 2), net)

    # Ring a PMOS group with n+ taps in its n-well, then every group with p+ substrate taps
    if probe.pmos:
        ring_pin(canvas, ring_around(canvas, "n"), "vdd")
    ring_pin(canvas, ring_around(canvas, "p"), "vss")
    return canvas


def probe_subckt(probe: Probe) -> str:
    model = kit.device_limits(probe.device).model
    size = f"L={spice_size(probe.length_nm / 1000)} W={spice_size(probe.width_nm / 1000)}"
    body = "vdd" if probe.pmos else "vss"
    lines = [f"* {probe.name}: {probe.fingers} fingers of {probe.device}, written by davga-sizer",
             f".subckt {probe.name} {' '.join(probe.ports)}"]
    for index in range(probe.fingers):
        lines.append(f"X{index + 1} d g s {body} {model} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
