"""Passive devices and the switches"""

from __future__ import annotations

import argparse
import csv
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable, Sequence

from davga_sizer import spice, tables

KIT = "sky130A"
GENERATOR = "davga-sizer passives"
DATA_FILE = Path(__file__).resolve().parents[2] / "data" / "passives.csv"

TEMPERATURES = (-40, 27, 125)
NOMINAL_TEMPERATURE = 27

# Library sections, where the passive corners carry typical transistors and the process corners nominal passives
RES_CORNERS = {"typ": "tt", "high": "hh", "low": "ll"}
PROCESSES = ("tt", "ss", "ff")
PASSIVE_SECTIONS = tuple(RES_CORNERS.values())
SECTIONS = ("tt", "ss", "ff", "hh", "ll")

# res_high_po
RESISTOR = "res_high_po"
UNIT_SIZE = (5.73, 0.5)
SENSE_SIZE = (0.35, 50.0)
RESISTOR_SIZES = (UNIT_SIZE, SENSE_SIZE)
TEST_CURRENT = 1e-4

# MIM capacitor, two squares so that area and perimeter can be told apart
MIM = "cap_mim_m3_1"
MIM_SIZES = ((10.0, 10.0), (20.0, 20.0))
CAP_HZ = 1e6

# Tap switch
SWITCH = "nfet_01v8"
SWITCH_SIZE = (5.0, 0.15)
SWITCH_VGS = tuple(round(0.8 + 0.1 * step, 2) for step in range(11))
SWITCH_VSB = (0.3, 0.45, 0.6, 0.75)
SWITCH_HZ = 1e3

# Compensation switch, gate on ground and source and bulk on the supply, so VSG is the supply
COMP_SWITCH = "pfet_01v8"
COMP_SWITCH_SIZE = (5.0, 0.15)
COMP_SWITCH_VSG = tuple(round(1.5 + 0.1 * step, 2) for step in range(6))
COMP_SWITCH_VSB = 0.0

# Drain junctions of an off device
JUNCTION_DEVICES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
JUNCTION_SIZE = (5.0, 0.5)
DIFFUSION_UM = 0.29
JUNCTION_VDB = (0.5, 1.0)

MODELS = dict(spice.MODEL_NAMES, **{RESISTOR: "sky130_fd_pr__res_high_po", MIM: "sky130_fd_pr__cap_mim_m3_1"})

COLUMNS = ("kind", "device", "section", "temp_c", "w_um", "l_um", "vgs", "vsb", "vdb", "value", "unit")
BIASES = ("vgs", "vsb", "vdb")

# Unit and filled bias columns of each kind
KINDS = {
    "resistance": ("ohm", ()),
    "capacitance": ("F", ()),
    "ron_w": ("ohm*um", ("vgs", "vsb")),
    "drain_cap_w": ("F/um", ("vdb",)),
    "body_cap": ("F", ()),
    "junction_w": ("F/um", ("vdb",)),
}
KIND_DEVICES = {
    "resistance": (RESISTOR,),
    "capacitance": (MIM,),
    "ron_w": (SWITCH, COMP_SWITCH),
    "drain_cap_w": JUNCTION_DEVICES,
    "body_cap": (RESISTOR,),
    "junction_w": JUNCTION_DEVICES,
}

# Kinds whose models have no temperature term, kept at 27 C only
NOMINAL_ONLY = ("capacitance", "body_cap")

Key = tuple


class PassivesError(ValueError):
    """The passives data could not be measured, read or looked up."""


@dataclass(frozen=True)
class Point:
    """One measured value, the run it comes from and the instance that gives it."""

    kind: str
    device: str
    section: str
    temp_c: int
    w_um: float
    l_um: float
    vgs: float | None = None
    vsb: float | None = None
    vdb: float | None = None
    instance: str = ""

    @property
    def key(self) -> Key:
        return make_key(self.kind, self.device, self.section, self.temp_c, self.w_um, self.l_um,
                        self.vgs, self.vsb, self.vdb)


