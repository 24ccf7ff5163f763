"""Headroom margins at an operating point"""

from __future__ import annotations

import math
import os
from dataclasses import dataclass
from pathlib import Path

import pandas

from davga_sizer import tables
from davga_sizer.record import VgaDesign

OP_FILE = "op.txt"
GROUND = "0"


class MarginError(ValueError):
    """The operating point or the corner cannot be read."""


@dataclass(frozen=True)
class Terminals:
    """Columns of the operating-point file on the drain, gate, source and body of one device."""

    label: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class Margin:
    """VDS - VDSAT of a device, the least over its instances."""

    figure: str
    device: str
    part: str
    instances: tuple[Terminals, ...]


MARGINS = (
    Margin("headroom_min_mv", "nfet_01v8", "pair",
           (Terminals("MIN p", "v(xdut.dp)", "v(inp)", "v(xdut.sp)", GROUND),
            Terminals("MIN n", "v(xdut.dn)", "v(inn)", "v(xdut.sn)", GROUND))),
    Margin("headroom_mld_mv", "pfet_01v8", "pmirror",
           (Terminals("MLD p", "v(xdut.dp)", "v(xdut.pbias)", "v(vdd)", "v(vdd)"),
            Terminals("MLD n", "v(xdut.dn)", "v(xdut.pbias)", "v(vdd)", "v(vdd)"))),
    Margin("headroom_tail_mv", "nfet_01v8", "nmirror",
           (Terminals("MTAIL", "v(xdut.c)", "v(ibias)", GROUND, GROUND),)),
    Margin("headroom_snk_mv", "nfet_01v8", "sink",
           (Terminals("MSNK p", "v(outp)", "v(xdut.cmfb)", GROUND, GROUND),
            Terminals("MSNK n", "v(outn)", "v(xdut.cmfb)", GROUND, GROUND))),
    Margin("headroom_cmfb_mv", "pfet_01v8_lvt", "cm_pair",
           (Terminals("MCO", "v(xdut.xo)", "v(xdut.mo)", "v(xdut.cmtail)", "v(xdut.cmtail)"),
            Terminals("MCS", "v(xdut.cmfb)", "v(xdut.ms)", "v(xdut.cmtail)", "v(xdut.cmtail)"))),
)


def columns() -> list[str]:
    """Every column that the op bench must write."""
    found = []
    for margin in MARGINS:
        for terminals in margin.instances:
            for net in (terminals.drain, terminals.gate, terminals.source, terminals.body):
                if net != GROUND and net not in found:
                    found.append(net)
    return found


def read_op(path: str | Path) -> dict[str, float]:
    """One operating point as written by wrdata with vector names, every value finite."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no operating-point file")

    # Read the names as a row of their own, so that a header and a row of different lengths is refused
    try:
        frame = pandas.read_csv(path, sep=r"\s+", header=None, dtype=str, keep_default_na=False)
    except (pandas.errors.ParserError, pandas.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise MarginError(f"{path}: unreadable: {error}") from None
    if len(frame) != 2:
        raise MarginError(f"{path}: {len(frame) - 1} rows, one operating point expected")
    names, row = list(frame.iloc[0]), list(frame.iloc[1])
    if any(not isinstance(name, str) for name in names) or any(not isinstance(text, str) for text in row):
        raise MarginError(f"{path}: the header and the row differ in length")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MarginError(f"{path}: {repeated[0]} is written twice")
    found: dict[str, float] = {}
    for name, text in zip(names, row):
        try:
            value = float(text)
        except ValueError:
            raise MarginError(f"{path}: {name} reads {text!r}, not a number") from None
        if not math.isfinite(value):
            raise MarginError(f"{path}: {name} is {text}")
        found[name.lower()] = value
    return found


def corner_from_environment() -> tuple[str, float]:
    process = os.environ.get("SIGNOFF_PROCESS")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not process or temperature is None:
        raise MarginError("SIGNOFF_PROCESS and SIGNOFF_TEMP must both be set")
    try:
        return process, float(temperature)
    except ValueError:
        raise MarginError(f"SIGNOFF_TEMP reads {temperature!r}, not a number") from None


def _size(design: VgaDesign, part: str) -> tuple[float, float]:
    """Finger width and length of a part, in um."""
    if part == "pair":
        return design.pair.finger_w_um, design.pair.l_um
    if design.block is None:
        raise MarginError(f"{design.name}: the record holds no block")
    fet = getattr(design.block, part)
    return fet.w_um, fet.l_um


@dataclass(frozen=True)
class Reading:
    label: str
    vgs: float
    vds: float
    vsb: float
    vdsat: float

    @property
    def margin_mv(self) -> float:
        return 1000 * (self.vds - self.vdsat)


def read_device(terminals: Terminals, device: str, w_um: float, l_um: float, op: dict[str, float], process: str,
                temperature: float, notes: list[str]) -> Reading:
    def voltage(net: str) -> float:
        if net == GROUND:
            return 0.0
        if net not in op:
            raise MarginError(f"the operating point has no {net}, needed for {terminals.label}")
        return op[net]

    drain, gate, source, body = (voltage(net) for net in
                                 (terminals.drain, terminals.gate, terminals.source, terminals.body))
    sign = -1.0 if device.startswith("pfet") else 1.0
    vgs, vds, vsb = (sign * (gate - source) + 0.0, sign * (drain - source) + 0.0, sign * (source - body) + 0.0)
    vds_read = tables.clamp(vds, tables.VDS_VALUES, f"{terminals.label} VDS", notes)
    vsb_read = tables.clamp(vsb, tables.VSB_VALUES[device], f"{terminals.label} VSB", notes)
    try:
        point = tables.at_vgs(device, process, temperature, l_um, vds_read, vsb_read, vgs, w_um=w_um)
    except tables.TableError as error:
        raise MarginError(f"{terminals.label}: {error}") from None
    return Reading(terminals.label, vgs, vds, vsb, point.vdsat)


def measure(design: VgaDesign, op: dict[str, float], process: str, temperature: float
            ) -> tuple[dict[str, float], list[Reading], list[str]]:
    """Each margin's least value in mV, every device reading, and the notes on biases read at a table edge."""
    if process not in tables.CORNERS:
        raise MarginError(f"process {process!r} has no tables; known: {', '.join(tables.CORNERS)}")
    notes: list[str] = []
    readings: list[Reading] = []
    figures: dict[str, float] = {}
    for margin in MARGINS:
        w_um, l_um = _size(design, margin.part)
        found = [read_device(terminals, margin.device, w_um, l_um, op, process, temperature, notes)
                 for terminals in margin.instances]
        readings += found
        figures[margin.figure] = min(reading.margin_mv for reading in found)
    return figures, readings, notes
