"""gm/ID tables of the kit's devices"""

from __future__ import annotations

import csv
import math
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Sequence

import numpy
import pandas
from scipy import interpolate, optimize

from davga_sizer import spice

DATA = Path(__file__).resolve().parents[2] / "data" / "gmid"

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)
LENGTHS_UM = {
    "nfet_01v8": (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0),
    "pfet_01v8": (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0, 4.0, 8.0),
}
# Finger widths held for each device; the sizer draws only these, because the kit bins its models by width
WIDTHS_UM = {
    "nfet_01v8": (0.5, 1.0, 2.0, 5.0, 7.0),
    "pfet_01v8": (1.0, 2.0, 5.0, 7.0),
    "pfet_01v8_lvt": (1.0, 2.0, 5.0, 7.0),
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

AXES = ("w_um", "l_um", "vds", "vsb", "vgs")
FIGURES = ("id_w", "gm_id", "gmb_id", "gds_id", "ft_hz", "vdsat", "vth", "cgg_w", "cgd_w", "cgs_w", "cdg_w", "cds_w",
           "css_w", "csg_w", "sid_w")
COLUMNS = AXES + FIGURES
UNITS = {
    "w_um": "um", "l_um": "um", "vds": "V", "vsb": "V", "vgs": "V", "id_w": "A/um", "gm_id": "1/V",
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
    """One ngspice run: a device at one corner, temperature and finger width."""

    device: str
    corner: str
    temperature: int
    lengths_um: tuple[float, ...]
    width_um: float = WIDTH_UM

    @property
    def name(self) -> str:
        return table_name(self.device, self.corner, self.temperature)

    @property
    def run_name(self) -> str:
        return f"{self.name}_w{self.width_um:g}"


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
    if piece.width_um not in WIDTHS_UM[piece.device]:
        raise TableError(f"w_um: {piece.width_um:g} um is not a table width of {piece.device}")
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
        f"* gm/ID table {piece.device} {piece.corner} {piece.temperature} C W {piece.width_um:g} um",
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
            lines.append(f"{instance} d g{instance} 0 b {model} w={piece.width_um:g} l={length:g} nf=1")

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
    width = piece.width_um
    return {
        "w_um": width, "l_um": length, "vds": vds, "vsb": vsb, "vgs": vgs,
        "id_w": current / width,
        "gm_id": gm / current,
        "gmb_id": get("gmbs") / current,
        "gds_id": get("gds") / current,
        "ft_hz": gm / (2 * math.pi * cgg),
        "vdsat": abs(get("vdsat")),
        "vth": abs(get("vth")),
        "cgg_w": cgg / width,
        "cgd_w": cgd / width,
        "cgs_w": cgs / width,
        "cdg_w": -get("cdg") / width,
        "cds_w": get("cds") / width,
        "css_w": (get("css") + overlap) / width,
        "csg_w": (overlap - get("csg")) / width,
        "sid_w": found[noise_key] ** 2 / width,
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
        if row["id_w"] < ID_W_FLOOR or (kept and _written(row["gm_id"]) <= _written(kept[-1]["gm_id"])):
            break
        kept.append(row)
    return kept[::-1]


def _written(value: float) -> float:
    """A figure as the table file holds it, so that two rows apart in the run stay apart in the file."""
    return float(f"{value:.5g}")


# Files

def write_table(path: Path, device: str, corner: str, temperature: int, rows: Iterable[dict[str, float]]) -> None:
    """Rows of every width, widths in rising order, each width's rows in the order of its run."""
    ordered = sorted(rows, key=lambda row: row["w_um"])
    widths = sorted({row["w_um"] for row in ordered})
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# gm/ID table of {spice.MODEL_NAMES[device]} at {corner}, {temperature} C, "
                     f"finger widths {', '.join(f'{width:g}' for width in widths)} um, nf = 1\n")
        handle.write("# generated by `davga-sizer tables`, one ngspice run a width; regenerate it rather than edit it\n")
        handle.write(f"# kit sky130A, libs.tech/combined/sky130.lib.spice section {corner}; "
                     f"noise at {NOISE_HZ / 1e3:g} kHz; pfet voltages are magnitudes\n")
        handle.write("# units: " + ", ".join(f"{name} {UNITS[name]}" for name in COLUMNS) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in ordered:
            writer.writerow([_format(name, row[name]) for name in COLUMNS])


def _format(name: str, value: float) -> str:
    if name in AXES:
        return f"{value:g}"
    return f"{value:.5g}"


def read_table(path: Path) -> pandas.DataFrame:
    """One table file as a DataFrame of floats, refused with the file named when it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table; run `davga-sizer tables`")
    try:
        frame = pandas.read_csv(path, comment="#")
    except pandas.errors.EmptyDataError:
        raise TableError(f"{path}: no header line") from None
    except pandas.errors.ParserError as error:
        raise TableError(f"{path}: wrong number of fields ({error})") from None
    if tuple(frame.columns) != COLUMNS:
        raise TableError(f"{path}: the header is {','.join(map(str, frame.columns))}, expected {','.join(COLUMNS)}")
    if frame.empty:
        raise TableError(f"{path}: no rows")
    numeric = all(pandas.api.types.is_numeric_dtype(kind) for kind in frame.dtypes)
    if not numeric or frame.isna().to_numpy().any():
        _refuse_row(path)
    finite = numpy.isfinite(frame.to_numpy(dtype=float)).all(axis=1)
    if not finite.all():
        raise TableError(f"{path}: data row {int(numpy.argmin(finite)) + 1}: a field is not finite")
    return frame.astype(float)


def _refuse_row(path: Path) -> None:
    """Name the first data row whose fields are short or not numbers."""
    text = pandas.read_csv(path, comment="#", dtype=str, keep_default_na=False)
    for index, row in enumerate(text.itertuples(index=False), start=1):
        for cell in row:
            if cell == "":
                raise TableError(f"{path}: data row {index} has fewer fields than the {len(COLUMNS)} expected")
            try:
                float(cell)
            except ValueError:
                raise TableError(f"{path}: data row {index}: a field is not a number") from None
    raise TableError(f"{path}: a field is not a number")


def rows_of(frame: pandas.DataFrame) -> list[dict[str, float]]:
    return frame.to_dict("records")


# Lookup

_LOG_MASK = numpy.array([name in _LOG_FIGURES for name in ("vgs",) + FIGURES])


class Table:
    """One device at one corner, temperature and finger width, as curves over gm/ID."""

    def __init__(self, frame: pandas.DataFrame, source: str):
        self.source = source
        widths = sorted(set(frame["w_um"]))
        if len(widths) != 1:
            raise TableError(f"{source}: a table holds one finger width, found {widths}")
        self.width_um = widths[0]
        self.curves: dict[tuple[float, float, float], list[dict[str, float]]] = {}
        self._interpolators = {}

        # Sort by L, VDS, VSB and gm/ID, then cut the rows into one curve per bias
        data = frame[list(COLUMNS)].to_numpy(dtype=float)
        gm_column, figure_columns = COLUMNS.index("gm_id"), [COLUMNS.index(name) for name in ("vgs",) + FIGURES]
        data = data[numpy.lexsort((data[:, gm_column], data[:, 3], data[:, 2], data[:, 1]))]
        cuts = numpy.flatnonzero(numpy.any(numpy.diff(data[:, 1:4], axis=0) != 0, axis=1)) + 1
        for curve in numpy.split(data, cuts):
            key = tuple(float(item) for item in curve[0, 1:4])
            values = curve[:, gm_column]
            if numpy.any(numpy.diff(values) <= 0):
                raise TableError(f"{source}: gm/ID repeats on the curve at L, VDS, VSB = {key}")
            stacked = curve[:, figure_columns]
            if numpy.any(stacked[:, _LOG_MASK] <= 0):
                raise TableError(f"{source}: a figure read on a log scale is not positive on the curve at "
                                 f"L, VDS, VSB = {key}")
            stacked[:, _LOG_MASK] = numpy.log(stacked[:, _LOG_MASK])
            self.curves[key] = [dict(zip(COLUMNS, row)) for row in curve.tolist()]
            self._interpolators[key] = interpolate.interp1d(values, stacked, axis=0, assume_sorted=True,
                                                            copy=False)
        self.lengths = sorted({key[0] for key in self.curves})
        self.vds = sorted({key[1] for key in self.curves})
        self.vsb = sorted({key[2] for key in self.curves})
        for length in self.lengths:
            for vds in self.vds:
                for vsb in self.vsb:
                    if (length, vds, vsb) not in self.curves:
                        raise TableError(f"{source}: no curve at L = {length}, VDS = {vds}, VSB = {vsb}")

    def curve_values(self, key: tuple[float, float, float], gm_id: float) -> numpy.ndarray:
        """VGS and the figures at a gm/ID on one curve, log figures as their logarithms."""
        curve = self.curves[key]
        low, high = curve[0]["gm_id"], curve[-1]["gm_id"]
        if not low <= gm_id <= high:
            raise TableError(f"gm_id: {gm_id:g} is outside {low:.4g} to {high:.4g} 1/V in {self.source} "
                             f"at L = {key[0]:g} um, VDS = {key[1]:g} V, VSB = {key[2]:g} V")
        return self._interpolators[key](gm_id)

    def curve_point(self, key: tuple[float, float, float], gm_id: float) -> dict[str, float]:
        return _named(self.curve_values(key, gm_id))

    def values(self, l_um: float, vds: float, vsb: float, gm_id: float) -> numpy.ndarray:
        total = numpy.zeros(len(FIGURES) + 1)
        for length, length_weight in span("l_um", self.lengths, l_um, logarithmic=True):
            for drain, drain_weight in span("vds", self.vds, vds):
                for body, body_weight in span("vsb", self.vsb, vsb):
                    total += length_weight * drain_weight * body_weight * self.curve_values((length, drain, body), gm_id)
        return total

    def point(self, l_um: float, vds: float, vsb: float, gm_id: float) -> dict[str, float]:
        return _named(self.values(l_um, vds, vsb, gm_id))


def _named(values: numpy.ndarray) -> dict[str, float]:
    found = numpy.where(_LOG_MASK, numpy.exp(values), values)
    return {name: float(value) for name, value in zip(("vgs",) + FIGURES, found)}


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


_FRAMES: dict[Path, pandas.DataFrame] = {}
_TABLES: dict[tuple[Path, float], Table] = {}


def _path(device: str, corner: str, temperature: float, data: Path) -> Path:
    if corner not in CORNERS:
        raise TableError(f"corner: unknown {corner!r}; known: {', '.join(CORNERS)}")
    if device not in LENGTHS_UM:
        raise TableError(f"device: unknown {device!r}; known: {', '.join(LENGTHS_UM)}")
    return Path(data) / f"{table_name(device, corner, int(temperature))}.csv"


def load(device: str, corner: str, temperature: float, data: Path = DATA) -> pandas.DataFrame:
    """Every row of one device at a table corner and temperature, all finger widths, as a DataFrame.

    For example ``load("nfet_01v8", "tt", 27).query("w_um == 7 and l_um == 1 and vds == 0.5")``.
    """
    path = _path(device, corner, temperature, data)
    if path not in _FRAMES:
        _FRAMES[path] = read_table(path)
    return _FRAMES[path]


def table(device: str, corner: str, temperature: float, w_um: float, data: Path = DATA) -> Table:
    """The curves of one finger width; a width that the file does not hold is refused, naming it."""
    path = _path(device, corner, temperature, data)
    key = (path, float(w_um))
    if key not in _TABLES:
        frame = load(device, corner, temperature, data)
        widths = sorted(set(frame["w_um"]))
        chosen = [width for width in widths if abs(width - w_um) <= 1e-9]
        if not chosen:
            raise TableError(f"w_um: finger width {w_um:g} um of {device} is not in {path.name}, which holds "
                             f"{', '.join(f'{width:g}' for width in widths)} um")
        _TABLES[key] = Table(frame[frame["w_um"] == chosen[0]], f"{path} at W = {chosen[0]:g} um")
    return _TABLES[key]


def lookup(device: str, corner: str, temperature: float, l_um: float, vds: float, vsb: float,
           gm_id: float, data: Path = DATA, *, w_um: float) -> Point:
    """Figures at a gm/ID, interpolated between table points and never beyond them."""
    total = numpy.zeros(len(FIGURES) + 1)
    for grid_temperature, weight in span("temperature", [float(value) for value in TEMPERATURES], temperature):
        total += weight * table(device, corner, int(grid_temperature), w_um, data).values(l_um, vds, vsb, gm_id)
    return Point(**_named(total))


def clear_cache() -> None:
    _FRAMES.clear()
    _TABLES.clear()


# Build

def slices(devices: Iterable[str], corners: Iterable[str], temperatures: Iterable[int],
           lengths_um: Iterable[float] | None = None, widths_um: Iterable[float] | None = None) -> list[Slice]:
    chosen = None if lengths_um is None else tuple(lengths_um)
    chosen_widths = None if widths_um is None else tuple(widths_um)
    found = []
    for device in devices:
        for corner in corners:
            for temperature in temperatures:
                lengths = LENGTHS_UM.get(device, ()) if chosen is None else chosen
                widths = WIDTHS_UM.get(device, (WIDTH_UM,)) if chosen_widths is None else chosen_widths
                for width in widths:
                    piece = Slice(device, corner, int(temperature), tuple(lengths), float(width))
                    _check_slice(piece)
                    found.append(piece)
    return found


def build(pieces: Sequence[Slice], out: Path, run_dir: Path, workers: int) -> list[Path]:
    """Run every slice and write each file with its new widths, keeping the rows of the widths not run."""
    jobs = [spice.Job(piece.run_name, Path(run_dir) / piece.run_name, deck(piece)) for piece in pieces]
    by_name = {piece.run_name: piece for piece in pieces}
    fresh: dict[str, list[dict[str, float]]] = {}

    def done(job: spice.Job, output: str, count: int, total: int) -> None:
        piece = by_name[job.name]
        rows = parse(piece, output)
        fresh.setdefault(piece.name, []).extend(rows)
        print(f"tables: {piece.device} {piece.corner} {piece.temperature} C W {piece.width_um:g} um, "
              f"{len(rows)} rows ({count} of {total})", flush=True)

    spice.run_all(jobs, workers, done)

    # Merge each file's new widths into the rows that it already holds
    written: list[Path] = []
    for piece in pieces:
        path = Path(out) / f"{piece.name}.csv"
        if path in written:
            continue
        rows = fresh[piece.name]
        built = {row["w_um"] for row in rows}
        if path.is_file():
            rows = [row for row in rows_of(read_table(path)) if row["w_um"] not in built] + rows
        write_table(path, piece.device, piece.corner, piece.temperature, rows)
        written.append(path)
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
               data: Path = DATA, *, w_um: float) -> tuple[float, float]:
    """The gm/ID range over which every curve that a lookup blends is defined."""
    low, high = -math.inf, math.inf
    for grid_temperature, _ in span("temperature", [float(value) for value in TEMPERATURES], temperature):
        found = table(device, corner, int(grid_temperature), w_um, data)
        for length, _ in span("l_um", found.lengths, l_um, logarithmic=True):
            for drain, _ in span("vds", found.vds, vds):
                for body, _ in span("vsb", found.vsb, vsb):
                    curve = found.curves[(length, drain, body)]
                    low = max(low, curve[0]["gm_id"])
                    high = min(high, curve[-1]["gm_id"])
    if low >= high:
        raise TableError(f"gm_id: the curves at L = {l_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V share no range")
    return low, high


def at_current(device: str, corner: str, temperature: float, l_um: float, vds: float, vsb: float,
               id_w: float, data: Path = DATA, *, w_um: float) -> Point:
    """Figures at a current density, by Brent's method on gm/ID, since log(ID/W) falls steadily as gm/ID rises."""
    low, high = gm_id_span(device, corner, temperature, l_um, vds, vsb, data, w_um=w_um)

    def at(gm_id: float) -> Point:
        return lookup(device, corner, temperature, l_um, vds, vsb, gm_id, data, w_um=w_um)

    dense, sparse = at(low), at(high)
    if not sparse.id_w <= id_w <= dense.id_w:
        raise TableError(f"id_w: {id_w:.4g} A/um is outside {sparse.id_w:.4g} to {dense.id_w:.4g} A/um for "
                         f"{device} at W = {w_um:g} um, L = {l_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
    if id_w == dense.id_w:
        return dense
    if id_w == sparse.id_w:
        return sparse
    target = math.log(id_w)
    found = optimize.brentq(lambda gm_id: math.log(at(gm_id).id_w) - target, low, high, xtol=1e-12, rtol=1e-14)
    return at(found)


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
           vgs: float, data: Path = DATA, *, w_um: float) -> Point:
    """Figures at a gate voltage, on the strong-inversion side that the tables hold, where VGS falls as gm/ID rises."""
    low, high = gm_id_span(device, corner, temperature, l_um, vds, vsb, data, w_um=w_um)

    def at(gm_id: float) -> Point:
        return lookup(device, corner, temperature, l_um, vds, vsb, gm_id, data, w_um=w_um)

    strongest, weakest = at(low).vgs, at(high).vgs
    if not weakest <= vgs <= strongest:
        raise TableError(f"vgs: {vgs:.4g} V is outside {weakest:.4g} to {strongest:.4g} V for {device} "
                         f"at W = {w_um:g} um, L = {l_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
    if vgs in (strongest, weakest):
        return at(low if vgs == strongest else high)
    found = optimize.brentq(lambda gm_id: at(gm_id).vgs - vgs, low, high, xtol=1e-9, rtol=1e-12)
    return at(found)
