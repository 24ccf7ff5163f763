"""Pelgrom coefficients from the kit's mismatch models"""

from __future__ import annotations

import argparse
import csv
import math
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable

import numpy as np

from davga_sizer import figures, kit, spice
from davga_sizer.spice import Job, SpiceError

KIT = "sky130A"
SECTION = "tt_mm"
NOMINAL_SECTION = "tt"
SAMPLES = 200
MIN_SAMPLES = 2
MIN_SIZES = 5
GENERATOR = "davga-sizer mismatch"

# Each deck gets its own seed, the first one plus its place in the run order
FIRST_SEED = 4101

# FET bias, magnitudes in volts
VDS = 0.05
VGS_AT_OP = 0.9
SWEEP_END = 1.8
SWEEP_STEP = 0.005
SWEEP_POINTS = round(SWEEP_END / SWEEP_STEP) + 1

FET_DEVICES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
P_TYPE = ("pfet_01v8", "pfet_01v8_lvt")

# W/L in um, from 0.5 to 100 um2
FET_SIZES = ((1.0, 0.5), (2.0, 0.75), (2.5, 2.0), (5.0, 3.0), (8.0, 5.0), (10.0, 10.0))

# res_high_po comes in the kit's standard widths, and Magic's device generator for the kit sets lmin = 0.5 um
RESISTOR = "res_high_po"
RESISTOR_MODEL = "sky130_fd_pr__res_high_po"
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RESISTOR_L_MIN = 0.5
RESISTOR_SIZES = ((0.69, 1.0), (0.69, 4.0), (1.41, 3.0), (2.85, 4.0), (5.73, 8.0))
TEST_CURRENT = 1e-4

# Ladder unit of the R2 ladder, with candidate lengths on both sides of the minimum L
UNIT = "res_high_po_unit"
UNIT_W = 5.73
UNIT_TARGET_OHM = 100.0
UNIT_LENGTHS = tuple(round(0.45 + 0.01 * step, 2) for step in range(16))

DEVICES = FET_DEVICES + (RESISTOR, UNIT)

COLUMNS = ("device", "w_um", "l_um", "sizes", "samples",
           "avt_mv_um", "avt_pair_mv_um", "avt_residual_pct",
           "abeta_pct_um", "abeta_pair_pct_um", "abeta_residual_pct",
           "ar_pct_um", "ar_pair_pct_um", "ar_residual_pct",
           "r_ohm", "sigma_r_pct", "sigma_r_pair_pct")
SIZE_COLUMNS = ("device", "w_um", "l_um", "area_um2", "samples", "seed", "mean", "mean_unit",
                "sigma", "sigma_unit", "sigma_beta_pct")

# Columns each kind of row must fill, every other column stays empty
_FILLED = {
    "fet": ("sizes", "samples", "avt_mv_um", "avt_pair_mv_um", "avt_residual_pct",
            "abeta_pct_um", "abeta_pair_pct_um", "abeta_residual_pct"),
    "resistor": ("sizes", "samples", "ar_pct_um", "ar_pair_pct_um", "ar_residual_pct"),
    "unit": ("w_um", "l_um", "sizes", "samples", "r_ohm", "sigma_r_pct", "sigma_r_pair_pct"),
}
_PAIRS = (("avt_mv_um", "avt_pair_mv_um"), ("abeta_pct_um", "abeta_pair_pct_um"),
          ("ar_pct_um", "ar_pair_pct_um"), ("sigma_r_pct", "sigma_r_pair_pct"))
_COUNTS = ("sizes", "samples")


class MismatchError(ValueError):
    """The mismatch data could not be measured, fitted or read."""


def _kind(device: str) -> str:
    if device in FET_DEVICES:
        return "fet"
    return "unit" if device == UNIT else "resistor"


def size_text(value_um: float) -> str:
    return f"{value_um:.3f}".rstrip("0").rstrip(".")