def make_key(kind: str, device: str, section: str, temp_c: float, w_um: float, l_um: float,
             vgs: float | None = None, vsb: float | None = None, vdb: float | None = None) -> Key:
    def rounded(value: float | None) -> float | None:
        return None if value is None else round(float(value), 6)

    return (kind, device, section, int(temp_c), rounded(w_um), rounded(l_um),
            rounded(vgs), rounded(vsb), rounded(vdb))


def run_name(section: str, temp_c: int) -> str:
    label = f"m{-temp_c}" if temp_c < 0 else f"{temp_c}"
    return f"passives_{section}_{label}"


# Plan

def points(section: str, temp_c: int) -> list[Point]:
    """Every value one run at a library section and temperature measures."""
    if section not in SECTIONS:
        raise PassivesError(f"section: unknown {section!r}; known: {', '.join(SECTIONS)}")
    if temp_c not in TEMPERATURES:
        raise PassivesError(f"temp_c: {temp_c} is not one of {TEMPERATURES}")
    found: list[Point] = []
    if section in PASSIVE_SECTIONS:
        for index, (w_um, l_um) in enumerate(RESISTOR_SIZES):
            found.append(Point("resistance", RESISTOR, section, temp_c, w_um, l_um, instance=f"xr{index}"))
        for index, (w_um, l_um) in enumerate(MIM_SIZES):
            found.append(Point("capacitance", MIM, section, temp_c, w_um, l_um, instance=f"xc{index}"))
        for index, (w_um, l_um) in enumerate(RESISTOR_SIZES):
            found.append(Point("body_cap", RESISTOR, section, temp_c, w_um, l_um, instance=f"xb{index}"))
    if section in PROCESSES:
        w_um, l_um = SWITCH_SIZE
        for bindex, vsb in enumerate(SWITCH_VSB):
            for gindex, vgs in enumerate(SWITCH_VGS):
                found.append(Point("ron_w", SWITCH, section, temp_c, w_um, l_um, vgs=vgs, vsb=vsb,
                                   instance=f"xs{bindex}g{gindex}"))
        w_um, l_um = COMP_SWITCH_SIZE
        for gindex, vsg in enumerate(COMP_SWITCH_VSG):
            found.append(Point("ron_w", COMP_SWITCH, section, temp_c, w_um, l_um, vgs=vsg, vsb=COMP_SWITCH_VSB,
                               instance=f"xp{gindex}"))
        if temp_c == NOMINAL_TEMPERATURE:
            w_um, l_um = JUNCTION_SIZE
            for dindex, device in enumerate(JUNCTION_DEVICES):
                for vindex, vdb in enumerate(JUNCTION_VDB):
                    found.append(Point("drain_cap_w", device, section, temp_c, w_um, l_um, vdb=vdb,
                                       instance=f"xj{dindex}v{vindex}"))
                    found.append(Point("junction_w", device, section, temp_c, w_um, l_um, vdb=vdb,
                                       instance=f"xk{dindex}v{vindex}"))
    return found


def runs() -> list[tuple[str, int]]:
    return [(section, temp_c) for section in SECTIONS for temp_c in TEMPERATURES]


def expected_keys() -> set[Key]:
    """Rows the file must hold. The MIM and the resistor body are kept at 27 C only, because their models have
    no temperature term."""
    keys = set()
    for section, temp_c in runs():
        for point in points(section, temp_c):
            if point.kind in NOMINAL_ONLY and temp_c != NOMINAL_TEMPERATURE:
                continue
            keys.add(point.key)
    return keys


# Deck

def _source(instance: str) -> str:
    return "v" + instance[1:]


def _node(instance: str) -> str:
    return "n" + instance[1:]


def _print_lines(names: Sequence[str], chunk: int = 40) -> list[str]:
    return [f"print {' '.join(names[start:start + chunk])}" for start in range(0, len(names), chunk)]


