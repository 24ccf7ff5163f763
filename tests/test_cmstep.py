# Common-mode step bench: settling figures, file readers and runs on stand-ins

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from davga_sizer import cmstep
from davga_sizer.cmstep import CmstepError
import deck_runs
from deck_runs import run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cmstep.sp"
SCRIPT = ROOT / "benches" / "cmstep_settle.py"
CASES = ROOT / "tests" / "cases"

VCM_V = 1.3
SUPPLY_V = 1.8
STEP_A = 10e-6
DELAY_S = 20e-9
RISE_S = 1e-9
GRID_S = 0.2e-9
DECK_TOLERANCE = 0.03

FIGURE = re.compile(r"^(cm_\w+) = (\S+)$", re.MULTILINE)
FIGURE_NAMES = {"cm_settle_ns", "cm_overshoot_pct", "cm_peak_mv", "cm_final_mv"}


def say(message: str) -> None:
    print(f"cmstep: {message}", flush=True)


# Waveforms

def grid(stop: float, step: float = 1e-9) -> np.ndarray:
    return np.arange(round(stop / step) + 1) * step


# Piecewise-linear error about the final value, corners given in ns after the start
def corners(time: np.ndarray, start: float, points: list[tuple[float, float]]) -> np.ndarray:
    times = [start + 1e-9 * at for at, _ in points]
    return np.interp(time, times, [value for _, value in points], left=0.0, right=points[-1][1])


def decay(time: np.ndarray, start: float, tau: float) -> np.ndarray:
    return np.where(time >= start, np.exp(-(time - start) / tau), 0.0)


def marker(time: np.ndarray, start: float = DELAY_S, rise: float = RISE_S) -> np.ndarray:
    return np.clip((time - start) / rise, 0.0, 1.0)


def write_op(folder: Path, outp: float, outn: float) -> None:
    text = " vdd             v(outp)         v(outn)        \n"
    text += f" {SUPPLY_V:.8e}  {outp:.8e}  {outn:.8e} \n"
    (folder / cmstep.OP_FILE).write_text(text)


def write_tran(folder: Path, time: np.ndarray, outp: np.ndarray, outn: np.ndarray, mark: np.ndarray) -> None:
    np.savetxt(folder / cmstep.TRAN_FILE, np.column_stack((time, outp, outn, mark)), fmt="%.8e",
               header=" ".join(cmstep.TRAN_COLUMNS), comments=" ")


# A run folder of an ideal one-pole response, kick down by kick_v onto final_v
def write_folder(folder: Path, tau: float = 20e-9, kick_v: float = 0.1, final_v: float = 0.9,
                 start: float = DELAY_S, stop: float = 400e-9) -> np.ndarray:
    time = grid(stop, GRID_S)
    cm = final_v - kick_v * np.where(time >= start, np.exp(-(time - start) / tau), 1.0)
    write_op(folder, final_v + 2e-3, final_v - 2e-3)
    write_tran(folder, time, cm + 5e-3, cm - 5e-3, marker(time, start, GRID_S))
    return time


def post(folder: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, timeout=120)


def assert_refused(result: subprocess.CompletedProcess, *fragments: str) -> None:
    assert result.returncode == 1, f"exit status {result.returncode}; printed:\n{result.stdout}{result.stderr}"
    assert not FIGURE.search(result.stdout), f"a figure was printed for a bad input:\n{result.stdout}"
    for fragment in fragments:
        assert fragment in result.stderr, f"the message does not name {fragment!r}: {result.stderr.strip()}"


# Settling time

def test_exponential_matches_hand_calculation():
    time = grid(1e-6)
    start, tau = 100e-9, 20e-9
    cm = 0.9 - 0.1 * decay(time, start, tau)
    step = cmstep.measure(time, cm, 0.9, start)
    hand_ns = tau * math.log(100) * 1e9
    say(f"one pole, kick down: settle {step.settle_s * 1e9:.3f} ns, hand {hand_ns:.3f} ns, "
        f"overshoot {step.overshoot_pct:.2f} %")
    assert step.settle_s * 1e9 == pytest.approx(hand_ns, abs=0.05)
    assert step.overshoot_pct == 0.0
    assert step.peak_v == pytest.approx(-0.1)
    assert step.final_v == 0.9