@dataclass(frozen=True)
class Size:
    """One device size and the seed of its deck."""

    device: str
    w_um: float
    l_um: float
    seed: int

    @property
    def area(self) -> float:
        return self.w_um * self.l_um

    @property
    def name(self) -> str:
        return f"{self.device}_w{size_text(self.w_um)}_l{size_text(self.l_um)}".replace(".", "p")

    @property
    def label(self) -> str:
        return f"{self.device} W/L = {size_text(self.w_um)}/{size_text(self.l_um)} um"


@dataclass(frozen=True)
class Spread:
    """Measured spread of one size: sigma(dVTH) in mV for a FET, sigma(dR/R) in % for a resistor."""

    size: Size
    samples: int
    mean: float
    sigma: float
    sigma_beta_pct: float | None = None


@dataclass(frozen=True)
class Fit:
    """sigma = coefficient / sqrt(W*L) for one device, with the rms relative deviation of its sizes."""

    coefficient: float
    residual: float
    sizes: int

    @property
    def pair(self) -> float:
        return math.sqrt(2) * self.coefficient

    def sigma_at(self, area_um2: float) -> float:
        return self.coefficient / math.sqrt(area_um2)


@dataclass(frozen=True)
class Pelgrom:
    """One row of pelgrom.csv, None where a column does not apply to the device."""

    device: str
    w_um: float | None
    l_um: float | None
    sizes: int
    samples: int
    avt_mv_um: float | None
    avt_pair_mv_um: float | None
    avt_residual_pct: float | None
    abeta_pct_um: float | None
    abeta_pair_pct_um: float | None
    abeta_residual_pct: float | None
    ar_pct_um: float | None
    ar_pair_pct_um: float | None
    ar_residual_pct: float | None
    r_ohm: float | None
    sigma_r_pct: float | None
    sigma_r_pair_pct: float | None


@dataclass
class Measurement:
    spreads: list[Spread]
    fits: dict[str, Fit]
    beta_fits: dict[str, Fit]
    unit: Spread
    unit_nominal_ohm: float
    samples: int
    runs: int


# Statistics
def sample_sigma(values: Iterable[float]) -> float:
    values = np.asarray(list(values), dtype=float)
    if values.size < MIN_SAMPLES:
        raise MismatchError(f"a sigma needs at least {MIN_SAMPLES} samples, got {values.size}")
    if not np.isfinite(values).all():
        raise MismatchError("a sample is not a finite number")
    return float(np.std(values, ddof=1))


def relative_sigma(values: Iterable[float]) -> float:
    values = np.asarray(list(values), dtype=float)
    spread = sample_sigma(values)
    mean = float(np.mean(values))
    if mean <= 0:
        raise MismatchError(f"a relative sigma needs a positive mean, got {mean:g}")
    return spread / mean


def fit_pelgrom(areas: Iterable[float], sigmas: Iterable[float]) -> Fit:
    """Least squares of sigma = A / sqrt(W*L) on the relative deviations."""
    areas = np.asarray(list(areas), dtype=float)
    sigmas = np.asarray(list(sigmas), dtype=float)
    if areas.size != sigmas.size:
        raise MismatchError(f"{areas.size} sizes but {sigmas.size} sigmas")
    if areas.size < MIN_SIZES:
        raise MismatchError(f"a fit needs at least {MIN_SIZES} sizes, got {areas.size}")
    for area, sigma in zip(areas, sigmas):
        if not math.isfinite(area) or area <= 0:
            raise MismatchError(f"size W*L = {area:g} um2 is not positive")
        if not math.isfinite(sigma) or sigma <= 0:
            raise MismatchError(f"sigma {sigma:g} at W*L = {area:g} um2 is not positive")

    # Weight each size by 1/sigma^2 because every sigma carries the same relative spread
    inverse_roots = 1 / np.sqrt(areas)
    ratios = inverse_roots / sigmas
    solution, *_ = np.linalg.lstsq(ratios[:, np.newaxis], np.ones_like(ratios), rcond=None)
    coefficient = float(solution[0])

    # Take the residual against the line, not the weighted one that lstsq reports
    deviations = sigmas / (coefficient * inverse_roots) - 1
    residual = float(np.sqrt(np.mean(deviations ** 2)))
    return Fit(coefficient, residual, int(areas.size))


