"""gm/ID tables of the kit's devices"""

from __future__ import annotations

import csv
import math
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Sequence

from scipy import optimize

from davga_sizer import spice

DATA = Path(__file__).resolve().parents[2] / "data" / "gmid"

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)
LENGTHS_UM = {
    "nfet_01v8": (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0),
    "pfet_01v8": (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0, 4.0, 8.0),
}
WIDTH_UM = 5.0
VGS_STEP = 0.025
VGS_POINTS = 73
VDS_VALUES = (0.2, 0.5, 0.9, 1.4)
VSB_VALUES = {"nfet_01v8": (0.0, 0.3, 0.6), "pfet_01v8": (0.0,), "pfet_01v8_lvt": (0.0,)}
NOISE_HZ = 100e3
CGG_HZ = 1e6

# Keep each curve from its greatest gm/ID down to this floor, where a stage stops being useful,
# and drop the deep subthreshold part under 1 nA/um, where gm/ID is flat and ID/W is ill-defined by it
GM_ID_FLOOR = 2.0
ID_W_FLOOR = 1e-9

AXES = ("l_um", "vds", "vsb", "vgs")
FIGURES = ("id_w", "gm_id", "gmb_id", "gds_id", "ft_hz", "vdsat", "vth", "cgg_w", "cgd_w", "cgs_w", "cdg_w", "cds_w",
           "css_w", "csg_w", "sid_w")
COLUMNS = AXES + FIGURES
UNITS = {
    "l_um": "um", "vds": "V", "vsb": "V", "vgs": "V", "id_w": "A/um", "gm_id": "1/V",
    "gmb_id": "1/V", "gds_id": "1/V", "ft_hz": "Hz", "vdsat": "V", "vth": "V", "cgg_w": "F/um",
    "cgd_w": "F/um", "cgs_w": "F/um", "cdg_w": "F/um", "cds_w": "F/um", "css_w": "F/um", "csg_w": "F/um",
    "sid_w": "A^2/Hz/um",
}
_OPERATING = ("id", "gm", "gmbs", "gds", "vdsat", "vth")

# The model's intrinsic charges, read at the operating point for the transcapacitances
_CHARGES = ("cdg", "cds", "css", "csg", "cgs")

# AC runs that split Cgg, each named by the source driven along with the gates
_SPLIT_RUNS = {"gate": None, "drain": "vd", "body": "vb"}

# Figures that stay positive are interpolated on a log scale, because they run exponentially in weak inversion
_LOG_FIGURES = {"id_w", "gds_id", "ft_hz", "cgg_w", "cgs_w", "sid_w"}


class TableError(ValueError):
    """A table is missing, garbled, or cannot answer a lookup."""


@dataclass(frozen=True)
class Slice:
    """One ngspice run: a device at one corner and temperature."""

    device: str
    corner: str
    temperature: int
    lengths_um: tuple[float, ...]

    @property
    def name(self) -> str:
        return table_name(self.device, self.corner, self.temperature)


@dataclass(frozen=True)
class Point:
    """Figures of one device at one bias, per um of width."""

    vgs: float
    id_w: float
    gm_id: float
    gmb_id: float
    gds_id: float
    ft_hz: float
    vdsat: float
    vth: float
    cgg_w: float
    cgd_w: float
    cgs_w: float
    cdg_w: float
    cds_w: float
    css_w: float
    csg_w: float
    sid_w: float


def table_name(device: str, corner: str, temperature: int) -> str:
    label = f"m{-temperature}" if temperature < 0 else f"{temperature}"
    return f"{device}_{corner}_{label}"


def _vgs_values() -> list[float]:
    return [round(index * VGS_STEP, 4) for index in range(VGS_POINTS)]


def _check_slice(piece: Slice) -> None:
    if piece.device not in LENGTHS_UM:
        raise TableError(f"device: unknown {piece.device!r}; known: {', '.join(LENGTHS_UM)}")
    if piece.corner not in CORNERS:
        raise TableError(f"corner: unknown {piece.corner!r}; known: {', '.join(CORNERS)}")
    if piece.temperature not in TEMPERATURES:
        raise TableError(f"temperature: {piece.temperature} C is not one of {TEMPERATURES}")
    for length in piece.lengths_um:
        if length not in LENGTHS_UM[piece.device]:
            raise TableError(f"l_um: {length} is not a table length of {piece.device}")


# Deck

