# Output settling after a gain change
import os
import sys
from pathlib import Path

import numpy as np

BAND = 0.01
HOLD_S = 200e-9
OUTPUTS = ["v(outp)", "v(outn)"]
PINS = ["v(g6)", "v(g12)", "v(g18)", "v(g24)"]


class GainstepError(RuntimeError):
    """A waveform of the gain-step bench is missing or can't be read."""


def read_waveform(path: Path, names: list[str]) -> tuple[np.ndarray, np.ndarray]:
    """Time and the named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        raise GainstepError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise GainstepError(f"{path} is empty")
    header = lines[0].split()
    if header != ["time"] + names:
        raise GainstepError(f"{path} has the columns {' '.join(header)}, not time {' '.join(names)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as failure:
        raise GainstepError(f"{path} holds a line that is not {len(header)} numbers: {failure}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise GainstepError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise GainstepError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise GainstepError(f"{path} has a time column that does not rise")
    return data[:, 0], data[:, 1:]


def changes(time: np.ndarray, pins: np.ndarray) -> list[float]:
    """Times at which the gain pins start to move, each the last sample at the old setting."""
    swing = float(np.max(pins) - np.min(pins))
    if swing <= 0:
        return []
    moving = np.any(np.abs(np.diff(pins, axis=0)) > 0.01 * swing, axis=1)
    starts = np.flatnonzero(moving & ~np.concatenate(([False], moving[:-1])))
    return [float(time[index]) for index in starts]


def step_figures(time: np.ndarray, stepped: np.ndarray, reference: np.ndarray, change: float,
                 band: float, end: float | None = None, hold: float = HOLD_S) -> dict[str, float | None]:
    """Settling time, differential error and common-mode excursion from change to end.

    stepped and reference hold outp and outn as columns on the same time grid. The band is a
    fraction of the reference's differential tone amplitude in the window. The settling time is
    None when the output lies outside the band within hold of the window's end.
    """
    time = np.asarray(time, dtype=float)
    stepped = np.asarray(stepped, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if stepped.shape != (time.size, 2) or reference.shape != (time.size, 2):
        raise GainstepError(f"outputs of shape {stepped.shape} and {reference.shape} for {time.size} samples")
    if end is None:
        end = float(time[-1])

    # Window from the change to its end
    window = (time >= change) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise GainstepError(f"no samples between {change:.4g} s and {end:.4g} s")
    time = time[window]
    step_diff = stepped[window, 0] - stepped[window, 1]
    reference_diff = reference[window, 0] - reference[window, 1]
    step_cm = (stepped[window, 0] + stepped[window, 1]) / 2
    reference_cm = (reference[window, 0] + reference[window, 1]) / 2

    # Band about the reference's differential output
    amplitude = (np.max(reference_diff) - np.min(reference_diff)) / 2
    if amplitude <= 0:
        raise GainstepError("the reference run's differential output carries no tone")
    error = np.abs(step_diff - reference_diff)
    outside = np.flatnonzero(error > band * amplitude)

    # Last entry into the band, if it comes early enough to be held
    if outside.size == 0:
        settle = 0.0
    elif time[outside[-1]] >= end - hold:
        settle = None
    else:
        settle = float(time[outside[-1] + 1] - change)

    return {
        "settle_ns": None if settle is None else settle * 1e9,
        "error_mv": float(np.max(error)) * 1e3,
        "cm_mv": float(np.max(np.abs(step_cm - reference_cm))) * 1e3,
    }


def main(folder: Path) -> int:
    try:
        # Read the stepped run and both reference runs
        time, step_columns = read_waveform(folder / "gainstep_step.txt", OUTPUTS + PINS)
        to_time, to_outputs = read_waveform(folder / "gainstep_to.txt", OUTPUTS)
        from_time, from_outputs = read_waveform(folder / "gainstep_from.txt", OUTPUTS)
        step_outputs, pins = step_columns[:, :2], step_columns[:, 2:]
        tolerance = 1e-3 * float(np.min(np.diff(time)))
        for name, other in (("gainstep_to.txt", to_time), ("gainstep_from.txt", from_time)):
            if other.shape != time.shape or not np.allclose(other, time, rtol=0, atol=tolerance):
                raise GainstepError(f"{name} is not on the time grid of gainstep_step.txt")

        # Find the change up and the change back
        found = changes(time, pins)
        if len(found) != 2:
            raise GainstepError(f"the gain pins of gainstep_step.txt change {len(found)} times, not twice")
        up, down = found

        # Judge each window against the run held at its new setting
        windows = [("up", step_figures(time, step_outputs, to_outputs, up, BAND, end=down)),
                   ("down", step_figures(time, step_outputs, from_outputs, down, BAND))]
    except GainstepError as failure:
        print(f"gainstep: {failure}", file=sys.stderr)
        return 1

    for label, figures in windows:
        if figures["settle_ns"] is None:
            print(f"gainstep: the {label} change is still outside the {100 * BAND:g} % band "
                  f"in the last {HOLD_S * 1e9:g} ns of its window")
        else:
            print(f"gainstep_{label}_settle_ns = {figures['settle_ns']:.1f}")
        print(f"gainstep_{label}_error_mv = {figures['error_mv']:.3f}")
        print(f"gainstep_{label}_cm_mv = {figures['cm_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(os.environ.get("SIGNOFF_DIR", "."))))