# Size rules
def check_fet_size(device: str, w_um: float, l_um: float) -> None:
    try:
        kit.check_size(device, w_um, l_um)
    except kit.KitError as error:
        raise MismatchError(str(error)) from None


def check_resistor_size(w_um: float, l_um: float) -> None:
    if not any(math.isclose(w_um, width, abs_tol=1e-6) for width in RESISTOR_WIDTHS):
        widths = ", ".join(f"{width:g}" for width in RESISTOR_WIDTHS)
        raise MismatchError(f"{RESISTOR} W = {w_um:g} um is not a standard width ({widths} um)")
    if l_um < RESISTOR_L_MIN:
        raise MismatchError(f"{RESISTOR} L = {l_um:g} um is under {RESISTOR_L_MIN:g} um")


# Decks
def _title(text: str, kit_name: str) -> list[str]:
    return [f"* {text}, written by {GENERATOR}", spice.library_line(SECTION, kit_name)]


def _print_lines(names: list[str], chunk: int = 40) -> list[str]:
    return [f"print {' '.join(names[start:start + chunk])}" for start in range(0, len(names), chunk)]


def _polarity(device: str) -> int:
    return -1 if device in P_TYPE else 1


def fet_deck(size: Size, samples: int, kit_name: str = KIT) -> str:
    check_fet_size(size.device, size.w_um, size.l_um)
    model = spice.MODEL_NAMES[size.device]
    sign = _polarity(size.device)
    lines = _title(f"{size.label}, {samples} mismatch samples", kit_name)
    lines += [f".option seed={size.seed}",
              f"vgate gate 0 {sign * VGS_AT_OP:g}",
              f"vdrain drain 0 {sign * VDS:g}"]
    geometry = f"w={size_text(size.w_um)} l={size_text(size.l_um)}"
    lines += [f"x{index} drain gate 0 0 {model} {geometry}" for index in range(1, samples + 1)]

    lines += [".control", "op"]
    lines += [f"let vth_{index} = {spice.device_param(f'x{index}', size.device, 'vth')}"
              for index in range(1, samples + 1)]
    lines += _print_lines([f"vth_{index}" for index in range(1, samples + 1)])

    # The gm vectors must be saved ahead of the sweep, because instance values are not kept otherwise
    gm = [spice.device_param(f"x{index}", size.device, "gm") for index in range(1, samples + 1)]
    lines += [f"save {' '.join(gm[start:start + 40])}" for start in range(0, samples, 40)]
    lines.append(f"dc vgate 0 {sign * SWEEP_END:g} {sign * SWEEP_STEP:g}")
    lines.append(f"let points = length({gm[0]})")
    lines.append("print points")
    for index, vector in enumerate(gm, start=1):
        lines.append(f"let gmax_{index} = vecmax({vector})")
        lines.append(f"let gend_{index} = {vector}[{SWEEP_POINTS - 1}]")
    lines += _print_lines([f"{kind}_{index}" for index in range(1, samples + 1) for kind in ("gmax", "gend")])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_deck(size: Size, samples: int, kit_name: str = KIT) -> str:
    check_resistor_size(size.w_um, size.l_um)
    lines = _title(f"{size.label}, {samples} mismatch samples", kit_name)
    lines.append(f".option seed={size.seed}")
    geometry = f"w={size_text(size.w_um)} l={size_text(size.l_um)}"
    for index in range(1, samples + 1):
        lines.append(f"i{index} 0 r{index} {TEST_CURRENT:g}")
        lines.append(f"x{index} r{index} 0 0 {RESISTOR_MODEL} {geometry}")
    lines += [".control", "op"]
    lines += _print_lines([f"v(r{index})" for index in range(1, samples + 1)])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_deck(lengths: Iterable[float], kit_name: str = KIT) -> str:
    """Nominal resistance of the ladder unit at each candidate length, legal or not."""
    lengths = list(lengths)
    check_resistor_size(UNIT_W, RESISTOR_L_MIN)
    lines = [f"* {RESISTOR} unit at W = {size_text(UNIT_W)} um, nominal, written by {GENERATOR}",
             spice.library_line(NOMINAL_SECTION, kit_name)]
    for index, length in enumerate(lengths, start=1):
        lines.append(f"i{index} 0 u{index} {TEST_CURRENT:g}")
        lines.append(f"x{index} u{index} 0 0 {RESISTOR_MODEL} w={size_text(UNIT_W)} l={size_text(length)}")
    lines += [".control", "op"]
    lines += _print_lines([f"v(u{index})" for index in range(1, len(lengths) + 1)])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_deck(device: str, w_um: float, l_um: float, pairs: int, seed: int, current: float,
              kit_name: str = KIT) -> str:
    """Diode-connected pairs, each device fed with the same ideal current."""
    check_fet_size(device, w_um, l_um)
    model = spice.MODEL_NAMES[device]
    geometry = f"w={size_text(w_um)} l={size_text(l_um)}"
    lines = _title(f"{device} W/L = {size_text(w_um)}/{size_text(l_um)} um, {pairs} matched pairs", kit_name)
    lines.append(f".option seed={seed}")

    # An n-type diode takes the current in at its drain, a p-type one hands it out to ground
    for index in range(1, pairs + 1):
        for half in ("a", "b"):
            node = f"{half}{index}"
            source = f"0 {node}" if _polarity(device) > 0 else f"{node} 0"
            lines.append(f"i{node} {source} {current:g}")
            lines.append(f"x{node} {node} {node} 0 0 {model} {geometry}")
    lines += [".control", "op"]
    lines += _print_lines([f"v({half}{index})" for index in range(1, pairs + 1) for half in ("a", "b")])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Output readers