def deck(piece: Slice) -> str:
    """Every length and gate voltage as its own instance, so one operating point gives a whole curve."""
    _check_slice(piece)
    sign = -1.0 if piece.device.startswith("pfet") else 1.0
    vgs = _vgs_values()
    lines = [
        f"* gm/ID table {piece.device} {piece.corner} {piece.temperature} C",
        spice.library_line(piece.corner),
        f".temp {piece.temperature}",
        "vd d 0 0",
        "vb b 0 0",
    ]

    # Devices, each with a gate source of its own, so that its gate current gives its Cgg
    model = spice.MODEL_NAMES[piece.device]
    instances = []
    for lindex, length in enumerate(piece.lengths_um):
        for index, value in enumerate(vgs):
            instance = f"xl{lindex}g{index}"
            instances.append(instance)
            lines.append(f"v{instance} g{instance} 0 dc {sign * value:.4f} ac 1")
            lines.append(f"{instance} d g{instance} 0 b {model} w={WIDTH_UM:g} l={length:g} nf=1")

    # Drain current to a noiseless voltage, 1 V per A
    lines += ["hsense sense 0 vd 1", ".control", "set num_threads=1"]

    for dindex, vds in enumerate(VDS_VALUES):
        for bindex, vsb in enumerate(VSB_VALUES[piece.device]):
            lines += [
                f"alter vd dc = {sign * vds:.4f}",
                f"alter vb dc = {-sign * vsb:.4f}",
                "op",
                f"echo point d{dindex}b{bindex}",
            ]
            for instance in instances:
                names = " ".join(spice.device_param(instance, piece.device, name) for name in _OPERATING)
                lines.append(f"print {names}")
                names = " ".join(spice.device_param(instance, piece.device, name) for name in _CHARGES)
                lines.append(f"print {names}")

            # The model's cgg leaves out the overlap capacitance, so Cgg is read from the gate current
            lines.append(f"ac lin 1 {CGG_HZ:g} {CGG_HZ:g}")
            lines += _gate_currents(instances)
            lines += [
                f"noise v(sense) v{instances[0]} dec 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
                "print all",
                "destroy all",
            ]

    # Split Cgg by driving the drain, then the body, along with the gates. These runs come last
    # and print 12 digits, because numdgt stays set once set and the earlier figures must print as before.
    lines.append("set numdgt=12")
    for dindex, vds in enumerate(VDS_VALUES):
        for bindex, vsb in enumerate(VSB_VALUES[piece.device]):
            lines += [f"alter vd dc = {sign * vds:.4f}", f"alter vb dc = {-sign * vsb:.4f}"]
            for run, source in _SPLIT_RUNS.items():
                if source:
                    lines.append(f"alter {source} acmag = 1")
                lines += [f"echo point d{dindex}b{bindex}{run}", f"ac lin 1 {CGG_HZ:g} {CGG_HZ:g}"]
                lines += _gate_currents(instances)
                if source:
                    lines.append(f"alter {source} acmag = 0")
            lines.append("destroy all")
    lines += ["echo point end", ".endc", ".end", ""]
    return "\n".join(lines)


def _gate_currents(instances: Sequence[str]) -> list[str]:
    return ["print " + " ".join(f"imag(v{instance}#branch)" for instance in instances[start:start + 40])
            for start in range(0, len(instances), 40)]


def parse(piece: Slice, output: str) -> list[dict[str, float]]:
    """Rows of one run, every expected value present, trimmed to the useful part of each curve."""
    parts = spice.sections(output, "point")
    vgs = _vgs_values()
    rows: list[dict[str, float]] = []
    for dindex, vds in enumerate(VDS_VALUES):
        for bindex, vsb in enumerate(VSB_VALUES[piece.device]):
            key = f"d{dindex}b{bindex}"
            if key not in parts:
                raise TableError(f"{piece.name}: the output has no operating point {key}")
            found = parts[key]
            for run in _SPLIT_RUNS:
                if key + run not in parts:
                    raise TableError(f"{piece.name}: the output has no {run} run at operating point {key}")
            runs = {run: parts[key + run] for run in _SPLIT_RUNS}
            for lindex, length in enumerate(piece.lengths_um):
                curve = [_row(piece, found, runs, f"xl{lindex}g{index}", length, vds, vsb, value)
                         for index, value in enumerate(vgs)]
                rows += trim(curve)
    return rows


