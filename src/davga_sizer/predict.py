"""Predicted figures of a sized VGA"""

from __future__ import annotations

import csv
import hashlib
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import pandas

from davga_sizer import mismatch, model, netlist, passives, record, sizing
from davga_sizer.record import VgaDesign

GENERATOR = "davga-sizer predict designs/vga.toml (make predict)"
SPEED_FILE = Path(__file__).resolve().parents[2] / "data" / "sizer_speed.csv"
SPEED_COLUMNS = ("size_s", "predict_s", "reference_size_s", "reference_predict_s", "reference", "runs",
                 "corner_evaluations", "setting_evaluations", "cores")
SPEED_TEXT = ("reference",)
SCHEMATIC_FILE = Path(__file__).resolve().parents[2] / "data" / "schematic_vga.csv"
SCHEMATIC_COLUMNS = ("row", "where", "value", "unit", "netlist")
SCHEMATIC_CORNERS = ("tt", "ss_hot", "ff_cold")
SCHEMATIC_BENCHES = ("op.sp", "ac.sp", "noise.sp", "cmstep.sp", "cmstep_settle.py")
BENCHES = Path(__file__).resolve().parents[2] / "benches"
LIMITS_FILE = Path(__file__).resolve().parents[2] / "signoff" / "vga.limits.toml"
LOOP_SOURCE = Path(__file__).resolve().parent / "loop.py"
FINGERPRINT = "# netlist sha256:"

# Tolerances of the prediction against the schematic: absolute in dB, mV and degrees, relative for the rest
TOLERANCES = {"gain": ("dB", 0.1), "bandwidth": ("%", 0.15), "supply": ("%", 0.10), "headroom": ("mV", 30.0),
              "phase_margin": ("deg", 2.0), "gain_margin": ("dB", 1.0), "loop_gain": ("%", 0.10),
              "input_noise": ("%", 0.15), "peaking": ("dB", 0.5), "settling": ("%", 0.25),
              "overshoot": ("points", 5.0)}
UNITS = {"gain": "dB", "bandwidth": "MHz", "supply": "mA", "headroom": "mV", "phase_margin": "deg",
         "gain_margin": "dB", "loop_gain": "V/V", "input_noise": "nV/√Hz", "peaking": "dB", "settling": "ns",
         "overshoot": "%"}
DIGITS = {"gain": 3, "bandwidth": 2, "supply": 3, "headroom": 0, "phase_margin": 1, "gain_margin": 2,
          "loop_gain": 2, "input_noise": 2, "peaking": 2, "settling": 0, "overshoot": 1}
HEADROOMS = ("min", "mld", "tail", "snk", "cmfb")

# Step bench figures compared at every setting: schematic row, kind and the field of the model's step
STEP_ROWS = (("cm_settle", "settling", "settle_ns"), ("cm_overshoot", "overshoot", "overshoot_pct"))

# A gain margin that neither side gives is an agreement, since the phase may never reach -180 deg
ABSENCE_AGREES = ("gain_margin",)

# Loop figures compared at every setting: schematic row, kind and predicted figure
LOOP_ROWS = (
    ("loop.pm_main_deg", "phase_margin", "pm_main"),
    ("loop.pm_boost_deg", "phase_margin", "pm_boost"),
    ("loop.pm_whole_deg", "phase_margin", "pm_whole"),
    ("cmloop.pm_cm_deg", "phase_margin", "pm_cm"),
    ("loop.gm_main_db", "gain_margin", "gm_main"),
    ("loop.gm_boost_db", "gain_margin", "gm_boost"),
    ("loop.gm_whole_db", "gain_margin", "gm_whole"),
    ("cmloop.gm_cm_db", "gain_margin", "gm_cm"),
    ("loop.t_boost_100k", "loop_gain", "boost_gain_100k"),
    ("cmloop.t_cm_dc", "loop_gain", "cm_gain_1k"),
    ("peaking", "peaking", "peaking_db"),
)
NOISE_SETTING = 24

# Loop probe figures, copied from each run folder's command.log with their units. The rows' own values are
# copied as well, because values.csv leaves out every value of a row that one run could not give.
LOG_FIGURES = {
    "loop": {"pm_main_deg": "deg", "gm_main_db": "dB", "pm_boost_deg": "deg", "gm_boost_db": "dB",
             "t_boost_100k": "V/V", "pm_whole_deg": "deg", "gm_whole_db": "dB"},
    "cmloop": {"pm_cm_deg": "deg", "gm_cm_db": "dB", "t_cm_dc": "V/V"},
}
GAIN_MARGINS = ("gm_main_db", "gm_boost_db", "gm_whole_db", "gm_cm_db")
LOG_NAME = "command.log"
FAILED_RUN = "davga-sizer: "
LOG_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class PredictError(ValueError):
    """A prediction cannot be made or written."""


@dataclass
class Prediction:
    design: VgaDesign
    spec: sizing.Spec
    figures: dict[str, sizing.CornerFigures]
    windows: list[sizing.Window]
    shortfalls: list[sizing.Shortfall]
    rounding_db: dict[int, float]
    yield_share: float
    gain_sigma_db: dict[int, float]


def rounding(design: VgaDesign, sizer: sizing.Sizer, ops: dict[str, sizing.Op]) -> dict[int, float]:
    """Extra worst gain error of each committed tap over the best fractional tap, in dB."""
    found = {}
    for setting, quarters in zip(sizing.SETTINGS, design.block.taps_quarters):
        errors_at = sizer.tap_errors(design, ops, setting)
        _, _, ideal = sizing.minimax_quarters(errors_at)
        found[setting] = max(abs(error) for error in errors_at(quarters)) - ideal
    return found