def test_band_left_again_is_measured_at_the_last_entry():
    time = grid(1e-6)
    start = 100e-9
    error = 0.05 * decay(time, start, 20e-9) + corners(time, start, [(300, 0), (310, 0.0015), (320, 0)])
    step = cmstep.measure(time, 0.9 + error, 0.9, start)

    # Enter the band for good where the bump's fall is down to a third of its height
    hand_ns = 310 + 10 * (1 - 0.5 / 1.5)
    first_ns = 20 * math.log(100)
    say(f"band entered at {first_ns:.1f} ns, left and entered again: settle {step.settle_s * 1e9:.3f} ns, "
        f"hand {hand_ns:.3f} ns")
    assert step.settle_s * 1e9 == pytest.approx(hand_ns, abs=1e-3)
    assert step.settle_s * 1e9 > 2 * first_ns


@pytest.mark.parametrize("kick", [+1, -1])
@pytest.mark.parametrize("first, second", [(0.08, 0.12), (0.12, 0.08)])
def test_overshoot_takes_the_largest_swing_past_the_final_value(kick, first, second):
    time = grid(1e-6)
    start = 100e-9

    # A dip before the peak and a swing back towards the kick are not overshoot
    shape = [(0, 0), (2, -0.15), (5, 1), (20, -first), (40, 0.3), (60, -second), (80, 0), (200, 0)]
    error = 8e-3 * kick * corners(time, start, shape)
    step = cmstep.measure(time, 0.6 + error, 0.6, start)
    say(f"kick {'up' if kick > 0 else 'down'}, swings of {100 * first:g} % then {100 * second:g} % past the "
        f"final value: overshoot {step.overshoot_pct:.3f} %, peak {step.peak_v * 1e3:+.3f} mV")
    assert step.overshoot_pct == pytest.approx(12.0)
    assert step.peak_v == pytest.approx(kick * 8e-3)
    assert step.settle_s * 1e9 == pytest.approx(60 + 20 * (1 - 0.01 / second))


def test_truncated_tail_is_refused():
    time = grid(20e-9 * math.log(50) + 100e-9)
    start = 100e-9
    cm = 0.9 - 0.1 * decay(time, start, 20e-9)
    left = (0.9 - cm[-1]) / 0.1
    say(f"run ends with {100 * left:.2f} % of the excursion left")
    with pytest.raises(CmstepError, match="outside the 1 % band"):
        cmstep.measure(time, cm, 0.9, start)


def test_ringing_to_the_end_is_refused():
    time = grid(2e-6)
    start = 100e-9
    ringing = np.where(time >= start, 0.1 * np.cos(2 * np.pi * 10e6 * (time - start)), 0.0)
    say("ringing of the full excursion until the run ends")
    with pytest.raises(CmstepError, match="outside the 1 % band"):
        cmstep.measure(time, 0.9 + ringing, 0.9, start)


@pytest.mark.parametrize("fraction, inside", [(0.0099, True), (0.0101, False)])
def test_last_sample_just_either_side_of_the_band(fraction, inside):
    time = grid(300e-9)
    start = 100e-9
    error = corners(time, start, [(0, -1), (50, -0.5), (100, -0.005), (190, -0.005), (200, -fraction)])
    label = f"last sample at {100 * fraction:.2f} % of the excursion"
    if inside:
        step = cmstep.measure(time, 0.9 + error, 0.9, start)
        hand_ns = 50 + 50 * (0.5 - 0.01) / (0.5 - 0.005)
        say(f"{label}: settle {step.settle_s * 1e9:.3f} ns, hand {hand_ns:.3f} ns")
        assert step.settle_s * 1e9 == pytest.approx(hand_ns, abs=1e-6)
    else:
        say(f"{label}: refused")
        with pytest.raises(CmstepError, match="outside the 1 % band"):
            cmstep.measure(time, 0.9 + error, 0.9, start)


def test_zero_peak_is_refused():
    time = grid(300e-9)
    say("a common mode that stays at its final value is refused")
    with pytest.raises(CmstepError, match="never leaves"):
        cmstep.measure(time, np.full(time.size, 0.9), 0.9, 100e-9)


def test_step_outside_the_run_is_refused():
    time = grid(300e-9)
    say("a step time after the last sample is refused")
    with pytest.raises(CmstepError, match="outside the run"):
        cmstep.measure(time, 0.9 - 0.1 * decay(time, 0, 20e-9), 0.9, 400e-9)


# Step time from the marker

@pytest.mark.parametrize("start", [20e-9, 20.07e-9])
def test_step_time_from_the_marker(start):
    time = grid(100e-9, GRID_S)
    mark = marker(time, start)
    found = cmstep.step_time(time, mark)
    last_low = time[np.flatnonzero(mark <= 0.5)[-1]]
    say(f"ramp from {start * 1e9:.2f} ns: step time {found * 1e9:.4f} ns, "
        f"where the last sample at or below 0.5 V would give {last_low * 1e9:.2f} ns")
    assert found == pytest.approx(start, abs=1e-15)