def _row(piece: Slice, found: dict[str, float], runs: dict[str, dict[str, float]], instance: str,
         length: float, vds: float, vsb: float, vgs: float) -> dict[str, float]:
    def get(name: str) -> float:
        key = spice.device_param(instance, piece.device, name).lower()
        if key not in found:
            raise TableError(f"{piece.name}: the output has no value for {key}")
        return found[key]

    noise_key = f"onoise.m.{instance}.m{spice.MODEL_NAMES[piece.device]}".lower()
    if noise_key not in found:
        raise TableError(f"{piece.name}: the output has no noise value for {instance}")
    current = abs(get("id"))
    if current <= 0:
        raise TableError(f"{piece.name}: {instance} carries no current at VGS = {vgs} V")
    gm = get("gm")
    gate_current = found.get(f"imag(v{instance}#branch)")
    if gate_current is None:
        raise TableError(f"{piece.name}: the output has no gate capacitance for {instance}")
    cgg = abs(gate_current) / (2 * math.pi * CGG_HZ)
    if cgg <= 0:
        raise TableError(f"{piece.name}: {instance} has no gate capacitance at VGS = {vgs} V")
    cgd, cgs = _split(piece, runs, instance, vgs)

    # Transcapacitances from the intrinsic charges: the drain's lag behind the gate and the source, and the
    # source's own and its share of the gate, each with the source overlap that Cgs holds beside the channel
    overlap = cgs + get("cgs")
    return {
        "l_um": length, "vds": vds, "vsb": vsb, "vgs": vgs,
        "id_w": current / WIDTH_UM,
        "gm_id": gm / current,
        "gmb_id": get("gmbs") / current,
        "gds_id": get("gds") / current,
        "ft_hz": gm / (2 * math.pi * cgg),
        "vdsat": abs(get("vdsat")),
        "vth": abs(get("vth")),
        "cgg_w": cgg / WIDTH_UM,
        "cgd_w": cgd / WIDTH_UM,
        "cgs_w": cgs / WIDTH_UM,
        "cdg_w": -get("cdg") / WIDTH_UM,
        "cds_w": get("cds") / WIDTH_UM,
        "css_w": (get("css") + overlap) / WIDTH_UM,
        "csg_w": (overlap - get("csg")) / WIDTH_UM,
        "sid_w": found[noise_key] ** 2 / WIDTH_UM,
    }


def _split(piece: Slice, runs: dict[str, dict[str, float]], instance: str, vgs: float) -> tuple[float, float]:
    """Cgd and Cgs of one instance, from how far its gate current falls when the drain or body moves with the gates."""
    currents = {}
    for run, found in runs.items():
        name = f"imag(v{instance}#branch)"
        if name not in found:
            raise TableError(f"{piece.name}: the {run} run gives no gate current for {instance}")
        currents[run] = found[name]
    gate = currents["gate"]
    if gate == 0:
        raise TableError(f"{piece.name}: {instance} has no gate capacitance in the gate run at VGS = {vgs} V")

    # Keep Cgd signed. The kit's pfet_01v8 at ff and L = 0.15 um has a net negative Cgd in saturation,
    # down to -1.9 % of Cgg, which a drain-only AC run shows as well.
    cgg = abs(gate) / (2 * math.pi * CGG_HZ)
    cgd = cgg * (gate - currents["drain"]) / gate
    cgb = cgg * (gate - currents["body"]) / gate
    cgs = cgg - cgd - cgb
    if cgs <= 0:
        raise TableError(f"{piece.name}: {instance} has a Cgs of {cgs:.4g} F at VGS = {vgs} V")
    return cgd, cgs


def trim(curve: Sequence[dict[str, float]]) -> list[dict[str, float]]:
    """The strong-inversion side of a curve, over which gm/ID falls steadily with VGS.

    Walk down from the highest gate voltage and stop at the first point where gm/ID no longer
    rises, because some kit models (pfet_01v8 at -40 C) put a dip in weak inversion, and one
    gm/ID must map to one bias.
    """
    kept: list[dict[str, float]] = []
    for row in reversed(curve):
        if not kept and row["gm_id"] < GM_ID_FLOOR:
            continue
        if row["id_w"] < ID_W_FLOOR or (kept and row["gm_id"] <= kept[-1]["gm_id"]):
            break
        kept.append(row)
    return kept[::-1]


# Files