def windows(design: VgaDesign, sizer: sizing.Sizer, ops: dict[str, sizing.Op]) -> list[sizing.Window]:
    """Each setting's window at d and at the MSNK gates, under the planned bars or else under the limits."""
    unit = sizing.mim_f(sizer.data, record.Mim(design.block.comp.side_um, 1), sizer.sizing)
    found = sizing.bank_window_list(design, sizer.bank_windows(design, ops), unit)
    bank = design.block.cm_comp
    unit = sizing.mim_f(sizer.data, record.Mim(bank.side_um, 1), sizer.sizing)
    for setting in sizing.SETTINGS:
        least, most, what = sizer.cm_window(design, ops, setting)
        empty = least is None or most is None
        found.append(sizing.Window(
            f"cm_comp {setting} dB", None if least is None else least * unit, None if most is None else most * unit,
            bank.units_on(setting) * unit, f"{bank.units_on(setting)} units, bounds from the {what}"
            + (", empty under the limits as well" if empty else "")))
    return found


def predict(design: VgaDesign, spec: sizing.Spec, data: passives.Passives | None = None,
            pelgrom: dict[str, mismatch.Pelgrom] | None = None) -> Prediction:
    if design.block is None:
        raise PredictError(f"{design.name} is a pair record with no block to predict")
    data = data or passives.load()
    pelgrom = pelgrom or mismatch.load_pelgrom(sizing.PELGROM_FILE)
    sizer = sizing.Sizer(spec, data, pelgrom)
    ops = sizer.ops(design)
    figures = sizing.evaluate(design, spec, data, pelgrom)
    share = sizing.yield_estimate(design, figures[sizing.SIZING_CORNER], spec, pelgrom)
    extra = rounding(design, sizer, ops)
    sigma = {setting: sizing.gain_sigma_db(design, figures[sizing.SIZING_CORNER], setting, pelgrom)
             for setting in sizing.SETTINGS}
    return Prediction(design, spec, figures, windows(design, sizer, ops),
                      sizing.shortfalls(design, figures, spec, extra, share), extra, share, sigma)


# Text

def _margin_text(margin: model.Margin | str) -> str:
    return "none" if isinstance(margin, str) else f"{margin.degrees:.1f}"


def _gain_margin_text(margin: model.GainMargin | str | None) -> str:
    if isinstance(margin, str):
        return "no figure"
    return "none" if margin is None else f"{margin.decibels:.1f}"


def _number(value: float | None, digits: int = 2) -> str:
    return "none" if value is None else f"{value:.{digits}f}"


def _table(title: str, header: list[str], rows: list[list[str]]) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def _pf(value: float | None) -> str:
    return "none" if value is None else f"{value * 1e12:.2f}"


def read_speed(path: Path = SPEED_FILE) -> dict[str, float | str]:
    if not path.is_file():
        raise PredictError(f"{path}: no benchmark; run make benchmark")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) != 2:
        raise PredictError(f"{path}: expected a header and one row")
    header, values = next(csv.reader([rows[0]])), next(csv.reader([rows[1]]))
    if tuple(header) != SPEED_COLUMNS or len(values) != len(SPEED_COLUMNS):
        raise PredictError(f"{path}: the header is not {','.join(SPEED_COLUMNS)}")
    try:
        return {name: value if name in SPEED_TEXT else float(value) for name, value in zip(header, values)}
    except ValueError:
        raise PredictError(f"{path}: a field is not a number") from None


# Prediction against the schematic

@dataclass(frozen=True)
class Schematic:
    """Figures of the block's schematic from one sign-off run, by row and place."""

    run: str
    values: dict[tuple[str, tuple], float]
    fingerprint: str | None = None


def _place(text: str, where: str) -> tuple:
    """A corner and its settings, as in 'ss_hot gset=6' or 'tt vdd=1.8', with the settings as numbers."""
    words = text.split()
    if not words or "=" in words[0]:
        raise PredictError(f"{where}: place {text!r} names no corner")
    settings = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not name.isidentifier() or not math.isfinite(number):
            raise PredictError(f"{where}: setting {word!r} is not name=number")
        if name in settings:
            raise PredictError(f"{where}: setting {name} is given twice in {text!r}")
        settings[name] = number
    return (words[0],) + tuple(sorted(settings.items()))


@dataclass(frozen=True)
class Comparison:
    """One figure, predicted and simulated; a figure that a side does not give is NaN."""

    figure: str
    corner: str
    setting: str
    predicted: float
    simulated: float
    kind: str

    @property
    def difference(self) -> float:
        if TOLERANCES[self.kind][0] == "%":
            return (self.predicted - self.simulated) / self.simulated
        return self.predicted - self.simulated

    @property
    def within(self) -> bool:
        _, tolerance = TOLERANCES[self.kind]
        if math.isnan(self.predicted) and math.isnan(self.simulated):
            return self.kind in ABSENCE_AGREES
        return abs(self.difference) <= tolerance