def _lookup(found: dict[str, float], name: str, deck: str) -> float:
    try:
        return found[name]
    except KeyError:
        raise MismatchError(f"{deck}: ngspice output has no value for {name}") from None


def _values(output: str, deck: str) -> dict[str, float]:
    try:
        return spice.values(output)
    except SpiceError as error:
        raise MismatchError(f"{deck}: {error}") from None


def read_fet(output: str, samples: int, deck: str = "deck") -> tuple[list[float], list[float]]:
    """|VTH| in volts and beta = gm_max / |VDS| in A/V^2 of every sample."""
    found = _values(output, deck)
    points = _lookup(found, "points", deck)
    if points != SWEEP_POINTS:
        raise MismatchError(f"{deck}: the gate sweep has {points:g} points, expected {SWEEP_POINTS}")
    thresholds = []
    betas = []
    for index in range(1, samples + 1):
        thresholds.append(abs(_lookup(found, f"vth_{index}", deck)))
        peak = _lookup(found, f"gmax_{index}", deck)
        end = _lookup(found, f"gend_{index}", deck)
        if peak <= 0 or end >= peak:
            raise MismatchError(f"{deck}: gm of sample {index} does not peak inside the gate sweep")
        betas.append(peak / VDS)
    return thresholds, betas


def read_voltages(output: str, nodes: Iterable[str], deck: str = "deck") -> list[float]:
    found = _values(output, deck)
    return [_lookup(found, f"v({node})", deck) for node in nodes]


def read_resistors(output: str, samples: int, deck: str = "deck") -> list[float]:
    nodes = [f"r{index}" for index in range(1, samples + 1)]
    return [voltage / TEST_CURRENT for voltage in read_voltages(output, nodes, deck)]


def read_pair_offsets(output: str, pairs: int, deck: str = "deck") -> list[float]:
    """VGS1 - VGS2 of every pair in volts."""
    first = read_voltages(output, [f"a{index}" for index in range(1, pairs + 1)], deck)
    second = read_voltages(output, [f"b{index}" for index in range(1, pairs + 1)], deck)
    return [one - two for one, two in zip(first, second)]