def write_table(path: Path, piece: Slice, rows: Iterable[dict[str, float]]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# gm/ID table of {spice.MODEL_NAMES[piece.device]} at {piece.corner}, "
                     f"{piece.temperature} C, W = {WIDTH_UM:g} um, nf = 1\n")
        handle.write("# generated by `davga-sizer tables`; regenerate it rather than edit it\n")
        handle.write(f"# kit sky130A, libs.tech/combined/sky130.lib.spice section {piece.corner}; "
                     f"noise at {NOISE_HZ / 1e3:g} kHz; pfet voltages are magnitudes\n")
        handle.write("# units: " + ", ".join(f"{name} {UNITS[name]}" for name in COLUMNS) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([_format(name, row[name]) for name in COLUMNS])


def _format(name: str, value: float) -> str:
    if name in AXES:
        return f"{value:g}"
    return f"{value:.5g}"


def read_table(path: Path) -> list[dict[str, float]]:
    if not path.is_file():
        raise TableError(f"{path}: no such table; run `davga-sizer tables`")
    rows: list[dict[str, float]] = []
    header: list[str] | None = None
    with path.open(newline="") as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            cells = next(csv.reader([text]))
            if header is None:
                if tuple(cells) != COLUMNS:
                    raise TableError(f"{path}:{number}: the header is {','.join(cells)}, "
                                     f"expected {','.join(COLUMNS)}")
                header = cells
                continue
            if len(cells) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(cells)} fields, expected {len(COLUMNS)}")
            try:
                row = {name: float(cell) for name, cell in zip(COLUMNS, cells)}
            except ValueError:
                raise TableError(f"{path}:{number}: a field is not a number") from None
            if not all(math.isfinite(value) for value in row.values()):
                raise TableError(f"{path}:{number}: a field is not finite")
            rows.append(row)
    if header is None:
        raise TableError(f"{path}: no header line")
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


# Lookup

class Table:
    """One device at one corner and temperature, as curves over gm/ID."""

    def __init__(self, rows: Sequence[dict[str, float]], source: str):
        self.source = source
        curves: dict[tuple[float, float, float], list[dict[str, float]]] = {}
        for row in rows:
            curves.setdefault((row["l_um"], row["vds"], row["vsb"]), []).append(row)
        self.curves = {key: sorted(curve, key=lambda row: row["gm_id"]) for key, curve in curves.items()}
        for key, curve in self.curves.items():
            values = [row["gm_id"] for row in curve]
            if any(later <= earlier for earlier, later in zip(values, values[1:])):
                raise TableError(f"{source}: gm/ID repeats on the curve at L, VDS, VSB = {key}")
        self.lengths = sorted({key[0] for key in self.curves})
        self.vds = sorted({key[1] for key in self.curves})
        self.vsb = sorted({key[2] for key in self.curves})
        for length in self.lengths:
            for vds in self.vds:
                for vsb in self.vsb:
                    if (length, vds, vsb) not in self.curves:
                        raise TableError(f"{source}: no curve at L = {length}, VDS = {vds}, VSB = {vsb}")

    def curve_point(self, key: tuple[float, float, float], gm_id: float) -> dict[str, float]:
        curve = self.curves[key]
        low, high = curve[0]["gm_id"], curve[-1]["gm_id"]
        if not low <= gm_id <= high:
            raise TableError(f"gm_id: {gm_id:g} is outside {low:.4g} to {high:.4g} 1/V in {self.source} "
                             f"at L = {key[0]:g} um, VDS = {key[1]:g} V, VSB = {key[2]:g} V")
        values = [row["gm_id"] for row in curve]
        index = min(max(bisect_left(values, gm_id), 1), len(curve) - 1)
        below, above = curve[index - 1], curve[index]
        weight = (gm_id - below["gm_id"]) / (above["gm_id"] - below["gm_id"])
        return {name: _blend(name, below[name], above[name], weight) for name in ("vgs",) + FIGURES}

    def point(self, l_um: float, vds: float, vsb: float, gm_id: float) -> dict[str, float]:
        spans = [
            span("l_um", self.lengths, l_um, logarithmic=True),
            span("vds", self.vds, vds),
            span("vsb", self.vsb, vsb),
        ]
        total: dict[str, list[tuple[float, float]]] = {}
        for length, length_weight in spans[0]:
            for drain, drain_weight in spans[1]:
                for body, body_weight in spans[2]:
                    weight = length_weight * drain_weight * body_weight
                    found = self.curve_point((length, drain, body), gm_id)
                    for name, value in found.items():
                        total.setdefault(name, []).append((value, weight))
        return {name: _mix(name, pairs) for name, pairs in total.items()}