@pytest.mark.parametrize("mark, fragment", [
    (lambda time: 0 * time, "never reaches"),
    (lambda time: 0.5 * marker(time), "never reaches 0.75"),
    (lambda time: 1 + 0 * time, "already at"),
])
def test_marker_without_a_ramp_is_refused(mark, fragment):
    time = grid(100e-9, GRID_S)
    say(f"a marker that is refused with '{fragment}'")
    with pytest.raises(CmstepError, match=fragment):
        cmstep.step_time(time, mark(time))


# Post script on run folders

def test_post_script_prints_four_figures(tmp_path):
    start = 37e-9
    write_folder(tmp_path, start=start)
    result = post(tmp_path)
    found = dict(FIGURE.findall(result.stdout))
    say(f"post script on a one-pole folder: {', '.join(f'{name} {value}' for name, value in sorted(found.items()))}")
    assert result.returncode == 0, result.stderr
    assert set(found) == FIGURE_NAMES
    assert float(found["cm_settle_ns"]) == pytest.approx(20 * math.log(100), abs=0.05)
    assert float(found["cm_overshoot_pct"]) == 0.0
    assert float(found["cm_peak_mv"]) == pytest.approx(-100.0)
    assert float(found["cm_final_mv"]) == pytest.approx(900.0)


def test_post_script_refuses_an_unsettled_run(tmp_path):
    write_folder(tmp_path, tau=200e-9)
    say("a run that ends outside the band is refused by the post script")
    assert_refused(post(tmp_path), "outside the 1 % band")


@pytest.mark.parametrize("name", [cmstep.OP_FILE, cmstep.TRAN_FILE])
def test_missing_file_is_refused(tmp_path, name):
    write_folder(tmp_path)
    (tmp_path / name).unlink()
    say(f"a missing {name} is refused")
    assert_refused(post(tmp_path), name, "missing")


@pytest.mark.parametrize("case, name, fragment", [
    ("cmstep_op_empty.txt", cmstep.OP_FILE, "empty"),
    ("cmstep_op_header_only.txt", cmstep.OP_FILE, "no rows"),
    ("cmstep_op_no_scale.txt", cmstep.OP_FILE, "columns"),
    ("cmstep_op_word.txt", cmstep.OP_FILE, "not 3 numbers"),
    ("cmstep_op_short_row.txt", cmstep.OP_FILE, "not 3 numbers"),
    ("cmstep_op_inf.txt", cmstep.OP_FILE, "not finite"),
    ("cmstep_op_two_rows.txt", cmstep.OP_FILE, "not one operating point"),
    ("cmstep_tran_empty.txt", cmstep.TRAN_FILE, "empty"),
    ("cmstep_tran_header_only.txt", cmstep.TRAN_FILE, "no rows"),
    ("cmstep_tran_no_mark.txt", cmstep.TRAN_FILE, "columns"),
    ("cmstep_tran_word.txt", cmstep.TRAN_FILE, "not 4 numbers"),
    ("cmstep_tran_short_row.txt", cmstep.TRAN_FILE, "not 4 numbers"),
    ("cmstep_tran_nan.txt", cmstep.TRAN_FILE, "not finite"),
    ("cmstep_tran_not_rising.txt", cmstep.TRAN_FILE, "does not rise"),
    ("cmstep_tran_one_row.txt", cmstep.TRAN_FILE, "at least 2"),
])
def test_garbled_file_is_refused(tmp_path, case, name, fragment):
    write_folder(tmp_path)
    shutil.copy(CASES / case, tmp_path / name)
    say(f"{case} as {name} is refused")
    assert_refused(post(tmp_path), name, fragment)


# Deck on stand-ins

def compose(stand_in: Path, stop: str, extra: str = "") -> str:
    return deck_runs.compose(BENCH, stand_in, [f".param vcm = {VCM_V}", f".param cmstep_stop = {stop}"], extra)


def run_stand_in(tmp_path: Path, case: str, stop: str, extra: str = "") -> tuple[Path, str]:
    name = f"{Path(case).stem}_{stop}"
    output, errors, error = run(tmp_path, name, compose(CASES / case, stop, extra))
    assert error is None, f"{error}\n{errors}"
    return tmp_path / name, output


