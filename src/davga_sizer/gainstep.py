"""Gain change while running"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from davga_sizer import predict
from davga_sizer.record import VgaDesign

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "gainstep.sp"
SCRIPT = ROOT / "benches" / "gainstep_settle.py"
FIGURES_FILE = ROOT / "data" / "gainstep_vga.csv"
CONFIG = "signoff/vga_gainstep.toml"
GENERATOR = "davga-sizer gainstep-figures (make gainstep)"
FINGERPRINT = "# netlist sha256:"
COLUMNS = ("corner", "process", "vdd", "temp_c", "figure", "value", "unit")

# Runs as label, signoff corner and further signoff sim arguments
CORNERS = (
    ("tt", "tt", ()),
    ("ss_hot", "ss_hot", ()),
    ("ff_cold", "ff_cold", ()),
    ("ss_cold", "ss_hot", ("--at", "temp=-40")),
)

# signoff sim names a run folder after its corner and each --at value, the value written as a float
FOLDERS = {"tt": "tt", "ss_hot": "ss_hot", "ff_cold": "ff_cold", "ss_cold": "ss_hot_temp_-40.0"}

FIGURES = {
    "gainstep_up_settle_ns": "ns",
    "gainstep_up_error_mv": "mV",
    "gainstep_up_cm_mv": "mV",
    "gainstep_down_settle_ns": "ns",
    "gainstep_down_error_mv": "mV",
    "gainstep_down_cm_mv": "mV",
}
WINDOWS = {"up": "6 dB to 24 dB", "down": "24 dB to 6 dB"}

FIGURE_LINE = re.compile(r"(gainstep_\w+)\s*=\s*(\S*)")
UNSETTLED = re.compile(r"gainstep: the (up|down) change is still outside")
RUN_LINE = re.compile(r"\* run at (\w+), (\S+) V, (\S+) C\b")
VERSION_LINE = re.compile(r"signoff (\d\S*)")
VERSION_FILE = "signoff_version.txt"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class GainstepError(ValueError):
    """The gain-change figures cannot be collected, written or read."""


@dataclass(frozen=True)
class Row:
    corner: str
    process: str
    vdd: float
    temp_c: float
    figure: str
    value: float
    unit: str


@dataclass(frozen=True)
class Figures:
    run: str
    fingerprint: str
    rows: list[Row]


def fingerprint(design: VgaDesign, bench: Path = BENCH, script: Path = SCRIPT) -> str:
    return predict.netlist_digest(design, [Path(bench), Path(script)], GainstepError, "the gain-change figures")


def _number(text: str, where: str) -> float:
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise GainstepError(f"{where}: {text!r} is not a number")
    return float(text)


def _read_text(path: Path, corner: str, what: str) -> str:
    try:
        return path.read_text()
    except FileNotFoundError:
        raise GainstepError(f"{corner}: {path} is missing, so {what} cannot be read; run make gainstep") from None
    except (OSError, UnicodeDecodeError) as error:
        raise GainstepError(f"{corner}: {path} is unreadable: {error}") from None


def _conditions(path: Path, corner: str) -> tuple[str, float, float]:
    """Process, supply and temperature from the title line that signoff gives each run.sp."""
    lines = _read_text(path, corner, "its process, supply and temperature").splitlines()
    found = RUN_LINE.match(lines[0]) if lines else None
    if found is None:
        raise GainstepError(f"{corner}: {path} does not begin with '* run at PROCESS, VDD V, TEMP C'")
    process, vdd, temp = found.groups()
    return process, _number(vdd, f"{corner}: {path} supply"), _number(temp, f"{corner}: {path} temperature")


def _post_figures(path: Path, corner: str) -> dict[str, float]:
    values: dict[str, float] = {}
    unsettled = []
    for number, line in enumerate(_read_text(path, corner, "its figures").splitlines(), start=1):
        text = line.strip()
        where = f"{corner}: {path} line {number}"
        if not text:
            continue

        # Note a window that never settled, then read the rest
        window = UNSETTLED.match(text)
        if window:
            unsettled.append(window.group(1))
            continue
        found = FIGURE_LINE.fullmatch(text)
        if found is None and text.startswith("gainstep:"):
            raise GainstepError(f"{where}: the post script failed: {text}")
        if found is None:
            raise GainstepError(f"{where}: {text!r} is not a figure line")
        name, value = found.groups()
        if name not in FIGURES:
            raise GainstepError(f"{where}: {name} is not a gain-change figure")
        if name in values:
            raise GainstepError(f"{where}: {name} is given twice")
        values[name] = _number(value, f"{where}: {name}")

    # Refuse a window that did not settle before looking for missing figures
    if unsettled:
        label = unsettled[0]
        raise GainstepError(f"{corner}: the {label} window did not settle ({WINDOWS[label]}), so "
                            f"{path} holds no gainstep_{label}_settle_ns")
    for name in FIGURES:
        if name not in values:
            raise GainstepError(f"{corner}: {path} holds no {name}")
    return values


def run_folder(run_root: Path, label: str) -> Path:
    return Path(run_root) / label / "spec" / "gainstep" / FOLDERS[label]


def collect(run_root: Path) -> list[Row]:
    rows = []
    for label, _, _ in CORNERS:
        folder = run_folder(run_root, label)
        if not folder.is_dir():
            raise GainstepError(f"{label}: {folder} is missing; run make gainstep")
        process, vdd, temp = _conditions(folder / "run.sp", label)
        values = _post_figures(folder / "post.log", label)
        rows += [Row(label, process, vdd, temp, name, values[name], unit) for name, unit in FIGURES.items()]
    return rows


def signoff_version(run_root: Path) -> str:
    """The version that make gainstep took from signoff --version before its runs."""
    path = Path(run_root) / VERSION_FILE
    found = VERSION_LINE.fullmatch(_read_text(path, "signoff", "the signoff version").strip())
    if found is None:
        raise GainstepError(f"{path}: does not read 'signoff VERSION'")
    return found.group(1)


def _runs_text() -> str:
    return ", ".join(label if not extra else f"{label} ({corner} with {' '.join(extra)})"
                     for label, corner, extra in CORNERS)


def write(path: Path, rows: list[Row], design: VgaDesign, date: str, version: str) -> str:
    lines = [
        f"# signoff {version} sim of {CONFIG} bench gainstep on the schematic of designs/{design.name}.toml "
        f"at {_runs_text()}, {date}",
        f"{FINGERPRINT}{fingerprint(design)} written by {GENERATOR}",
        ",".join(COLUMNS),
    ]
    lines += [f"{row.corner},{row.process},{row.vdd!r},{row.temp_c!r},{row.figure},{row.value!r},{row.unit}"
              for row in rows]
    text = "\n".join(lines) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    read(path)
    return text


def read(path: Path = FIGURES_FILE) -> Figures:
    path = Path(path)
    if not path.is_file():
        raise GainstepError(f"{path}: no gain-change figures; run make gainstep")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise GainstepError(f"{path}: unreadable: {error}") from None
    if len(lines) < 2 or not lines[0].startswith("# ") or not lines[1].startswith(FINGERPRINT):
        raise GainstepError(f"{path}: the first two lines must name the run and the netlist fingerprint")
    run = lines[0][2:].strip()
    prints = lines[1][len(FINGERPRINT):].split()
    if not run or not prints or not re.fullmatch(r"[0-9a-f]{64}", prints[0]):
        raise GainstepError(f"{path}: the first two lines must name the run and the netlist fingerprint")

    rows = []
    seen = set()
    for where, line in predict.csv_rows(path, lines, COLUMNS, GainstepError):
        if line["corner"] not in FOLDERS:
            raise GainstepError(f"{where}: corner {line['corner']!r} is not one of {', '.join(FOLDERS)}")
        if FIGURES.get(line["figure"]) != line["unit"]:
            raise GainstepError(f"{where}: {line['figure']!r} in {line['unit']!r} is not a gain-change figure")
        key = (line["corner"], line["figure"])
        if key in seen:
            raise GainstepError(f"{where}: {line['figure']} at {line['corner']} is given twice")
        seen.add(key)
        rows.append(Row(line["corner"], line["process"], _number(line["vdd"], f"{where}: vdd"),
                        _number(line["temp_c"], f"{where}: temp_c"), line["figure"],
                        _number(line["value"], f"{where}: value"), line["unit"]))
    for label, _, _ in CORNERS:
        for name in FIGURES:
            if (label, name) not in seen:
                raise GainstepError(f"{path}: no {name} at {label}")
    return Figures(run, prints[0], rows)


def report_lines(path: Path, design: VgaDesign) -> list[str]:
    found = read(path)
    if found.fingerprint != fingerprint(design):
        raise GainstepError(f"{path}: the figures were run on another netlist or bench; run make gainstep")
    values = {(row.corner, row.figure): row for row in found.rows}
    lines = ["Gain change while running", "-------------------------", "",
             f"The figures below come from a {found.run}. In each run the gain pins are switched from 6 dB to "
             "24 dB at 3 µs and back at 6 µs under a 1 MHz tone of 15.6 mV a side, with a 1 pF differential load. "
             "Each change is compared with a run held at its new setting. The settling time is the time until "
             "the differential output stays within 1 % of that run's tone amplitude, and the error and common "
             "mode are the largest differential and common-mode departures from it.", "",
             ".. list-table:: Settling after a gain change",
             "   :header-rows: 1", ""]
    header = ["Corner", "Up settle (ns)", "Up error (mV)", "Up common mode (mV)", "Down settle (ns)",
              "Down error (mV)", "Down common mode (mV)"]
    table = [header]
    for label, _, _ in CORNERS:
        first = values[(label, "gainstep_up_settle_ns")]
        cells = [f"{label} ({first.process}, {first.vdd:g} V, {first.temp_c:g} °C)"]
        for name, unit in FIGURES.items():
            cells.append(f"{values[(label, name)].value:.{1 if unit == 'ns' else 2}f}")
        table.append(cells)
    for cells in table:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]