def read_schematic(path: Path = SCHEMATIC_FILE) -> Schematic:
    """A copy of a sign-off run's spec/values.csv, whose first line is a comment naming the run."""
    path = Path(path)
    if not path.is_file():
        raise PredictError(f"{path}: no schematic figures; run make schematic-figures after signoff run")
    lines = path.read_text().splitlines()
    run = lines[0][1:].strip() if lines and lines[0].startswith("#") else ""
    if not run:
        raise PredictError(f"{path}: the first line must name the run")

    values: dict[tuple[str, tuple], float] = {}
    for where, line in csv_rows(path, lines, SCHEMATIC_COLUMNS, PredictError):
        try:
            value = float(line["value"])
        except ValueError:
            raise PredictError(f"{where}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise PredictError(f"{where}: value {line['value']!r} is not finite")
        if line["netlist"] != "schematic":
            raise PredictError(f"{where}: netlist {line['netlist']!r}, only schematic figures are compared")
        key = (line["row"], _place(line["where"], where))
        if key in values:
            raise PredictError(f"{where}: {line['row']} at {line['where']} is given twice")
        values[key] = value
    prints = [line[len(FINGERPRINT):].split()[0] for line in lines
              if line.startswith(FINGERPRINT) and line[len(FINGERPRINT):].split()]
    if len(prints) > 1:
        raise PredictError(f"{path}: more than one netlist fingerprint")
    return Schematic(run, values, prints[0] if prints else None)


def csv_rows(path: Path, lines: list[str], columns: tuple[str, ...], error: type[Exception]
             ) -> list[tuple[str, dict[str, str]]]:
    """Each data row of a committed figures file as text by column, with the place to name in a refusal.

    The header is read as a row of its own, so that rows longer or shorter than it are refused.
    """
    try:
        frame = pandas.read_csv(path, comment="#", header=None, dtype=str, keep_default_na=False)
    except (pandas.errors.ParserError, pandas.errors.EmptyDataError) as failure:
        raise error(f"{path}: unreadable: {failure}") from None
    if tuple(frame.iloc[0]) != columns:
        raise error(f"{path}: the header is not {','.join(columns)}")
    numbers = [number for number, line in enumerate(lines, start=1) if line.strip() and not line.startswith("#")]
    return [(f"{path}: line {numbers[index]}", dict(zip(columns, frame.iloc[index]))) for index in range(1, len(frame))]


def bench_parameters(design: VgaDesign, limits: str | Path = LIMITS_FILE) -> str:
    """The benches' parameters of a block record, with the step bench's run length from its predicted step at
    the specification's corners."""
    spec = sizing.read_spec(limits)
    return netlist.bench_params(design, sizing.cmstep_stop_s(design, spec, passives.load()))


def netlist_digest(design: VgaDesign, paths: list[Path], error: type[Exception], what: str) -> str:
    """Hash of the block's netlist, its bench parameters and the files that a run of it read."""
    digest = hashlib.sha256()
    digest.update(netlist.block_netlist(design).encode())
    digest.update(bench_parameters(design).encode())
    for path in paths:
        if not path.is_file():
            raise error(f"{path}: missing, so {what} cannot be fingerprinted")
        digest.update(path.read_bytes())
    return digest.hexdigest()


def fingerprint(design: VgaDesign, benches: Path | None = None, loop_source: Path | None = None) -> str:
    """Hash of the block's netlist, its bench parameters, the bench decks and the loop probes' source that the
    schematic figures ran on."""
    benches = BENCHES if benches is None else Path(benches)
    loop_source = LOOP_SOURCE if loop_source is None else Path(loop_source)
    return netlist_digest(design, [benches / name for name in SCHEMATIC_BENCHES] + [loop_source], PredictError,
                          "the schematic figures")


class ProbeLog(NamedTuple):
    """The name = number lines of a probe's command.log as written, whether it holds a comment line, and the
    command's own error line where its run gave no figure (for example no unity crossing)."""

    values: dict[str, str]
    commented: bool
    failure: str | None


def read_log(path: Path) -> ProbeLog:
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise PredictError(f"{path}: missing; run signoff run signoff/vga.toml first") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PredictError(f"{path}: unreadable: {error}") from None
    values: dict[str, str] = {}
    commented = False
    failed = [line.strip() for line in lines if line.startswith(FAILED_RUN)]
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or line.startswith(FAILED_RUN):
            continue
        if text.startswith("#"):
            commented = True
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name.isidentifier() or not LOG_NUMBER.fullmatch(value) \
                or not math.isfinite(float(value)):
            raise PredictError(f"{path}: line {number}: {line.strip()!r} is not name = number")
        if name in values:
            raise PredictError(f"{path}: line {number}: {name} is given twice")
        values[name] = value
    if failed and values:
        raise PredictError(f"{path}: the command failed ({failed[0]!r}) but printed figures")
    return ProbeLog(values, commented, failed[0] if failed else None)


def _run_place(folder: Path) -> tuple[str, int]:
    """The corner and setting of a probe run folder such as ss_hot_gset_24."""
    corner, _, setting = folder.name.rpartition("_gset_")
    if corner not in SCHEMATIC_CORNERS or setting not in {str(value) for value in sizing.SETTINGS}:
        raise PredictError(f"{folder}: cannot place the run folder; names are <corner>_gset_<setting> with "
                           f"the corners {', '.join(SCHEMATIC_CORNERS)} and the settings "
                           f"{', '.join(map(str, sizing.SETTINGS))}")
    return corner, int(setting)


def log_rows(run_folder: Path) -> list[str]:
    """Rows of the loop probe figures that are no sign-off row, from every corner's and setting's run folder."""
    rows = []
    for bench, figures in LOG_FIGURES.items():
        folder = Path(run_folder) / "spec" / bench
        if not folder.is_dir():
            raise PredictError(f"{folder}: missing; run signoff run signoff/vga.toml first")
        places = {}
        for entry in sorted(folder.iterdir()):
            if entry.is_dir():
                places[_run_place(entry)] = entry
        for corner in SCHEMATIC_CORNERS:
            for setting in sizing.SETTINGS:
                if (corner, setting) not in places:
                    raise PredictError(f"{folder}: no run folder {corner}_gset_{setting}")
                path = places[(corner, setting)] / LOG_NAME
                values, commented, failure = read_log(path)

                # Copy nothing from a run that gave no figure; the comparison shows it as none
                if failure:
                    continue
                for name, unit in figures.items():
                    if name in values:
                        rows.append(f"{bench}.{name},{corner} gset={setting},{values[name]},{unit},schematic")
                    elif name not in GAIN_MARGINS:
                        raise PredictError(f"{path}: no {name}")
                    elif not commented:
                        raise PredictError(f"{path}: no {name}, and no comment line that says why")
    return rows


def write_schematic(design: VgaDesign, run_folder: Path, out: Path, date: str) -> str:
    """Copy a sign-off run's schematic figures and its loop probe figures, with the run and the netlist's
    fingerprint in the header."""
    values, report = Path(run_folder) / "spec" / "values.csv", Path(run_folder) / "report.json"
    for path in (values, report):
        if not path.is_file():
            raise PredictError(f"{path}: missing; run signoff run signoff/vga.toml first")
    try:
        found = json.loads(report.read_text())
        version, verdict = found["version"], found["verdict"]
    except (ValueError, KeyError, TypeError):
        raise PredictError(f"{report}: no version and verdict") from None
    rows = log_rows(run_folder)
    text = "\n".join([
        f"# a signoff {version} run of signoff/vga.toml (verdict {verdict}) on the schematic of "
        f"designs/{design.name}.toml, {date}",
        f"{FINGERPRINT}{fingerprint(design)} copied from {values} and the loop and cmloop "
        f"{LOG_NAME} files by davga-sizer schematic-figures (make schematic-figures)",
        values.read_text().rstrip("\n")] + rows + [""])
    Path(out).write_text(text)
    read_schematic(Path(out))
    return text


def _simulated(schematic: Schematic, row: str, where: str, required: bool = True) -> float:
    try:
        return schematic.values[(row, _place(where, "compare"))]
    except KeyError:
        if not required:
            return math.nan
        raise PredictError(f"the schematic figures have no {row} at {where}") from None


def _predicted(value: model.Margin | model.GainMargin | float | str | None) -> float:
    """A predicted figure as a number, NaN where the model gives none."""
    if value is None or isinstance(value, str):
        return math.nan
    if isinstance(value, model.Margin):
        return value.degrees
    if isinstance(value, model.GainMargin):
        return value.decibels
    return float(value)


def compare_schematic(found: Prediction, schematic: Schematic) -> list[Comparison]:
    """Gain, bandwidth, supply current, headroom, loop figures and noise, predicted and simulated, at each
    sign-off corner."""
    if schematic.fingerprint is None:
        raise PredictError("the schematic figures name no netlist fingerprint; copy them with make schematic-figures")
    if schematic.fingerprint != fingerprint(found.design):
        raise PredictError("the schematic figures were run on another netlist or bench; run signoff run "
                           "signoff/vga.toml and make schematic-figures")
    rows = []
    for corner in SCHEMATIC_CORNERS:
        if corner not in found.figures:
            raise PredictError(f"the prediction has no corner {corner}")
        figure = found.figures[corner]
        for setting in sizing.SETTINGS:
            where = f"{corner} gset={setting}"
            rows.append(Comparison(f"gain_{setting}db", corner, f"{setting} dB", figure.gain_db[setting],
                                   _simulated(schematic, f"gain_{setting}db", where), "gain"))
        for setting in sizing.SETTINGS:
            where = f"{corner} gset={setting}"
            predicted = figure.bandwidth_mhz[setting]
            if predicted is None:
                raise PredictError(f"no predicted bandwidth at {corner}, {setting} dB")
            rows.append(Comparison("bandwidth", corner, f"{setting} dB", predicted,
                                   _simulated(schematic, "bandwidth", where), "bandwidth"))
        rows.append(Comparison("supply_current", corner, "1.8 V", figure.supply_ma,
                               _simulated(schematic, "supply_current", f"{corner} vdd=1.8"), "supply"))
        for device in HEADROOMS:
            rows.append(Comparison(f"headroom_{device}", corner, "", figure.op.headroom_mv[device],
                                   _simulated(schematic, f"headroom_{device}", corner), "headroom"))

        # Loop figures and noise, where either side may give none
        for row, kind, name in LOOP_ROWS:
            for setting in sizing.SETTINGS:
                predicted = getattr(figure, name)[setting]
                if kind == "gain_margin" and isinstance(predicted, str):
                    raise PredictError(f"the model gives no {name} at {corner}, {setting} dB: {predicted}")
                rows.append(Comparison(row, corner, f"{setting} dB", _predicted(predicted),
                                       _simulated(schematic, row, f"{corner} gset={setting}", required=False), kind))
        for row, kind, name in STEP_ROWS:
            for setting in sizing.SETTINGS:
                step = figure.cm_step[setting]
                rows.append(Comparison(row, corner, f"{setting} dB",
                                       math.nan if isinstance(step, str) else getattr(step, name),
                                       _simulated(schematic, row, f"{corner} gset={setting}", required=False), kind))
        rows.append(Comparison("noise_24db", corner, f"{NOISE_SETTING} dB", figure.noise_nv,
                               _simulated(schematic, "noise_24db", f"{corner} gset={NOISE_SETTING}", required=False),
                               "input_noise"))
    return rows


def _difference_text(item: Comparison) -> str:
    unit, _ = TOLERANCES[item.kind]
    if math.isnan(item.difference):
        return "none"
    if unit == "%":
        return f"{100 * item.difference:+.1f} %"
    if unit == "mV":
        return f"{round(item.difference) + 0:+d} mV"
    if unit == "points":
        return f"{item.difference:+.1f} points"
    return f"{item.difference:+.{DIGITS[item.kind]}f} {unit}"


def _value_text(value: float, kind: str) -> str:
    return "none" if math.isnan(value) else f"{value:.{DIGITS[kind]}f}"


def _tolerance_text(kind: str) -> str:
    unit, value = TOLERANCES[kind]
    return f"{100 * value:g} %" if unit == "%" else f"{value:g} {unit}"


def comparison_lines(comparisons: list[Comparison], run: str) -> list[str]:
    rows = [[item.figure, item.corner, item.setting or "own supply", UNITS[item.kind],
             _value_text(item.predicted, item.kind), _value_text(item.simulated, item.kind), _difference_text(item),
             _tolerance_text(item.kind), "yes" if item.within else "no"] for item in comparisons]
    misses = [item for item in comparisons if not item.within]
    lines = ["Prediction against the schematic", "--------------------------------", "",
             f"The schematic figures below come from {run}. Each headroom is the least over the device's "
             "instances, with VDSAT read from the tables at the simulated bias. The loop figures of the schematic "
             "come from the loop and cmloop probe benches, and each margin is the least over every crossing on "
             "either side. A figure that one side does not give is shown as none and counts as a miss, except a "
             "gain margin that neither side gives, because the phase then stays above −180° up to 10 GHz in both.",
             ""]
    lines += _table("Predicted and simulated figures of the schematic",
                    ["Row", "Corner", "Setting", "Unit", "Predicted", "Schematic", "Difference", "Tolerance",
                     "Within"], rows)
    if misses:
        lines += ["Misses: " + "; ".join(f"{item.figure} at {item.corner} {item.setting}".rstrip()
                                         + f" ({_difference_text(item)})" for item in misses) + ".", ""]
    else:
        lines += ["Every compared figure lies within its tolerance.", ""]
    return lines


def report(found: Prediction, speed: dict[str, float | str], schematic_lines: list[str] | None = None) -> str:
    design, block, spec = found.design, found.design.block, found.spec
    figures = found.figures
    corners = list(figures)
    lines = [
        "..",
        f"   Generated by {GENERATOR}; regenerate it rather than edit it.",
        "",
        "VGA sizing",
        "==========",
        "",
        "``davga-sizer size signoff/vga.limits.toml -o designs/vga.toml`` sizes the",
        "gm-boosted feedback VGA at ss, 1.62 V and 125 °C with high passives, and",
        "``davga-sizer predict designs/vga.toml`` computes every figure below from the",
        "record, the gm/ID tables, the passive data and the Pelgrom fit. Only the last",
        "comparison on this page holds figures from a simulation of the block. The",
        "crossings ss_cold, ff_hot, ss_low and ff_high are checked beside the three",
        "sign-off corners.",
        "",
        "Gain comes from the closed expression with β, G, κ, gL and the switch",
        "resistance, with R1h taken in parallel with MBST's output resistance and the",
        "source sense resistor. Bandwidth, noise and every phase and gain margin come",
        "from the small-signal half circuit, solved at each frequency. The main-loop",
        "margins are those of the return ratio of MOUT with the boosting loop closed,",
        "the boosting-loop margins those of MBST with R2 ended in AC ground, and the",
        "common-mode margins those of the MSNK gates.",
        "",
        "Design",
        "------",
        "",
    ]
    pair = design.pair
    out = block.out_fet
    def fet_row(label: str, fet, units: int, current: float) -> list[str]:
        return [label, fet.device, f"{fet.total_w_um * units:g}", f"{fet.l_um:g}",
                f"{fet.fingers * units} of {fet.w_um:g}", f"{current:g}"]

    device_rows = [
        ["MIN", pair.device, f"{pair.w_um:g}", f"{pair.l_um:g}", f"{pair.fingers} of {pair.finger_w_um:g}",
         f"{block.load_ua:g}"],
        fet_row("MLD", block.pmirror, block.pmirror_load, block.load_ua),
        fet_row("MBST", block.boost, 1, block.boost_ua),
        fet_row("MOUT", out, 1, block.boost_ua * block.k),
        fet_row("MTAIL", block.nmirror, block.nmirror_tail, block.tail_ua),
        fet_row("MSNK", block.sink, 1, block.boost_ua * block.k),
        fet_row("CMFB pair", block.cm_pair, 1, block.cm_tail_ua / 2),
        fet_row("tap switch", block.switch, 1, 0),
    ]
    lines += _table("Devices of one half (MTAIL and the CMFB pair are shared)",
                    ["Device", "Kind", "W (µm)", "L (µm)", "Fingers of W (µm)", "Current (µA)"], device_rows)
    typical = figures["tt"].op
    lines += [
        f"R1h is {block.r1h_units} ladder units ({typical.r1h:.0f} Ω at tt), k = {block.k}, and the input common "
        f"mode is {block.vcm_v:.2f} V. The unit is res_high_po of {block.unit.w_um:g}/{block.unit.l_um:g} µm "
        f"({typical.unit_ohm:.2f} Ω at tt, 27 °C). The taps, in quarter units from the output, are "
        f"{', '.join(str(tap) for tap in block.taps_quarters)} for 6, 12, 18 and 24 dB. Each sense resistor is "
        f"{block.sense_segments} segments of {block.sense.w_um:g}/{block.sense.l_um:g} µm "
        f"({typical.sense_ohm / 1e3:.0f} kΩ at tt). The bias is {block.bias_mode.replace('_', '-')}.",
        "",
    ]

    # Compensation bank and windows
    bank = block.comp
    unit_f = sizing.mim_f(passives.load(), record.Mim(bank.side_um, 1), spec.corner(sizing.SIZING_CORNER))
    lines += ["Compensation", "------------", "",
              f"Each d node holds a bank of {bank.units} MIM units of {bank.side_um:g} µm "
              f"({unit_f * 1e12:.3f} pF each at ss_hot, {bank.units * bank.side_um ** 2 * 2:.0f} µm² of MIM for "
              f"both nodes). Each unit's far plate is tied to vdd through its own pfet_01v8 of "
              f"{bank.switch.fingers} fingers of {bank.switch.w_um:g}/{bank.switch.l_um:g} µm, whose gate is a NOR "
              "of the gain pins that turn the unit on. A setting turns on the first units of the bank.", ""]
    cm_bank = block.cm_comp
    cm_unit_f = sizing.mim_f(passives.load(), record.Mim(cm_bank.side_um, 1), spec.corner(sizing.SIZING_CORNER))
    lines += [f"The MSNK gates hold a bank of {cm_bank.units} MIM units of {cm_bank.side_um:g} µm "
              f"({cm_unit_f * 1e12:.3f} pF each at ss_hot, {cm_bank.units * cm_bank.side_um ** 2:.0f} µm² of MIM). "
              f"Each unit's far plate is tied to vss through its own nfet_01v8 of {cm_bank.switch.fingers} "
              f"finger of {cm_bank.switch.w_um:g}/{cm_bank.switch.l_um:g} µm, whose gate is the inverted NOR of "
              "the gain pins that turn the unit on.", ""]
    rows = [[f"{setting} dB", f"g{setting}", str(bank.units_on(setting)), _pf(bank.units_on(setting) * unit_f),
             str(cm_bank.units_on(setting)), _pf(cm_bank.units_on(setting) * cm_unit_f)]
            for setting in sizing.SETTINGS]
    lines += _table("Units on at each setting", ["Setting", "Pin", "Units on at d", "At d, ss_hot (pF)",
                                                 "Units on at the MSNK gates", "At the gates, ss_hot (pF)"], rows)
    rows = [[window.name, _pf(window.low), _pf(window.high), _pf(window.chosen),
             "empty" if window.empty or window.high is None or window.low is None else "open", window.note]
            for window in found.windows]
    lines += ["The lower bound of each setting's window is the least capacitance at d for which both the "
              "main-loop and the boosting-loop margins and the predicted peaking hold at every corner and crossing, "
              "searched upward from none in 0.5 pF steps. A lower bound of 0.00 means that the setting holds with "
              "no unit on. The upper bound is the largest capacitance that keeps that setting's bandwidth at "
              "ss_hot above the bar. The planned bars (60°, 15 MHz) are tried first and the limits (55°, 10 MHz) "
              "where the plan leaves the window empty. The peaking bar is 1 dB in both. A window at the MSNK "
              "gates is searched in whole units. Its lower bound is the least count whose common-mode margin, "
              "step overshoot and crossover (held under a third of the sense pole) hold at every corner and "
              "crossing, and its upper bound the largest count from there on whose predicted settling holds at "
              f"every corner and crossing. Its planned bars are {sizing.PLANNED['pm_deg']:g}°, "
              f"{sizing.PLANNED_CM['overshoot_pct']:g} % and {sizing.PLANNED_CM['settle_ns']:g} ns, and its limits "
              f"{sizing.PM_CM_DEG:g}°, {sizing.OVERSHOOT_PCT:g} % and {sizing.SETTLE_NS:g} ns. Values are at "
              "ss_hot.", ""]
    lines += _table("Windows (pF)", ["Capacitor", "Lower bound", "Upper bound", "Drawn", "Window", "Note"], rows)

    # Gain and bandwidth
    for title, key in (("Gain (dB)", "gain"), ("Gain error (dB)", "error"), ("−3 dB bandwidth (MHz)", "bandwidth"),
                       ("Main-loop phase margin (degrees)", "pm_main"),
                       ("Boosting-loop phase margin (degrees)", "pm_boost"),
                       ("Common-mode phase margin (degrees)", "pm_cm"),
                       ("Phase margin at MIN's drain, both loops broken (degrees)", "pm_whole"),
                       ("Main-loop gain margin (dB)", "gm_main"),
                       ("Boosting-loop gain margin (dB)", "gm_boost"),
                       ("Gain margin at MIN's drain (dB)", "gm_whole"),
                       ("Peaking above the 100 kHz gain (dB)", "peaking"),
                       ("Bank switch zero over the highest crossover", "zero"),
                       ("Common-mode gain margin (dB)", "gm_cm"),
                       ("Boosting-loop gain at 100 kHz", "boost"),
                       ("Common-mode loop gain at 1 kHz", "cm_gain")):
        rows = []
        for name in corners:
            figure = figures[name]
            cells = []
            for setting in sizing.SETTINGS:
                if key == "gain":
                    cells.append(f"{figure.gain_db[setting]:.3f}")
                elif key == "error":
                    cells.append(f"{figure.error_db(setting):+.3f}")
                elif key == "bandwidth":
                    cells.append(_number(figure.bandwidth_mhz[setting], 1))
                elif key == "boost":
                    cells.append(f"{figure.boost_gain_100k[setting]:.1f}")
                elif key == "cm_gain":
                    cells.append(f"{figure.cm_gain_1k[setting]:.2f}")
                elif key == "peaking":
                    cells.append(f"{figure.peaking_db[setting]:.2f}")
                elif key == "zero":
                    ratio = figure.switch_zero_ratio[setting]
                    cells.append("no unit on" if ratio is None else f"{ratio:.1f}")
                elif key.startswith("gm_"):
                    cells.append(_gain_margin_text(getattr(figure, key)[setting]))
                else:
                    cells.append(_margin_text(getattr(figure, key)[setting]))
            rows.append([name] + cells)
        lines += _table(title, ["Corner", "6 dB", "12 dB", "18 dB", "24 dB"], rows)
    gain_rows = [spec.rows[f"gain_{setting}db"] for setting in sizing.SETTINGS]
    worst = {setting: sizing.worst({name: abs(figures[name].error_db(setting)) for name in corners}, largest=True)
             for setting in sizing.SETTINGS}
    lines += [
        "The gain limits are " + ", ".join(f"{row.low:g} to {row.high:g} dB" for row in gain_rows) + ", a margin of "
        "0.5 dB, of which the plan budgets 0.35 dB. The largest errors over the corners and crossings are "
        + ", ".join(f"{worst[setting][1]:.3f} dB at {setting} dB ({worst[setting][0]})" for setting in sizing.SETTINGS)
        + ". The taps round within " + ", ".join(f"{found.rounding_db[setting]:.3f}" for setting in sizing.SETTINGS)
        + " dB of the best fractional tap, against 0.05 dB. "
        f"The bandwidth limit is {spec.rows['bandwidth'].low:g} MHz (plan 15 MHz), and both loop limits are "
        f"{spec.rows['pm_main'].low:g}° (plan 60°, common mode 55°).", "",
        "A gain margin of none means that the phase of the return ratio stays above −180° up to 10 GHz. The "
        "gain margins and the common-mode loop gain come from a sweep that starts at 1 kHz, and the phase "
        "margins from its part above 10 kHz. The peaking is the largest gain of the closed-loop response "
        "above its gain at 100 kHz, held to 1 dB. The margin at MIN's drain breaks both loops at once, and "
        "it, not the main-loop margin, sets how far the closed loop peaks. The bank switch's zero, "
        "1/(2π·Ron·Cunit), is held to at least ten times the highest crossover of the main, boosting and "
        "whole loops.", ""]

    # Per corner
    rows = []
    for name in corners:
        figure = figures[name]
        headroom = figure.op.headroom_mv
        rows.append([name, f"{figure.noise_nv:.2f}", f"{figure.supply_ma:.3f}", f"{headroom['min']:.0f}",
                     f"{headroom['mld']:.0f}", f"{headroom['tail']:.0f}", f"{headroom['snk']:.0f}",
                     f"{headroom['cmfb']:.0f}", f"{figure.gm_in_ms:.3f}", f"{figure.floor.ratio:.2f}"])
    lines += _table("Figures at each corner",
                    ["Corner", "Noise at 100 kHz, 24 dB (nV/√Hz)", "Supply at 1.8 V (mA)", "MIN headroom (mV)",
                     "MLD headroom (mV)", "MTAIL headroom (mV)", "MSNK headroom (mV)", "CMFB pair headroom (mV)",
                     "gm of MIN (mS)", "Swing floor ratio"], rows)
    least_bandwidth = sizing.worst({f"{name} at {setting} dB": figures[name].bandwidth_mhz[setting] or 0.0
                                    for name in corners for setting in sizing.SETTINGS}, largest=False)
    least_floor = sizing.worst({name: figures[name].floor.ratio for name in corners}, largest=False)
    least_headroom = sizing.worst({f"{device.upper()} at {name}": figures[name].op.headroom_mv[device]
                                   for name in corners for device in HEADROOMS}, largest=False)
    lines += [
        f"The least bandwidth is {least_bandwidth[1]:.1f} MHz ({least_bandwidth[0]}), the least headroom "
        f"{least_headroom[1]:.0f} mV ({least_headroom[0]}), and the least swing floor ratio {least_floor[1]:.2f} "
        f"({least_floor[0]}, where tail/2 − Ib1 with the mirror error is least against its need).", "",
        f"Noise is held to {spec.rows['noise_24db'].high:g} nV/√Hz (plan 20), supply current to "
        f"{spec.rows['supply_current'].high:g} mA (plan 0.9), each headroom to 100 mV of VDS over VDSAT, and the "
        "swing floor to 1.5 times the MBST and MOUT currents that a 1 Vpp output at 6 dB needs, with the tail and "
        "load mirrors 3 sigma apart and off by their systematic error.", ""]
    parts = figures[sizing.SIZING_CORNER].noise_parts
    lines += _table("Noise contributions at ss_hot, 24 dB (nV/√Hz, differential, input-referred)",
                    ["Source"] + list(parts), [["ss_hot"] + [f"{value:.2f}" for value in parts.values()]])
    lines += common_mode_lines(found)
    sigma = ", ".join(f"{found.gain_sigma_db[setting]:.3f} dB at {setting} dB" for setting in sizing.SETTINGS)
    lines += [
        "Yield",
        "-----",
        "",
        f"The estimated share of mismatch samples at ss_hot that meet every gain row and the bandwidth row is "
        f"{found.yield_share:.4f} (limit {spec.rows['mc_yield'].low:g}). The spread of the differential gain from "
        f"the ladder and R1 units, from the fitted unit spread, is {sigma}. The settings are taken as independent "
        "and the transistors' mismatch is left out of the gain, because feedback holds it to a few thousandths of "
        "a dB.",
        "",
    ]

    # Shortfalls
    lines += ["Shortfalls", "----------", ""]
    if found.shortfalls:
        rows = [[item.row, item.corner, item.figure, item.planned, item.limit, "yes" if item.misses_limit else "no"]
                for item in found.shortfalls]
        lines += _table("Rows that miss their planned margin or their limit",
                        ["Row", "Where", "Figure", "Planned", "Limit", "Limit missed"], rows)
    else:
        lines += ["Every row meets its planned margin at every corner and crossing.", ""]

    clamped = sorted({note.split(" V is read at")[0] for figure in figures.values()
                      for note in figure.op.clamped})
    if clamped:
        lines += [f"Some biases lie past the tables' axes and are read at the edge: {', '.join(clamped)}.", ""]

    lines += schematic_lines or []

    lines += [
        "Speed",
        "-----",
        "",
        f"On this machine ({speed['cores']:.0f} cores, one used), ``make benchmark`` timed "
        f"``davga-sizer size`` at {speed['size_s']:.1f} s and ``davga-sizer predict`` at {speed['predict_s']:.1f} s, "
        f"the median of {speed['runs']:.0f} runs each. The same run timed the reference revision "
        f"{speed['reference']}, in turn with these runs, at {speed['reference_size_s']:.1f} s and "
        f"{speed['reference_predict_s']:.1f} s. One sizing evaluates {speed['corner_evaluations']:.0f} "
        f"operating points at a corner or crossing, and one prediction {speed['setting_evaluations']:.0f} "
        "settings at a corner or crossing.",
        "",
    ]
    return "\n".join(lines)


def common_mode_lines(found: Prediction) -> list[str]:
    """The common-mode loop at every corner and setting, with the predicted step of the step bench."""
    figures = found.figures
    poles = ", ".join(f"{figure.sense_pole_mhz:.1f} MHz at {name}" for name, figure in figures.items())
    lines = ["Common-mode loop", "----------------", "",
             "The error amplifier is a PMOS pair with an NMOS mirror load, and its output drives the MSNK gates and "
             "their bank. The sense resistors carry no capacitors, so their only pole is that of each resistor "
             f"pair against the capacitance at its midpoint (the CMFB pair's gate, the resistors' own body and "
             f"the wiring): {poles}. It is held at least {sizing.SENSE_POLE_RATIO:g} times above the loop's "
             "crossover at every setting.", "",
             "The step below is the model's answer to the step bench: 10 µA into each output at once, solved in "
             "time from the same half circuit, with its ladder, banks and nodes drawn out, and measured as the "
             "bench's post script measures it, to 1 % of the peak excursion around the final value of the DC "
             "solution. The slowest time constant is that of the slowest pole of the half circuit, and the step "
             "bench runs for at least five of it.", ""]
    rows = []
    for name, figure in figures.items():
        for setting in sizing.SETTINGS:
            margin, step = figure.pm_cm[setting], figure.cm_step[setting]
            crossing = "none" if isinstance(margin, str) else f"{margin.crossing_hz / 1e6:.2f}"
            if isinstance(step, str):
                cells = [step, "", "", ""]
            else:
                cells = [f"{step.settle_ns:.0f}", f"{step.overshoot_pct:.1f}", f"{step.peak_mv:.2f}",
                         f"{step.slowest_ns:.0f}"]
            rows.append([name, f"{setting} dB", f"{figure.cm_gain_1k[setting]:.1f}", _margin_text(margin), crossing]
                        + cells)
    lines += _table("Common-mode loop and step",
                    ["Corner", "Setting", "Loop gain at 1 kHz", "Margin (deg)", "Crossover (MHz)", "Settling (ns)",
                     "Overshoot (%)", "Kick (mV)", "Slowest time constant (ns)"], rows)
    return lines


def summary(found: Prediction) -> list[str]:
    lines = []
    for name, figure in found.figures.items():
        errors = " ".join(f"{figure.error_db(setting):+.3f}" for setting in sizing.SETTINGS)
        bandwidth = " ".join(_number(figure.bandwidth_mhz[setting], 1) for setting in sizing.SETTINGS)
        pm = min((margin.degrees for margins in (figure.pm_main, figure.pm_boost, figure.pm_cm)
                  for margin in margins.values() if not isinstance(margin, str)), default=math.nan)
        lines.append(f"{name:8s} error {errors} dB, bandwidth {bandwidth} MHz, noise {figure.noise_nv:.2f} nV/rtHz, "
                     f"supply {figure.supply_ma:.3f} mA, least margin {pm:.1f} deg, least headroom "
                     f"{min(figure.op.headroom_mv.values()):.0f} mV")
    for name, figure in found.figures.items():
        least = []
        for label, margins in (("main", figure.pm_main), ("boosting", figure.pm_boost), ("common mode", figure.pm_cm)):
            values = [(margin.degrees, setting) for setting, margin in margins.items() if not isinstance(margin, str)]
            none = [setting for setting, margin in margins.items() if isinstance(margin, str)]
            text = f"{label} {min(values)[0]:.1f} deg at {min(values)[1]} dB" if values else f"{label} none"
            if none:
                text += f" (no crossing at {', '.join(f'{setting} dB' for setting in none)})"
            least.append(text)
        peak = max((value, setting) for setting, value in figure.peaking_db.items())
        lines.append(f"{name:8s} least margins: {'; '.join(least)}; peaking at most {peak[0]:.2f} dB at {peak[1]} dB")
    lines.append(f"yield estimate at {sizing.SIZING_CORNER}: {found.yield_share:.4f}")
    for window in found.windows:
        lines.append(f"window {window.name}: {_pf(window.low)} to {_pf(window.high)} pF, drawn {_pf(window.chosen)} pF")
    return lines + sizing.shortfall_lines(found.shortfalls)
