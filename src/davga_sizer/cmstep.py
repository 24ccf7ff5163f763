"""Output common mode after a current step"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BAND = 0.01
OP_FILE = "cmstep_op.txt"
TRAN_FILE = "cmstep_tran.txt"

# ngspice puts the op plot's scale, the circuit's first node, ahead of the named vectors.
# In the bench that is vdd.
OP_COLUMNS = ["vdd", "v(outp)", "v(outn)"]
TRAN_COLUMNS = ["time", "v(outp)", "v(outn)", "v(mark)"]


class CmstepError(ValueError):
    """A waveform of the common-mode step bench is missing, can't be read or can't be measured."""


@dataclass(frozen=True)
class Step:
    """Settling of the output common mode.

    peak_v is the largest excursion from the final value, with the sign of the kick, and final_v the
    common mode of the operating point with the step applied.
    """

    settle_s: float
    overshoot_pct: float
    peak_v: float
    final_v: float


def _table(path: Path, columns: list[str]) -> np.ndarray:
    """Rows of a wrdata file written with wr_vecnames and wr_singlescale, every value finite."""
    path = Path(path)
    if not path.is_file():
        raise CmstepError(f"{path} is missing")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CmstepError(f"{path} is unreadable: {error}") from None
    if not "".join(lines).strip():
        raise CmstepError(f"{path} is empty")

    header = lines[0].split()
    if header != columns:
        raise CmstepError(f"{path} has the columns {' '.join(header)}, not {' '.join(columns)}")
    if not any(line.strip() for line in lines[1:]):
        raise CmstepError(f"{path} holds no rows")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as failure:
        raise CmstepError(f"{path} holds a line that is not {len(columns)} numbers: {failure}") from None
    if data.shape[1] != len(columns):
        raise CmstepError(f"{path} holds a line that is not {len(columns)} numbers but {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise CmstepError(f"{path} holds a value that is not finite")
    return data


def read_op(path: Path) -> tuple[float, float]:
    """outp and outn of the operating point with the step applied."""
    data = _table(path, OP_COLUMNS)
    if data.shape[0] != 1:
        raise CmstepError(f"{path} holds {data.shape[0]} rows, not one operating point")
    return float(data[0, 1]), float(data[0, 2])


def read_tran(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """Time, outp, outn and the step marker of the transient."""
    data = _table(path, TRAN_COLUMNS)
    if data.shape[0] < 2:
        raise CmstepError(f"{path} holds a single row, at least 2 are needed")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CmstepError(f"{path} has a time column that does not rise")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def _crossing(time: np.ndarray, mark: np.ndarray, level: float) -> float:
    above = np.flatnonzero(mark >= level)
    if above.size == 0:
        raise CmstepError(f"the step marker never reaches {level:g} V")
    index = int(above[0])
    if index == 0:
        raise CmstepError(f"the step marker is already at {mark[0]:g} V at the first sample")
    fraction = (level - mark[index - 1]) / (mark[index] - mark[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def step_time(time: np.ndarray, mark: np.ndarray) -> float:
    """Start of the marker's ramp from 0 V to 1 V.

    The start is the first 50 % crossing less half the rise, and half the rise is the time from the
    25 % crossing to the 75 % crossing. Each crossing is interpolated between samples, so the start
    of a linear ramp is exact also when it falls between samples.
    """
    time = np.asarray(time, dtype=float)
    mark = np.asarray(mark, dtype=float)
    quarter, half, three_quarters = (_crossing(time, mark, level) for level in (0.25, 0.5, 0.75))
    return half - (three_quarters - quarter)


def measure(time: np.ndarray, cm: np.ndarray, final: float, start: float, band: float = BAND) -> Step:
    """Settling time, overshoot and peak excursion of cm about final from start on.

    The settling time runs from start to the last entry into the band, which is band times the peak
    excursion either side of final, interpolated between samples. A run whose last sample lies outside
    the band is refused.
    """
    time = np.asarray(time, dtype=float)
    cm = np.asarray(cm, dtype=float)
    if time.ndim != 1 or cm.shape != time.shape or time.size < 2:
        raise CmstepError(f"{cm.shape} common-mode samples for {time.shape} times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(cm)) and np.isfinite(final) and np.isfinite(start)):
        raise CmstepError("the waveform, final value or step time is not finite")
    if np.any(np.diff(time) <= 0):
        raise CmstepError("the time does not rise")
    if not 0 < band < 1:
        raise CmstepError(f"a band of {band:g} of the peak excursion")
    if not time[0] <= start < time[-1]:
        raise CmstepError(f"the step at {start * 1e9:.3f} ns lies outside the run, "
                          f"{time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns")

    # Window from the step on, starting with a sample at the step itself
    after = time > start
    error = np.concatenate(([np.interp(start, time, cm)], cm[after])) - final
    time = np.concatenate(([start], time[after]))

    # Peak excursion and the sign of the kick
    peak_index = int(np.argmax(np.abs(error)))
    peak = float(error[peak_index])
    if peak == 0:
        raise CmstepError("the common mode never leaves its final value after the step")
    limit = band * abs(peak)

    # Refuse a run that ends outside the band
    outside = np.flatnonzero(np.abs(error) > limit)
    last = int(outside[-1])
    if last == error.size - 1:
        raise CmstepError(f"the common mode is still {100 * abs(error[-1]) / abs(peak):.2f} % of the peak "
                          f"excursion from its final value at the last sample, {time[-1] * 1e9:.1f} ns, "
                          f"outside the {100 * band:g} % band")

    # Last entry into the band, between the last sample outside and the next
    edge = np.sign(error[last]) * limit
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    entry = time[last] + fraction * (time[last + 1] - time[last])

    # Largest swing past the final value on the far side from the kick
    beyond = -np.sign(peak) * error[peak_index:]
    overshoot = max(0.0, float(np.max(beyond))) / abs(peak)

    return Step(float(entry - start), 100 * overshoot, peak, float(final))


def main(folder: Path) -> int:
    folder = Path(folder)
    try:
        # Final value from the operating point with the step applied
        outp, outn = read_op(folder / OP_FILE)
        final = (outp + outn) / 2

        # Step time from the marker, then the common mode of the run
        time, run_outp, run_outn, mark = read_tran(folder / TRAN_FILE)
        start = step_time(time, mark)
        step = measure(time, (run_outp + run_outn) / 2, final, start)
    except CmstepError as failure:
        print(f"cmstep: {failure}", file=sys.stderr)
        return 1

    print(f"cm_settle_ns = {step.settle_s * 1e9:.2f}")
    print(f"cm_overshoot_pct = {step.overshoot_pct:.2f}")
    print(f"cm_peak_mv = {step.peak_v * 1e3:.4f}")
    print(f"cm_final_mv = {step.final_v * 1e3:.3f}")
    return 0