def deck(section: str, temp_c: int, kit_name: str = KIT) -> str:
    chosen = points(section, temp_c)
    lines = [f"* Passives and switches, section {section}, {temp_c} C, written by {GENERATOR}",
             spice.library_line(section, kit_name),
             f".temp {temp_c}"]

    # Feed each resistor the test current
    resistors = [point for point in chosen if point.kind == "resistance"]
    for point in resistors:
        node = _node(point.instance)
        lines.append(f"i{point.instance[1:]} 0 {node} {TEST_CURRENT:g}")
        lines.append(f"{point.instance} {node} 0 0 {MODELS[RESISTOR]} w={point.w_um:g} l={point.l_um:g}")

    # Drive each MIM capacitor from an AC source
    capacitors = [point for point in chosen if point.kind == "capacitance"]
    for point in capacitors:
        node = _node(point.instance)
        lines.append(f"{_source(point.instance)} {node} 0 dc 0 ac 1")
        lines.append(f"{point.instance} {node} 0 {MODELS[MIM]} w={point.w_um:g} l={point.l_um:g}")

    # Tie both ends of each resistor to an AC source, with the body on ground
    bodies = [point for point in chosen if point.kind == "body_cap"]
    for point in bodies:
        node = _node(point.instance)
        lines.append(f"{_source(point.instance)} {node} 0 dc 0 ac 1")
        lines.append(f"{point.instance} {node} {node} 0 {MODELS[RESISTOR]} w={point.w_um:g} l={point.l_um:g}")

    # Hold drain and source of each switch at VSB, each drain on an AC source of its own
    switches = [point for point in chosen if point.kind == "ron_w" and point.device == SWITCH]
    for bindex, vsb in enumerate(SWITCH_VSB if switches else ()):
        lines.append(f"vsource{bindex} source{bindex} 0 {vsb:g}")
    for point in switches:
        bindex = SWITCH_VSB.index(point.vsb)
        node = _node(point.instance)
        lines.append(f"{_source(point.instance)} {node} 0 dc {point.vsb:g} ac 1")
        lines.append(f"vgate{point.instance[1:]} gate{point.instance[1:]} 0 {point.vsb + point.vgs:.4f}")
        lines.append(f"{point.instance} {node} gate{point.instance[1:]} source{bindex} 0 {MODELS[SWITCH]} "
                     f"w={point.w_um:g} l={point.l_um:g} nf=1")

    # Put source and bulk of each compensation switch on its own supply at VSG, with the gate on ground
    comp_switches = [point for point in chosen if point.kind == "ron_w" and point.device == COMP_SWITCH]
    for point in comp_switches:
        label = point.instance[1:]
        node = _node(point.instance)
        lines.append(f"vsupply{label} supply{label} 0 {point.vgs:g}")
        lines.append(f"{_source(point.instance)} {node} 0 dc {point.vgs:g} ac 1")
        lines.append(f"{point.instance} {node} 0 supply{label} supply{label} {MODELS[COMP_SWITCH]} "
                     f"w={point.w_um:g} l={point.l_um:g} nf=1")

    # Reverse bias the drains of the off devices, with gate, source and bulk on ground
    junctions = [point for point in chosen if point.kind == "drain_cap_w"]
    for point in junctions:
        sign = -1.0 if point.device.startswith("pfet") else 1.0
        node = _node(point.instance)
        area = point.w_um * DIFFUSION_UM
        perimeter = 2 * (point.w_um + DIFFUSION_UM)
        lines.append(f"{_source(point.instance)} {node} 0 dc {sign * point.vdb:g} ac 1")
        lines.append(f"{point.instance} {node} 0 0 0 {MODELS[point.device]} w={point.w_um:g} l={point.l_um:g} "
                     f"nf=1 ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")

    # Repeat the off devices with the gate on a 0 V source of its own, whose current is the gate overlap part
    bare = [point for point in chosen if point.kind == "junction_w"]
    for point in bare:
        sign = -1.0 if point.device.startswith("pfet") else 1.0
        label = point.instance[1:]
        node = _node(point.instance)
        area = point.w_um * DIFFUSION_UM
        perimeter = 2 * (point.w_um + DIFFUSION_UM)
        lines.append(f"{_source(point.instance)} {node} 0 dc {sign * point.vdb:g} ac 1")
        lines.append(f"vgate{label} gate{label} 0 0")
        lines.append(f"{point.instance} {node} gate{label} 0 0 {MODELS[point.device]} w={point.w_um:g} "
                     f"l={point.l_um:g} nf=1 ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")

    lines += [".control", "set num_threads=1"]
    if resistors:
        lines.append("op")
        lines += _print_lines([name for point in resistors for name in vectors(point)])
    if switches or comp_switches:
        lines.append(f"ac lin 1 {SWITCH_HZ:g} {SWITCH_HZ:g}")
        lines += _print_lines([name for point in switches + comp_switches for name in vectors(point)])
    if capacitors or bodies or junctions or bare:
        lines.append(f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}")
        lines += _print_lines([name for point in capacitors + bodies + junctions + bare
                               for name in vectors(point)])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def vectors(point: Point) -> tuple[str, ...]:
    if point.kind == "resistance":
        return (f"v({_node(point.instance)})",)
    if point.kind == "ron_w":
        return (f"real({_source(point.instance)}#branch)",)
    if point.kind == "junction_w":
        return (f"imag({_source(point.instance)}#branch)", f"imag(vgate{point.instance[1:]}#branch)")
    return (f"imag({_source(point.instance)}#branch)",)