def span(axis: str, grid: Sequence[float], value: float, logarithmic: bool = False) -> list[tuple[float, float]]:
    """The one or two grid values around value, with their weights."""
    if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
        raise TableError(f"{axis}: {value:g} is outside the table's {grid[0]:g} to {grid[-1]:g}")
    for item in grid:
        if abs(item - value) <= 1e-9:
            return [(item, 1.0)]
    index = bisect_left(grid, value)
    below, above = grid[index - 1], grid[index]
    if logarithmic:
        weight = math.log(value / below) / math.log(above / below)
    else:
        weight = (value - below) / (above - below)
    return [(below, 1.0 - weight), (above, weight)]


def _blend(name: str, below: float, above: float, weight: float) -> float:
    return _mix(name, [(below, 1.0 - weight), (above, weight)])


def _mix(name: str, pairs: Sequence[tuple[float, float]]) -> float:
    if name in _LOG_FIGURES:
        total = 0.0
        for value, weight in pairs:
            if value <= 0:
                break
            total += math.log(value) * weight
        else:
            return math.exp(total)
    return sum(value * weight for value, weight in pairs)


_CACHE: dict[Path, Table] = {}


def load(device: str, corner: str, temperature: float, data: Path = DATA) -> Table:
    """The table of one device at a table corner and temperature."""
    if corner not in CORNERS:
        raise TableError(f"corner: unknown {corner!r}; known: {', '.join(CORNERS)}")
    if device not in LENGTHS_UM:
        raise TableError(f"device: unknown {device!r}; known: {', '.join(LENGTHS_UM)}")
    path = Path(data) / f"{table_name(device, corner, int(temperature))}.csv"
    if path not in _CACHE:
        _CACHE[path] = Table(read_table(path), str(path))
    return _CACHE[path]


def lookup(device: str, corner: str, temperature: float, l_um: float, vds: float, vsb: float,
           gm_id: float, data: Path = DATA) -> Point:
    """Figures at a gm/ID, interpolated between table points and never beyond them."""
    pairs: dict[str, list[tuple[float, float]]] = {}
    for grid_temperature, weight in span("temperature", [float(value) for value in TEMPERATURES], temperature):
        table = load(device, corner, int(grid_temperature), data)
        for name, value in table.point(l_um, vds, vsb, gm_id).items():
            pairs.setdefault(name, []).append((value, weight))
    return Point(**{name: _mix(name, found) for name, found in pairs.items()})


def clear_cache() -> None:
    _CACHE.clear()


# Build

def slices(devices: Iterable[str], corners: Iterable[str], temperatures: Iterable[int],
           lengths_um: Iterable[float] | None = None) -> list[Slice]:
    chosen = None if lengths_um is None else tuple(lengths_um)
    found = []
    for device in devices:
        for corner in corners:
            for temperature in temperatures:
                lengths = LENGTHS_UM.get(device, ()) if chosen is None else chosen
                piece = Slice(device, corner, int(temperature), tuple(lengths))
                _check_slice(piece)
                found.append(piece)
    return found


def build(pieces: Sequence[Slice], out: Path, run_dir: Path, workers: int) -> list[Path]:
    jobs = [spice.Job(piece.name, Path(run_dir) / piece.name, deck(piece)) for piece in pieces]
    by_name = {piece.name: piece for piece in pieces}
    written: list[Path] = []

    def done(job: spice.Job, output: str, count: int, total: int) -> None:
        piece = by_name[job.name]
        path = Path(out) / f"{piece.name}.csv"
        rows = parse(piece, output)
        write_table(path, piece, rows)
        written.append(path)
        print(f"tables: {piece.device} {piece.corner} {piece.temperature} C, {len(rows)} rows "
              f"({count} of {total})", flush=True)

    spice.run_all(jobs, workers, done)
    return written


def compare(reference: Sequence[dict[str, float]], candidate: Sequence[dict[str, float]],
            relative: float) -> list[str]:
    """Differences between two tables on the rows of the candidate, each beyond the relative tolerance."""
    known = {tuple(row[axis] for axis in AXES): row for row in reference}
    problems = []
    for row in candidate:
        key = tuple(row[axis] for axis in AXES)
        if key not in known:
            problems.append(f"no reference row at {dict(zip(AXES, key))}")
            continue
        for name in FIGURES:
            expected, got = known[key][name], row[name]
            scale = max(abs(expected), abs(got))
            if scale > 0 and abs(expected - got) > relative * scale:
                problems.append(f"{name} at {dict(zip(AXES, key))}: {got:.5g} against {expected:.5g}")
    return problems