# Measurement
def choose_unit_length(resistances: dict[float, float]) -> float:
    legal = {length: ohm for length, ohm in resistances.items() if length >= RESISTOR_L_MIN}
    if not legal:
        raise MismatchError(f"no candidate unit length reaches {RESISTOR_L_MIN:g} um")
    return min(legal, key=lambda length: (abs(legal[length] - UNIT_TARGET_OHM), length))


def plan_sizes(unit_l_um: float, first_seed: int = FIRST_SEED) -> list[Size]:
    geometries = [(device, w_um, l_um) for device in FET_DEVICES for w_um, l_um in FET_SIZES]
    geometries += [(RESISTOR, w_um, l_um) for w_um, l_um in RESISTOR_SIZES]
    geometries.append((UNIT, UNIT_W, unit_l_um))
    return [Size(device, w_um, l_um, first_seed + number) for number, (device, w_um, l_um) in enumerate(geometries)]


def _job(size: Size, samples: int, run_dir: Path, kit_name: str) -> Job:
    if size.device in FET_DEVICES:
        deck = fet_deck(size, samples, kit_name)
    else:
        deck = resistor_deck(size, samples, kit_name)
    return Job(size.name, run_dir / size.name, deck)


def _spread(size: Size, output: str, samples: int) -> Spread:
    if size.device in FET_DEVICES:
        thresholds, betas = read_fet(output, samples, size.name)
        return Spread(size, samples, float(np.mean(thresholds)), 1e3 * sample_sigma(thresholds),
                      100 * relative_sigma(betas))
    resistances = read_resistors(output, samples, size.name)
    return Spread(size, samples, float(np.mean(resistances)), 100 * relative_sigma(resistances))


def _run(jobs: list[Job], workers: int, done: Callable[[Job, str, int, int], None] | None = None) -> dict[str, str]:
    try:
        return spice.run_all(jobs, workers, done=done)
    except SpiceError as error:
        raise MismatchError(str(error)) from None


def measure(run_dir: Path, samples: int = SAMPLES, workers: int = 1, kit_name: str = KIT,
            say: Callable[[str], None] = print) -> Measurement:
    if samples < MIN_SAMPLES:
        raise MismatchError(f"--samples must be at least {MIN_SAMPLES}, got {samples}")
    if workers < 1:
        raise MismatchError(f"--jobs must be at least 1, got {workers}")

    # Pick the unit length from a nominal run
    say(f"{RESISTOR} unit: nominal resistance at W = {size_text(UNIT_W)} um, "
        f"L = {size_text(UNIT_LENGTHS[0])} to {size_text(UNIT_LENGTHS[-1])} um")
    name = f"{UNIT}_lengths"
    output = _run([Job(name, run_dir / name, unit_deck(UNIT_LENGTHS, kit_name))], 1)[name]
    voltages = read_voltages(output, [f"u{index}" for index in range(1, len(UNIT_LENGTHS) + 1)], name)
    resistances = {length: voltage / TEST_CURRENT for length, voltage in zip(UNIT_LENGTHS, voltages)}
    unit_l = choose_unit_length(resistances)
    closest = min(resistances, key=lambda length: abs(resistances[length] - UNIT_TARGET_OHM))
    say(f"{RESISTOR} unit: L = {size_text(unit_l)} um gives {resistances[unit_l]:.2f} ohm "
        f"({size_text(closest)} um would give {resistances[closest]:.2f} ohm)")

    # Run every size
    sizes = plan_sizes(unit_l)
    jobs = [_job(size, samples, run_dir, kit_name) for size in sizes]
    by_name = {size.name: size for size in sizes}
    say(f"{len(jobs)} decks of {samples} samples under {SECTION} on {workers} workers in {run_dir}")

    def done(job: Job, _output: str, count: int, total: int) -> None:
        say(f"{by_name[job.name].label} done ({count} of {total})")

    outputs = _run(jobs, workers, done)
    spreads = [_spread(size, outputs[size.name], samples) for size in sizes]

    # Fit each device
    fits: dict[str, Fit] = {}
    beta_fits: dict[str, Fit] = {}
    for device in FET_DEVICES:
        group = [spread for spread in spreads if spread.size.device == device]
        areas = [spread.size.area for spread in group]
        fits[device] = fit_pelgrom(areas, [spread.sigma for spread in group])
        beta_fits[device] = fit_pelgrom(areas, [spread.sigma_beta_pct for spread in group])
    resistors = [spread for spread in spreads if spread.size.device in (RESISTOR, UNIT)]
    fits[RESISTOR] = fit_pelgrom([spread.size.area for spread in resistors], [spread.sigma for spread in resistors])
    unit = next(spread for spread in spreads if spread.size.device == UNIT)
    return Measurement(spreads, fits, beta_fits, unit, resistances[unit_l], samples, len(jobs) + 1)


