"""Process kit lookup"""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130A",)


class KitError(RuntimeError):
    """The process kit is missing or unknown."""


@dataclass(frozen=True)
class DeviceLimits:
    model: str
    w_min_um: float
    w_max_um: float
    l_min_um: float
    l_max_um: float


# Drawn size limits of the kit's model families; the longest L bin of each ends near 20 um
_DEVICES = {
    "nfet_01v8": DeviceLimits("sky130_fd_pr__nfet_01v8", 0.42, 100.0, 0.15, 20.0),
    "pfet_01v8": DeviceLimits("sky130_fd_pr__pfet_01v8", 0.42, 100.0, 0.15, 20.0),
    "pfet_01v8_lvt": DeviceLimits("sky130_fd_pr__pfet_01v8_lvt", 0.42, 100.0, 0.35, 20.0),
}

DEVICE_NAMES = tuple(_DEVICES)


def device_limits(device: str) -> DeviceLimits:
    try:
        return _DEVICES[device]
    except KeyError:
        raise KitError(f"unknown device {device!r}; known: {', '.join(_DEVICES)}") from None


def check_size(device: str, w_um: float, l_um: float) -> None:
    """Refuse a device name or a drawn size outside the kit's model families, naming the field."""
    try:
        limits = device_limits(device)
    except KitError as error:
        raise KitError(f"device: {error}") from None
    if not limits.w_min_um <= w_um <= limits.w_max_um:
        raise KitError(f"w_um: {device} W = {w_um:g} um lies outside {limits.w_min_um:g} to {limits.w_max_um:g} um")
    if not limits.l_min_um <= l_um <= limits.l_max_um:
        raise KitError(f"l_um: {device} L = {l_um:g} um lies outside {limits.l_min_um:g} to {limits.l_max_um:g} um")


def kit_root(name: str) -> Path:
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known: {', '.join(KITS)}")
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    root = Path(base) / name
    if not root.is_dir():
        raise KitError(f"kit {name} is not installed under {base}")
    return root


def spice_library(name: str) -> Path:
    library = kit_root(name) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise KitError(f"{library} is missing")
    return library