# Lookup by current

def gm_id_span(device: str, corner: str, temperature: float, l_um: float, vds: float, vsb: float,
               data: Path = DATA) -> tuple[float, float]:
    """The gm/ID range over which every curve that a lookup blends is defined."""
    low, high = -math.inf, math.inf
    for grid_temperature, _ in span("temperature", [float(value) for value in TEMPERATURES], temperature):
        table = load(device, corner, int(grid_temperature), data)
        for length, _ in span("l_um", table.lengths, l_um, logarithmic=True):
            for drain, _ in span("vds", table.vds, vds):
                for body, _ in span("vsb", table.vsb, vsb):
                    curve = table.curves[(length, drain, body)]
                    low = max(low, curve[0]["gm_id"])
                    high = min(high, curve[-1]["gm_id"])
    if low >= high:
        raise TableError(f"gm_id: the curves at L = {l_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V share no range")
    return low, high


def at_current(device: str, corner: str, temperature: float, l_um: float, vds: float, vsb: float,
               id_w: float, data: Path = DATA) -> Point:
    """Figures at a current density, found by regula falsi on gm/ID, since log(ID/W) falls steadily as gm/ID rises."""
    low, high = gm_id_span(device, corner, temperature, l_um, vds, vsb, data)
    dense = lookup(device, corner, temperature, l_um, vds, vsb, low, data)
    sparse = lookup(device, corner, temperature, l_um, vds, vsb, high, data)
    if not sparse.id_w <= id_w <= dense.id_w:
        raise TableError(f"id_w: {id_w:.4g} A/um is outside {sparse.id_w:.4g} to {dense.id_w:.4g} A/um for "
                         f"{device} at L = {l_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
    target = math.log(id_w)
    low_error, high_error = math.log(dense.id_w) - target, math.log(sparse.id_w) - target
    found = dense if low_error == 0 else sparse
    side = 0
    for _ in range(40):
        if low_error == 0 or high_error == 0 or high - low < 1e-7:
            break
        middle = (low * high_error - high * low_error) / (high_error - low_error)
        found = lookup(device, corner, temperature, l_um, vds, vsb, middle, data)
        error = math.log(found.id_w) - target
        if abs(error) < 1e-7:
            break

        # Illinois step: halve the error kept on the side that stays, so that both ends move
        if (error > 0) == (low_error > 0):
            low, low_error = middle, error
            if side == -1:
                high_error /= 2
            side = -1
        else:
            high, high_error = middle, error
            if side == 1:
                low_error /= 2
            side = 1
    return found


# A bias past the tables' axes

def clamp(value: float, bounds: Sequence[float], label: str, notes: list[str]) -> float:
    """A bias held to the first and last value of an axis; a bias past them is noted with the value read."""
    low, high = bounds[0], bounds[-1]
    held = min(max(value, low), high)
    if held != value:
        notes.append(f"{label} {value:.3f} V is read at the table's edge, {held:g} V")
    return held


# Lookup by gate voltage

def at_vgs(device: str, corner: str, temperature: float, l_um: float, vds: float, vsb: float,
           vgs: float, data: Path = DATA) -> Point:
    """Figures at a gate voltage, on the strong-inversion side that the tables hold, where VGS falls as gm/ID rises."""
    low, high = gm_id_span(device, corner, temperature, l_um, vds, vsb, data)

    def above(gm_id: float) -> float:
        return lookup(device, corner, temperature, l_um, vds, vsb, gm_id, data).vgs - vgs

    strongest, weakest = above(low) + vgs, above(high) + vgs
    if not weakest <= vgs <= strongest:
        raise TableError(f"vgs: {vgs:.4g} V is outside {weakest:.4g} to {strongest:.4g} V for {device} "
                         f"at L = {l_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
    if vgs in (strongest, weakest):
        return lookup(device, corner, temperature, l_um, vds, vsb, low if vgs == strongest else high, data)
    found = optimize.brentq(above, low, high, xtol=1e-9, rtol=1e-12)
    return lookup(device, corner, temperature, l_um, vds, vsb, found, data)