# pelgrom.csv
def _number(value: float | None, digits: int = 4) -> str:
    return "" if value is None else f"{value:.{digits}g}"


def pelgrom_rows(result: Measurement) -> list[dict[str, str]]:
    rows = []
    for device in FET_DEVICES:
        vth = result.fits[device]
        beta = result.beta_fits[device]
        rows.append({"device": device, "sizes": str(vth.sizes), "samples": str(result.samples),
                     "avt_mv_um": _number(vth.coefficient), "avt_pair_mv_um": _number(vth.pair),
                     "avt_residual_pct": _number(100 * vth.residual, 3),
                     "abeta_pct_um": _number(beta.coefficient), "abeta_pair_pct_um": _number(beta.pair),
                     "abeta_residual_pct": _number(100 * beta.residual, 3)})
    resistor = result.fits[RESISTOR]
    rows.append({"device": RESISTOR, "sizes": str(resistor.sizes), "samples": str(result.samples),
                 "ar_pct_um": _number(resistor.coefficient), "ar_pair_pct_um": _number(resistor.pair),
                 "ar_residual_pct": _number(100 * resistor.residual, 3)})
    unit = result.unit
    rows.append({"device": UNIT, "w_um": size_text(unit.size.w_um), "l_um": size_text(unit.size.l_um),
                 "sizes": "1", "samples": str(result.samples), "r_ohm": _number(result.unit_nominal_ohm, 5),
                 "sigma_r_pct": _number(unit.sigma), "sigma_r_pair_pct": _number(math.sqrt(2) * unit.sigma)})
    return [{column: row.get(column, "") for column in COLUMNS} for row in rows]