def figures(result: subprocess.CompletedProcess) -> dict[str, float]:
    assert result.returncode == 0, result.stderr
    found = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert set(found) == FIGURE_NAMES, result.stdout
    assert all(math.isfinite(value) for value in found.values()), found
    return found


# Settling from the start of the current ramp, of length rise, into the band of a decaying term
def ramp_settle_ns(tau: float, weight: float, rise: float = RISE_S) -> float:
    gain = tau / rise * (1 - math.exp(-rise / tau))
    return (rise + tau * math.log(weight * gain / cmstep.BAND)) * 1e9


def test_one_pole_stand_in(tmp_path):
    folder, _ = run_stand_in(tmp_path, "cmstep_one_pole.sp", "300n")
    found = figures(post(folder))

    # Hand calculation with the stand-in's 10 kOhm and 2 pF to 0.9 V
    resistance, capacitance = 10e3, 2e-12
    hand_ns = ramp_settle_ns(resistance * capacitance, 1.0)
    kick_mv = STEP_A * resistance * 1e3
    say(f"one pole: settle {found['cm_settle_ns']:.2f} ns, hand {hand_ns:.2f} ns; overshoot "
        f"{found['cm_overshoot_pct']:.2f} %; peak {found['cm_peak_mv']:.3f} mV, hand {-kick_mv:.1f} mV; "
        f"final {found['cm_final_mv']:.3f} mV")
    assert found["cm_settle_ns"] == pytest.approx(hand_ns, rel=DECK_TOLERANCE)
    assert found["cm_overshoot_pct"] == 0.0
    assert found["cm_peak_mv"] == pytest.approx(-kick_mv, rel=0.01)
    assert found["cm_final_mv"] == pytest.approx(SUPPLY_V / 2 * 1e3 + kick_mv, abs=0.01)

    # The op carries the dc step current, the transient starts from the pwl's zero
    outp, outn = cmstep.read_op(folder / cmstep.OP_FILE)
    time, run_outp, run_outn, mark = cmstep.read_tran(folder / cmstep.TRAN_FILE)
    shift_mv = ((outp + outn) / 2 - (run_outp[0] + run_outn[0]) / 2) * 1e3
    say(f"op common mode less the transient's at {time[0]:g} s: {shift_mv:.4f} mV, I R = {kick_mv:.1f} mV")
    assert shift_mv == pytest.approx(kick_mv, abs=1e-3)
    assert mark[0] == 0.0
    assert cmstep.step_time(time, mark) == pytest.approx(DELAY_S, abs=1e-15)


def test_slow_tail_stand_in(tmp_path):
    folder, _ = run_stand_in(tmp_path, "cmstep_slow_tail.sp", "2u")
    found = figures(post(folder))

    # Hand calculation: only the 5 % tail of 0.7 us is left at the band
    hand_ns = ramp_settle_ns(500 * 1.4e-9, 0.05)
    say(f"slow tail: settle {found['cm_settle_ns']:.2f} ns, hand {hand_ns:.2f} ns; "
        f"overshoot {found['cm_overshoot_pct']:.2f} %; peak {found['cm_peak_mv']:.3f} mV")
    assert found["cm_settle_ns"] == pytest.approx(hand_ns, rel=DECK_TOLERANCE)
    assert found["cm_overshoot_pct"] == 0.0


def test_slow_tail_cut_short_is_refused(tmp_path):
    folder, _ = run_stand_in(tmp_path, "cmstep_slow_tail.sp", "580n")
    time, outp, outn, mark = cmstep.read_tran(folder / cmstep.TRAN_FILE)
    cm = (outp + outn) / 2

    # A band about the last sample would call this run settled
    fooled = cmstep.measure(time, cm, float(cm[-1]), cmstep.step_time(time, mark))
    result = post(folder)
    say(f"slow tail ending at {time[-1] * 1e9:.0f} ns: about the last sample it would settle in "
        f"{fooled.settle_s * 1e9:.1f} ns; post script says '{result.stderr.strip()}'")
    assert time[-1] == pytest.approx(600e-9)
    assert fooled.settle_s < time[-1] - DELAY_S
    assert_refused(result, "outside the 1 % band")


def test_deck_refuses_a_setting_without_pin(tmp_path):
    folder, output = run_stand_in(tmp_path, "cmstep_one_pole.sp", "300n", ".param gset = 7")
    refusal = [line.strip() for line in output.splitlines() if "selects no single gain pin" in line]
    result = post(folder)
    say(f"gset = 7: deck says {refusal}, post script says '{result.stderr.strip()}'")
    assert refusal
    assert_refused(result, "missing")