def measured(point: Point, readings: Sequence[float]) -> float:
    """The tabulated value from the ngspice readings. A source that drives its device has a negative branch
    current, and the gate source of a bare junction a positive one."""
    reading = readings[0]
    if point.kind == "resistance":
        return reading / TEST_CURRENT
    if point.kind in ("capacitance", "body_cap"):
        return -reading / (2 * math.pi * CAP_HZ)
    if point.kind == "ron_w":
        return point.w_um / -reading
    if point.kind == "junction_w":
        return -(reading + readings[1]) / (2 * math.pi * CAP_HZ) / point.w_um
    return -reading / (2 * math.pi * CAP_HZ) / point.w_um


def parse(section: str, temp_c: int, output: str) -> list[tuple[Point, float]]:
    name = run_name(section, temp_c)
    try:
        found = spice.values(output)
    except spice.SpiceError as error:
        raise PassivesError(f"{name}: {error}") from None
    rows = []
    for point in points(section, temp_c):
        keys = [vector.lower() for vector in vectors(point)]
        for key in keys:
            if key not in found:
                raise PassivesError(f"{name}: the output has no value for {key}")
        readings = [found[key] for key in keys]
        if readings[0] == 0 or (readings[0] < 0) != (point.kind != "resistance"):
            raise PassivesError(f"{name}: {keys[0]} = {readings[0]:g} has the wrong sign for a {point.kind}")
        value = measured(point, readings)
        if value <= 0:
            raise PassivesError(f"{name}: {' and '.join(keys)} give {value:g} for a {point.kind}, not positive")
        rows.append((point, value))
    return rows


# Build

def check_nominal_only(measured_rows: Sequence[tuple[Point, float]]) -> None:
    """Refuse a MIM or resistor body that moves with temperature, because the reader has no temperature axis
    for it."""
    nominal = {point.key[:3] + point.key[4:]: value for point, value in measured_rows
               if point.kind in NOMINAL_ONLY and point.temp_c == NOMINAL_TEMPERATURE}
    for point, value in measured_rows:
        if point.kind not in NOMINAL_ONLY or point.temp_c == NOMINAL_TEMPERATURE:
            continue
        reference = nominal[point.key[:3] + point.key[4:]]
        if abs(value - reference) > 1e-6 * reference:
            raise PassivesError(f"{point.kind}: {point.device} {point.w_um:g} x {point.l_um:g} um at "
                                f"{point.section} is {value:.6g} F at {point.temp_c} C against {reference:.6g} F "
                                f"at {NOMINAL_TEMPERATURE} C")