def write_pelgrom(path: Path, result: Measurement) -> None:
    seeds = [spread.size.seed for spread in result.spreads]
    comments = [
        f"Generated by {GENERATOR} from {KIT}, library section {SECTION}",
        f"{result.samples} samples per size, .option seed = {min(seeds)} to {max(seeds)}, one seed a deck "
        f"(see {path.stem}_samples.csv)",
        "Coefficients are for one device, sigma = A / sqrt(W*L) with W and L in um, "
        "fitted by least squares on the relative deviations",
        "The pair columns hold sqrt(2) * A, the spread of the difference of two devices",
        "A residual is the rms relative deviation of the sizes' sigmas from the fitted line",
        f"{UNIT} is the R2 ladder unit, r_ohm its nominal value under section {NOMINAL_SECTION}",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        for comment in comments:
            stream.write(f"# {comment}\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(pelgrom_rows(result))


def write_spreads(path: Path, result: Measurement) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# Generated by {GENERATOR} from {KIT}, library section {SECTION}, one row per deck\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(SIZE_COLUMNS)
        for spread in result.spreads:
            size = spread.size
            fet = size.device in FET_DEVICES
            writer.writerow([size.device, size_text(size.w_um), size_text(size.l_um), f"{size.area:.4g}",
                             spread.samples, size.seed,
                             f"{spread.mean:.5g}", "V" if fet else "ohm",
                             f"{spread.sigma:.4g}", "mV" if fet else "%",
                             _number(spread.sigma_beta_pct)])


def _field(text: str, column: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise MismatchError(f"{where}: {column} = {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise MismatchError(f"{where}: {column} = {text!r} is not a finite, non-negative number")
    return value


def _pelgrom_row(fields: list[str], where: str) -> Pelgrom:
    if len(fields) != len(COLUMNS):
        raise MismatchError(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")
    row = dict(zip(COLUMNS, (text.strip() for text in fields)))
    device = row["device"]
    if device not in DEVICES:
        raise MismatchError(f"{where}: unknown device {device!r}")
    filled = _FILLED[_kind(device)]
    values: dict[str, float | None] = {}
    for column in COLUMNS[1:]:
        text = row[column]
        if column not in filled:
            if text:
                raise MismatchError(f"{where}: {column} must be empty for {device}, got {text!r}")
            values[column] = None
            continue
        if not text:
            raise MismatchError(f"{where}: {column} is empty for {device}")
        values[column] = _field(text, column, where)

    # Counts are whole numbers, and a fit needs enough sizes and samples
    for column in _COUNTS:
        if not values[column].is_integer():
            raise MismatchError(f"{where}: {column} = {row[column]!r} is not a whole number")
    if _kind(device) != "unit" and values["sizes"] < MIN_SIZES:
        raise MismatchError(f"{where}: {device} was fitted over {row['sizes']} sizes, fewer than {MIN_SIZES}")
    if values["samples"] < MIN_SAMPLES:
        raise MismatchError(f"{where}: {row['samples']} samples, fewer than {MIN_SAMPLES}")

    # A pair column is the single value times sqrt(2), within the file's four digits
    for single, pair in _PAIRS:
        if values[single] is not None and not math.isclose(values[pair], math.sqrt(2) * values[single],
                                                           rel_tol=2e-3, abs_tol=1e-9):
            raise MismatchError(f"{where}: {pair} = {row[pair]} is not sqrt(2) times {single} = {row[single]}")
    values["sizes"] = int(values["sizes"])
    values["samples"] = int(values["samples"])
    return Pelgrom(device=device, **values)


def load_pelgrom(path: str | Path) -> dict[str, Pelgrom]:
    """Coefficients of every device in a pelgrom.csv, by device name."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path} is missing; run davga-sizer mismatch to write it")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"{path} cannot be read: {error}") from None
    numbered = [(number, line) for number, line in enumerate(lines, start=1)
                if line.strip() and not line.startswith("#")]
    if not numbered:
        raise MismatchError(f"{path} holds no header")

    number, header = numbered[0]
    columns = next(csv.reader([header]))
    if tuple(column.strip() for column in columns) != COLUMNS:
        raise MismatchError(f"{path}:{number}: header {header!r} is not {','.join(COLUMNS)}")

    rows: dict[str, Pelgrom] = {}
    for number, line in numbered[1:]:
        where = f"{path}:{number}"
        row = _pelgrom_row(next(csv.reader([line])), where)
        if row.device in rows:
            raise MismatchError(f"{where}: {row.device} appears twice")
        rows[row.device] = row
    missing = [device for device in DEVICES if device not in rows]
    if missing:
        raise MismatchError(f"{path}: no row for {', '.join(missing)}")
    return rows


# Figure
def plot_pelgrom(path: Path, result: Measurement) -> None:
    pyplot = figures.matplotlib_pyplot()
    figure, (fets, resistors) = pyplot.subplots(1, 2, figsize=(10, 4.2), constrained_layout=True)

    # dVTH of the FETs
    for device, colour in zip(FET_DEVICES, ("tab:blue", "tab:orange", "tab:green")):
        group = [spread for spread in result.spreads if spread.size.device == device]
        fit = result.fits[device]
        inverse_roots = [1 / math.sqrt(spread.size.area) for spread in group]
        fets.plot(inverse_roots, [spread.sigma for spread in group], "o", color=colour)
        end = 1.05 * max(inverse_roots)
        fets.plot([0, end], [0, fit.coefficient * end], "-", color=colour,
                  label=f"{device}: {fit.coefficient:.2f} mV·µm (rms dev. {100 * fit.residual:.0f} %)")
    fets.set_ylabel("σ(ΔVTH) of one device  (mV)")
    fets.set_title(f"FET threshold, {result.samples} samples a size")

    # dR/R of res_high_po
    fit = result.fits[RESISTOR]
    group = [spread for spread in result.spreads if spread.size.device == RESISTOR]
    inverse_roots = [1 / math.sqrt(spread.size.area) for spread in group]
    resistors.plot(inverse_roots, [spread.sigma for spread in group], "o", color="tab:purple",
                   label=f"{RESISTOR} sizes")
    unit = result.unit
    resistors.plot([1 / math.sqrt(unit.size.area)], [unit.sigma], "s", color="tab:red",
                   label=f"unit {size_text(unit.size.w_um)}/{size_text(unit.size.l_um)} µm, "
                         f"{result.unit_nominal_ohm:.1f} Ω: {unit.sigma:.2f} %")
    end = 1.05 * max(inverse_roots + [1 / math.sqrt(unit.size.area)])
    resistors.plot([0, end], [0, fit.coefficient * end], "-", color="tab:purple",
                   label=f"fit {fit.coefficient:.2f} %·µm (rms dev. {100 * fit.residual:.0f} %)")
    resistors.set_ylabel("σ(ΔR/R) of one resistor  (%)")
    resistors.set_title(f"{RESISTOR}, {result.samples} samples a size")

    for axes in (fets, resistors):
        axes.set_xlabel("1 / sqrt(W·L)  (1/µm)")
        axes.legend(fontsize=8)
        axes.grid(alpha=0.3)
        axes.set_xlim(left=0)
        axes.set_ylim(bottom=0)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120, metadata={"Software": GENERATOR})
    pyplot.close(figure)


# Command
def cmd_mismatch(args: argparse.Namespace) -> int:
    def say(message: str) -> None:
        print(f"mismatch: {message}", flush=True)

    start = time.monotonic()
    result = measure(Path(args.run_dir), args.samples, args.jobs, say=say)
    out = Path(args.out)
    write_pelgrom(out, result)
    spreads = out.with_name(f"{out.stem}_samples.csv")
    write_spreads(spreads, result)
    say(f"wrote {out} and {spreads}")
    if args.plot:
        plot_pelgrom(Path(args.plot), result)
        say(f"wrote {args.plot}")

    for device in FET_DEVICES:
        vth = result.fits[device]
        beta = result.beta_fits[device]
        say(f"{device}: AVT {vth.coefficient:.3f} mV*um (pair {vth.pair:.3f}), rms deviation "
            f"{100 * vth.residual:.1f} %; Abeta {beta.coefficient:.4f} %*um (pair {beta.pair:.4f}), "
            f"rms deviation {100 * beta.residual:.1f} %")
    resistor = result.fits[RESISTOR]
    say(f"{RESISTOR}: AR {resistor.coefficient:.3f} %*um (pair {resistor.pair:.3f}), rms deviation "
        f"{100 * resistor.residual:.1f} %")
    unit = result.unit
    predicted = resistor.sigma_at(unit.size.area)
    say(f"unit W/L = {size_text(unit.size.w_um)}/{size_text(unit.size.l_um)} um: {result.unit_nominal_ohm:.2f} ohm, "
        f"sigma(dR/R) {unit.sigma:.3f} % against {predicted:.3f} % from the fit")
    say(f"{result.runs} ngspice runs in {time.monotonic() - start:.0f} s")
    return 0


def register(commands: argparse._SubParsersAction) -> argparse.ArgumentParser:
    parser = commands.add_parser("mismatch", help="fit Pelgrom coefficients from the kit's mismatch models")
    parser.add_argument("-o", "--out", default="data/pelgrom.csv")
    parser.add_argument("--jobs", type=int, default=spice.default_workers(),
                        help="ngspice processes at a time (default: one per core)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"samples per size (default {SAMPLES})")
    parser.add_argument("--run-dir", default="build/mismatch")
    parser.add_argument("--plot", metavar="PATH", help="also write the figure, e.g. doc/figures/pelgrom.png")
    parser.set_defaults(run=cmd_mismatch)
    return parser

