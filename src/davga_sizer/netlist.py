"""SPICE netlist writer"""

from __future__ import annotations

from davga_sizer import kit
from davga_sizer.record import PAIR_PORTS, VgaDesign

# Terminal nets of each half, in device order drain, gate, source
HALF_NETS = {"A": ("dp", "inp", "sp"), "B": ("dn", "inn", "sn")}
HALF_NAMES = {"A": "MINP", "B": "MINN"}


def spice_size(value_um: float) -> str:
    return f"{value_um:.3f}".rstrip("0").rstrip(".")


def pair_devices(design: VgaDesign) -> list[tuple[str, tuple[str, str, str, str]]]:
    """Every finger of the pair cell as (instance, (d, g, s, b)), dummies last."""
    pair = design.pair
    devices = []
    count = {"A": 0, "B": 0}
    for pattern in pair.pattern():
        for half in pattern:
            for _ in range(pair.slot_fingers):
                count[half] += 1
                drain, gate, source = HALF_NETS[half]
                devices.append((f"X{HALF_NAMES[half]}_{count[half]}", (drain, gate, source, "vss")))
    dummy_count = pair.rows * 2 * pair.dummies
    for index in range(1, dummy_count + 1):
        devices.append((f"XDUM_{index}", ("vss", "vss", "vss", "vss")))
    return devices


def pair_subckt(design: VgaDesign) -> str:
    pair = design.pair
    model = kit.device_limits(pair.device).model
    size = f"L={spice_size(pair.l_um)} W={spice_size(pair.finger_w_um)}"
    lines = [f"* {design.name}: input pair, {pair.fingers} fingers a side, "
             f"{pair.rows} rows, written by davga-sizer from its design record",
             f".subckt {design.name} {' '.join(PAIR_PORTS)}"]
    for instance, nets in pair_devices(design):
        lines.append(f"{instance} {' '.join(nets)} {model} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