def build(out: Path, run_dir: Path, workers: int, say: Callable[[str], None] = print,
          kit_name: str = KIT) -> list[tuple[Point, float]]:
    if workers < 1:
        raise PassivesError(f"--jobs: must be at least 1, got {workers}")
    jobs = [spice.Job(run_name(section, temp_c), Path(run_dir) / run_name(section, temp_c),
                      deck(section, temp_c, kit_name)) for section, temp_c in runs()]
    by_name = {run_name(section, temp_c): (section, temp_c) for section, temp_c in runs()}
    found: list[tuple[Point, float]] = []

    def done(job: spice.Job, output: str, count: int, total: int) -> None:
        section, temp_c = by_name[job.name]
        rows = parse(section, temp_c, output)
        found.extend(rows)
        say(f"{section} {temp_c} C, {len(rows)} values ({count} of {total})")

    say(f"{len(jobs)} ngspice runs on {workers} workers in {run_dir}")
    spice.run_all(jobs, workers, done)
    check_nominal_only(found)
    kept = [(point, value) for point, value in found
            if point.kind not in NOMINAL_ONLY or point.temp_c == NOMINAL_TEMPERATURE]
    write(Path(out), kept)
    return kept


# File

def _text(value: float | None) -> str:
    return "" if value is None else f"{value:g}"


def write(path: Path, rows: Iterable[tuple[Point, float]]) -> None:
    order = {kind: index for index, kind in enumerate(KINDS)}
    rows = sorted(rows, key=lambda row: (order[row[0].kind], row[0].device, SECTIONS.index(row[0].section),
                                         row[0].temp_c, row[0].w_um, row[0].l_um,
                                         row[0].vsb or 0.0, row[0].vgs or 0.0, row[0].vdb or 0.0))
    comments = [
        f"Passive devices and the switches, generated by `{GENERATOR}`; regenerate it rather than edit it",
        f"kit {KIT}, $PDK_ROOT/{KIT}/libs.tech/combined/sky130.lib.spice, sections "
        f"{', '.join(PASSIVE_SECTIONS)} for {RESISTOR} and {MIM}, {', '.join(PROCESSES)} for the FETs",
        f"resistance: {RESISTOR} from an operating point at {TEST_CURRENT * 1e6:g} uA, in ohm",
        f"capacitance: {MIM} from the current of a 1 V AC source at {CAP_HZ / 1e6:g} MHz, in F, at "
        f"{NOMINAL_TEMPERATURE} C only because the model does not move with temperature",
        f"ron_w: {SWITCH} nf = 1 at VDS = 0, W over the real part of the drain admittance at "
        f"{SWITCH_HZ / 1e3:g} kHz, in ohm*um; vgs gate to source, vsb source and drain to bulk",
        f"drain_cap_w: off device (gate, source and bulk together) with ad = as = W*{DIFFUSION_UM:g} um and "
        f"pd = ps = 2*(W+{DIFFUSION_UM:g}) um, drain current at {CAP_HZ / 1e6:g} MHz over W, in F/um; "
        "vdb is the reverse drain-to-bulk voltage as a magnitude",
        f"ron_w of {COMP_SWITCH}, the compensation switch: gate at 0 V, source and bulk on the supply, measured as "
        f"for {SWITCH}; vgs holds VSG, the supply, and vsb is {COMP_SWITCH_VSB:g}",
        f"body_cap: {RESISTOR} with both terminals on a 1 V AC source at {CAP_HZ / 1e6:g} MHz and the body on "
        f"ground, in F, at {NOMINAL_TEMPERATURE} C only because the model's poly-to-substrate capacitor does not "
        "move with temperature",
        "junction_w: as drain_cap_w with the gate on a 0 V source of its own, drain current less the gate "
        "source current over W, in F/um",
        "Empty vgs, vsb and vdb do not apply to that kind; temp_c in degrees C, w_um and l_um drawn in um",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        for comment in comments:
            stream.write(f"# {comment}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for point, value in rows:
            writer.writerow([point.kind, point.device, point.section, point.temp_c, _text(point.w_um),
                             _text(point.l_um), _text(point.vgs), _text(point.vsb), _text(point.vdb),
                             f"{value:.6g}", KINDS[point.kind][0]])


def _number(text: str, column: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise PassivesError(f"{where}: {column} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PassivesError(f"{where}: {column} = {text!r} is not finite")
    return value


def _row(fields: list[str], where: str) -> tuple[Key, float]:
    if len(fields) != len(COLUMNS):
        raise PassivesError(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")
    row = dict(zip(COLUMNS, (field.strip() for field in fields)))
    kind = row["kind"]
    if kind not in KINDS:
        raise PassivesError(f"{where}: kind {kind!r} is not one of {', '.join(KINDS)}")
    unit, biases = KINDS[kind]
    if row["device"] not in KIND_DEVICES[kind]:
        raise PassivesError(f"{where}: device {row['device']!r} has no {kind} rows")
    if row["section"] not in SECTIONS:
        raise PassivesError(f"{where}: section {row['section']!r} is not one of {', '.join(SECTIONS)}")
    if row["unit"] != unit:
        raise PassivesError(f"{where}: unit {row['unit']!r} for {kind}, expected {unit}")

    temp_c = _number(row["temp_c"], "temp_c", where)
    if not temp_c.is_integer():
        raise PassivesError(f"{where}: temp_c = {row['temp_c']!r} is not a whole number")
    sizes = [_number(row[column], column, where) for column in ("w_um", "l_um")]
    bias: dict[str, float | None] = {}
    for column in BIASES:
        if column in biases:
            bias[column] = _number(row[column], column, where)
        elif row[column]:
            raise PassivesError(f"{where}: {column} must be empty for {kind}, got {row[column]!r}")
        else:
            bias[column] = None
    value = _number(row["value"], "value", where)
    if value <= 0:
        raise PassivesError(f"{where}: value = {row['value']!r} is not positive")
    return make_key(kind, row["device"], row["section"], temp_c, *sizes, **bias), value


def read(path: Path) -> dict[Key, float]:
    path = Path(path)
    if not path.is_file():
        raise PassivesError(f"{path}: no such file; run `{GENERATOR}` to write it")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PassivesError(f"{path}: cannot be read: {error}") from None
    numbered = [(number, line) for number, line in enumerate(lines, start=1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise PassivesError(f"{path}: no header line")

    number, header = numbered[0]
    if tuple(cell.strip() for cell in next(csv.reader([header]))) != COLUMNS:
        raise PassivesError(f"{path}:{number}: the header is {header!r}, expected {','.join(COLUMNS)}")

    expected = expected_keys()
    found: dict[Key, float] = {}
    for number, line in numbered[1:]:
        where = f"{path}:{number}"
        key, value = _row(next(csv.reader([line])), where)
        if key not in expected:
            raise PassivesError(f"{where}: {_describe(key)} is not a point of the table")
        if key in found:
            raise PassivesError(f"{where}: {_describe(key)} appears twice")
        found[key] = value
    missing = sorted(expected - set(found), key=_describe)
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise PassivesError(f"{path}: no row for {_describe(missing[0])}{more}")
    return found


def _describe(key: Key) -> str:
    kind, device, section, temp_c, w_um, l_um, *biases = key
    text = f"{kind} {device} {section} {temp_c} C W/L = {w_um:g}/{l_um:g} um"
    for name, value in zip(BIASES, biases):
        if value is not None:
            text += f" {name} = {value:g} V"
    return text


# Lookup

def _span(axis: str, grid: Sequence[float], value: float) -> list[tuple[float, float]]:
    try:
        return tables.span(axis, list(grid), value)
    except tables.TableError as error:
        raise PassivesError(str(error)) from None


def _choose(field: str, value: str, known: Iterable[str]) -> None:
    known = tuple(known)
    if value not in known:
        raise PassivesError(f"{field}: unknown {value!r}; known: {', '.join(known)}")


class Passives:
    """Values of data/passives.csv, interpolated linearly and never beyond the table."""

    def __init__(self, values: dict[Key, float], source: str):
        self.values = values
        self.source = source

    def _resistor(self, size: tuple[float, float], res_corner: str, temp_c: float) -> float:
        _choose("res_corner", res_corner, RES_CORNERS)
        section = RES_CORNERS[res_corner]
        return sum(weight * self.values[make_key("resistance", RESISTOR, section, temperature, *size)]
                   for temperature, weight in _span("temp_c", TEMPERATURES, temp_c))

    def unit_ohm(self, res_corner: str, temp_c: float) -> float:
        return self._resistor(UNIT_SIZE, res_corner, temp_c)

    def sense_segment_ohm(self, res_corner: str, temp_c: float) -> float:
        return self._resistor(SENSE_SIZE, res_corner, temp_c)

    def mim_parts(self, cap_corner: str) -> tuple[float, float]:
        """Area part in F/um2 and perimeter part in F/um, from the two measured squares."""
        _choose("cap_corner", cap_corner, RES_CORNERS)
        section = RES_CORNERS[cap_corner]
        (first_w, first_l), (second_w, second_l) = MIM_SIZES
        first = self.values[make_key("capacitance", MIM, section, NOMINAL_TEMPERATURE, first_w, first_l)]
        second = self.values[make_key("capacitance", MIM, section, NOMINAL_TEMPERATURE, second_w, second_l)]

        # Solve C = area * W*L + perimeter * 2*(W+L) for both sizes
        a1, p1 = first_w * first_l, 2 * (first_w + first_l)
        a2, p2 = second_w * second_l, 2 * (second_w + second_l)
        determinant = a1 * p2 - a2 * p1
        area = (first * p2 - second * p1) / determinant
        perimeter = (a1 * second - a2 * first) / determinant
        return area, perimeter

    def mim_f(self, cap_corner: str, w_um: float, l_um: float) -> float:
        area, perimeter = self.mim_parts(cap_corner)
        for field, value in (("w_um", w_um), ("l_um", l_um)):
            if not (math.isfinite(value) and value > 0):
                raise PassivesError(f"{field}: {value:g} is not a positive size")
        return area * w_um * l_um + perimeter * 2 * (w_um + l_um)

    def switch_ron_ohm_um(self, process: str, temp_c: float, vgs: float, vsb: float) -> float:
        _choose("process", process, PROCESSES)
        total = 0.0
        for temperature, temperature_weight in _span("temp_c", TEMPERATURES, temp_c):
            for gate, gate_weight in _span("vgs", SWITCH_VGS, vgs):
                for body, body_weight in _span("vsb", SWITCH_VSB, vsb):
                    key = make_key("ron_w", SWITCH, process, temperature, *SWITCH_SIZE, vgs=gate, vsb=body)
                    total += temperature_weight * gate_weight * body_weight * self.values[key]
        return total

    def comp_switch_ron_ohm_um(self, process: str, temp_c: float, vsg: float) -> float:
        _choose("process", process, PROCESSES)
        total = 0.0
        for temperature, temperature_weight in _span("temp_c", TEMPERATURES, temp_c):
            for gate, gate_weight in _span("vsg", COMP_SWITCH_VSG, vsg):
                key = make_key("ron_w", COMP_SWITCH, process, temperature, *COMP_SWITCH_SIZE, vgs=gate,
                               vsb=COMP_SWITCH_VSB)
                total += temperature_weight * gate_weight * self.values[key]
        return total

    def _body(self, size: tuple[float, float], res_corner: str) -> float:
        _choose("res_corner", res_corner, RES_CORNERS)
        return self.values[make_key("body_cap", RESISTOR, RES_CORNERS[res_corner], NOMINAL_TEMPERATURE, *size)]

    def unit_body_f(self, res_corner: str) -> float:
        return self._body(UNIT_SIZE, res_corner)

    def sense_body_f(self, res_corner: str) -> float:
        return self._body(SENSE_SIZE, res_corner)

    def _junction(self, kind: str, device: str, process: str, vdb: float) -> float:
        _choose("device", device, JUNCTION_DEVICES)
        _choose("process", process, PROCESSES)
        return sum(weight * self.values[make_key(kind, device, process, NOMINAL_TEMPERATURE, *JUNCTION_SIZE,
                                                 vdb=voltage)]
                   for voltage, weight in _span("vdb", JUNCTION_VDB, vdb))

    def drain_cap_f_per_um(self, device: str, process: str, vdb: float) -> float:
        return self._junction("drain_cap_w", device, process, vdb)

    def junction_f_per_um(self, device: str, process: str, vdb: float) -> float:
        """Drain-to-bulk junction alone, without the gate overlap that drain_cap_f_per_um includes."""
        return self._junction("junction_w", device, process, vdb)


_CACHE: dict[Path, Passives] = {}


def load(path: str | Path = DATA_FILE) -> Passives:
    path = Path(path).resolve()
    if path not in _CACHE:
        _CACHE[path] = Passives(read(path), str(path))
    return _CACHE[path]


def clear_cache() -> None:
    _CACHE.clear()


# Command

def cmd_passives(args: argparse.Namespace) -> int:
    def say(message: str) -> None:
        print(f"passives: {message}", flush=True)

    start = time.monotonic()
    try:
        build(Path(args.out), Path(args.run_dir), args.jobs, say)
        table = load(args.out)
    except PassivesError as error:
        print(f"davga-sizer: {error}", file=sys.stderr)
        return 2
    say(f"wrote {args.out} in {time.monotonic() - start:.0f} s")

    for corner in RES_CORNERS:
        units = ", ".join(f"{table.unit_ohm(corner, temp_c):.2f}" for temp_c in TEMPERATURES)
        senses = ", ".join(f"{table.sense_segment_ohm(corner, temp_c) / 1e3:.2f}" for temp_c in TEMPERATURES)
        area, perimeter = table.mim_parts(corner)
        say(f"{corner}: unit {units} ohm, sense segment {senses} kohm at {TEMPERATURES} C; "
            f"MIM {area * 1e15:.4f} fF/um2 and {perimeter * 1e15:.4f} fF/um; body "
            f"{table.unit_body_f(corner) * 1e15:.4f} fF for the unit and {table.sense_body_f(corner) * 1e15:.4f} fF "
            "for the sense segment")
    for process in PROCESSES:
        low, high = COMP_SWITCH_VSG[0], COMP_SWITCH_VSG[-1]
        switches = ", ".join(f"{table.comp_switch_ron_ohm_um(process, temp_c, low):.0f} to "
                             f"{table.comp_switch_ron_ohm_um(process, temp_c, high):.0f}" for temp_c in TEMPERATURES)
        junctions = ", ".join(f"{table.junction_f_per_um(device, process, JUNCTION_VDB[-1]) * 1e15:.4f}"
                              for device in JUNCTION_DEVICES)
        say(f"{process}: compensation switch {switches} ohm*um from VSG {low:g} to {high:g} V at {TEMPERATURES} C; "
            f"junctions at {JUNCTION_VDB[-1]:g} V {junctions} fF/um for {', '.join(JUNCTION_DEVICES)}")
    return 0


def register(commands: argparse._SubParsersAction) -> argparse.ArgumentParser:
    parser = commands.add_parser("passives", help="characterise res_high_po, the MIM capacitor, the tap and "
                                                  "compensation switches and drain junctions")
    parser.add_argument("-o", "--out", default="data/passives.csv")
    parser.add_argument("--run-dir", default="build/passives")
    parser.add_argument("--jobs", type=int, default=spice.default_workers(),
                        help="ngspice processes at a time (default: one per core)")
    parser.set_defaults(run=cmd_passives)
    return parser
