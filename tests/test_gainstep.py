# Gain-step bench: settling figures and a run on a stand-in

import contextlib
import importlib.util
import io
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from davga_sizer import spice
from davga_sizer.spice import Job

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "gainstep.sp"
SCRIPT = ROOT / "benches" / "gainstep_settle.py"
CASES = ROOT / "tests" / "cases"

STEP_S = 1e-9
AMPLITUDE_V = 0.25
TONE_HZ = 1e6
SUPPLY_V = 1.8
VCM_V = 1.3

# Half the 1 ns pin edge and one sample of the grid add up to 1.5 ns
SETTLE_TOLERANCE_NS = 2.0
FIGURE = re.compile(r"^(gainstep_\w+) = (\S+)$", re.MULTILINE)
FIGURE_NAMES = {f"gainstep_{label}_{kind}" for label in ("up", "down") for kind in ("settle_ns", "error_mv", "cm_mv")}

_spec = importlib.util.spec_from_file_location("gainstep_settle", SCRIPT)
settle = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(settle)


# Read an element's value, the last field of its line in the stand-in
def element(name: str) -> float:
    for line in (CASES / "gainstep_one_pole.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == name:
            return float(fields[-1])
    raise AssertionError(f"{name} not in gainstep_one_pole.spice")


def say(message: str) -> None:
    print(f"gainstep: {message}", flush=True)


def shown(settle_ns: float | None) -> str:
    return "none" if settle_ns is None else f"{settle_ns:.1f} ns"


# Stand-in waveforms

def grid(stop: float = 4e-6) -> np.ndarray:
    return np.arange(round(stop / STEP_S) + 1) * STEP_S


def tone(time: np.ndarray, amplitude: float = AMPLITUDE_V, cm: float = 0.9) -> np.ndarray:
    """outp and outn of a differential sine about cm."""
    diff = amplitude * np.sin(2 * np.pi * TONE_HZ * time)
    return np.column_stack((cm + diff / 2, cm - diff / 2))


def with_error(outputs: np.ndarray, diff: np.ndarray, cm: np.ndarray | float = 0.0) -> np.ndarray:
    """Outputs moved by a differential and a common-mode error."""
    moved = outputs.copy()
    moved[:, 0] += cm + diff / 2
    moved[:, 1] += cm - diff / 2
    return moved


def write_wrdata(path: Path, time: np.ndarray, columns: np.ndarray, names: list[str]) -> None:
    header = " ".join(["time"] + names)
    np.savetxt(path, np.column_stack((time, columns)), fmt="%.8e", header=header, comments=" ")


def run_main(folder: Path) -> tuple[int, str, str]:
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = settle.main(folder)
    return status, out.getvalue(), err.getvalue()


def assert_refused(status: int, out: str, err: str, *fragments: str) -> None:
    assert status != 0, f"exit status 0 for a bad input; printed:\n{out}"
    assert not FIGURE.search(out), f"a figure was printed for a bad input:\n{out}"
    for fragment in fragments:
        assert fragment in err, f"the message does not name {fragment!r}: {err.strip()}"


# Settling time

def test_exponential_settling_matches_hand_calculation():
    time = grid()
    change, tau, start = 1e-6, 20e-9, 0.5
    reference = tone(time)
    envelope = np.where(time >= change, start * AMPLITUDE_V * np.exp(-(time - change) / tau), 0.0)
    stepped = with_error(reference, envelope)

    figures = settle.step_figures(time, stepped, reference, change, 0.01)
    expected_ns = tau * math.log(start / 0.01) * 1e9
    say(f"decaying error: settle {figures['settle_ns']:.2f} ns, hand {expected_ns:.2f} ns")
    assert figures["settle_ns"] == pytest.approx(expected_ns, abs=STEP_S * 1e9)
    assert figures["error_mv"] == pytest.approx(start * AMPLITUDE_V * 1e3)


def test_still_outside_at_the_end_gives_no_settling():
    time = grid()
    change = 1e-6
    reference = tone(time)
    stepped = with_error(reference, np.where(time >= change, 0.02 * AMPLITUDE_V, 0.0))

    figures = settle.step_figures(time, stepped, reference, change, 0.01)
    say(f"2 % error to the end: settle {shown(figures['settle_ns'])}, error {figures['error_mv']:.3f} mV")
    assert figures["settle_ns"] is None
    assert figures["error_mv"] == pytest.approx(5.0)


@pytest.mark.parametrize("offset_steps, held", [(-1, True), (1, False)])
def test_last_excursion_near_the_hold_limit(offset_steps, held):
    time = grid()
    change, end = 1e-6, 3e-6
    last = end - settle.HOLD_S + offset_steps * STEP_S
    reference = tone(time)
    error = np.where((time >= change) & (time <= last + STEP_S / 2), 0.02 * AMPLITUDE_V, 0.0)
    stepped = with_error(reference, error)

    figures = settle.step_figures(time, stepped, reference, change, 0.01, end=end)
    say(f"last excursion {(end - last) * 1e9:.0f} ns before the end: settle {shown(figures['settle_ns'])}")
    if held:
        assert figures["settle_ns"] == pytest.approx((last - change) * 1e9 + 1, abs=1e-6)
    else:
        assert figures["settle_ns"] is None


@pytest.mark.parametrize("fraction, inside", [(0.0099, True), (0.0101, False)])
def test_error_just_either_side_of_the_band(fraction, inside):
    time = grid()
    change = 1e-6
    reference = tone(time)
    error = np.where((time >= 1.5e-6) & (time < 1.6e-6), fraction * AMPLITUDE_V, 0.0)
    stepped = with_error(reference, error)

    figures = settle.step_figures(time, stepped, reference, change, 0.01)
    say(f"error of {100 * fraction:.2f} % of the tone: settle {shown(figures['settle_ns'])}")
    expected = 0.0 if inside else 600.0
    assert figures["settle_ns"] == pytest.approx(expected, abs=1e-6)


def test_band_crossed_twice_takes_the_last_entry():
    time = grid()
    change = 1e-6
    reference = tone(time)
    first = (time >= change) & (time < 1.1e-6)
    second = (time >= 1.4e-6) & (time < 1.45e-6)
    stepped = with_error(reference, np.where(first | second, 0.05 * AMPLITUDE_V, 0.0))

    figures = settle.step_figures(time, stepped, reference, change, 0.01)
    say(f"out of the band twice, back in at 100 ns and 450 ns: settle {figures['settle_ns']:.1f} ns")
    assert figures["settle_ns"] == pytest.approx(450.0, abs=1e-6)


def test_window_end_leaves_out_what_follows():
    time = grid()
    change, end = 1e-6, 2e-6
    reference = tone(time)
    stepped = with_error(reference, np.where(time > 2.5e-6, 0.3, 0.0))

    figures = settle.step_figures(time, stepped, reference, change, 0.01, end=end)
    say(f"error after the window's end: settle {shown(figures['settle_ns'])}, error {figures['error_mv']:.3f} mV")
    assert figures["settle_ns"] == 0.0
    assert figures["error_mv"] == 0.0


# Largest excursions

@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_larger_differential_excursion_wins(first, second):
    time = grid()
    change = 1e-6
    reference = tone(time)
    error = np.where((time >= 1.2e-6) & (time < 1.3e-6), first, 0.0)
    error += np.where((time >= 1.6e-6) & (time < 1.7e-6), second, 0.0)
    stepped = with_error(reference, error)

    figures = settle.step_figures(time, stepped, reference, change, 0.01)
    say(f"differential excursions {first * 1e3:+.0f} then {second * 1e3:+.0f} mV: error {figures['error_mv']:.3f} mV")
    assert figures["error_mv"] == pytest.approx(5.0)


@pytest.mark.parametrize("first, second", [(2e-3, -4e-3), (-4e-3, 2e-3)])
def test_larger_common_mode_excursion_wins(first, second):
    time = grid()
    change = 1e-6
    reference = tone(time)
    cm = np.where((time >= 1.2e-6) & (time < 1.3e-6), first, 0.0)
    cm += np.where((time >= 1.6e-6) & (time < 1.7e-6), second, 0.0)
    stepped = with_error(reference, np.zeros_like(time), cm)

    figures = settle.step_figures(time, stepped, reference, change, 0.01)
    say(f"common-mode excursions {first * 1e3:+.0f} then {second * 1e3:+.0f} mV: cm {figures['cm_mv']:.3f} mV")
    assert figures["cm_mv"] == pytest.approx(4.0)
    assert figures["settle_ns"] == 0.0


def test_reference_without_tone_is_refused():
    time = grid()
    flat = np.full((time.size, 2), 0.9)
    say("a flat reference output is refused")
    with pytest.raises(settle.GainstepError, match="no tone"):
        settle.step_figures(time, flat, flat, 1e-6, 0.01)


# Post script on whole run folders

# Steps of gain 1 to 4 and back on tone peaks, the pins moving right after each change sample
def write_folder(folder: Path, changes: tuple[int, ...] = (1250, 2750), shift_s: float = 0.0) -> None:
    time = grid()
    index = np.arange(time.size)
    gain = np.where((index > changes[0]) & ((len(changes) < 2) | (index <= changes[-1])), 4.0, 1.0)
    pins = np.column_stack((SUPPLY_V * (gain == 1.0), 0 * time, 0 * time, SUPPLY_V * (gain == 4.0)))
    stepped = tone(time, AMPLITUDE_V * gain)
    write_wrdata(folder / "gainstep_step.txt", time, np.column_stack((stepped, pins)), settle.OUTPUTS + settle.PINS)
    write_wrdata(folder / "gainstep_to.txt", time + shift_s, tone(time, 4 * AMPLITUDE_V), settle.OUTPUTS)
    write_wrdata(folder / "gainstep_from.txt", time, tone(time), settle.OUTPUTS)


def test_post_script_prints_six_figures(tmp_path):
    write_folder(tmp_path)
    status, out, err = run_main(tmp_path)
    found = dict(FIGURE.findall(out))
    say(f"ideal steps: {', '.join(f'{name} {value}' for name, value in sorted(found.items()))}")
    assert status == 0, err
    assert set(found) == FIGURE_NAMES
    assert float(found["gainstep_up_settle_ns"]) == pytest.approx(1.0)
    assert float(found["gainstep_down_settle_ns"]) == pytest.approx(1.0)


def test_missing_waveform_is_refused(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "gainstep_from.txt").unlink()
    say("a missing gainstep_from.txt is refused")
    assert_refused(*run_main(tmp_path), "gainstep_from.txt", "missing")


@pytest.mark.parametrize("case, fragment", [
    ("gainstep_truncated_row.txt", "not 7 numbers"),
    ("gainstep_nan.txt", "not finite"),
    ("gainstep_no_pins.txt", "columns"),
    ("gainstep_no_header.txt", "columns"),
])
def test_garbled_waveform_is_refused(tmp_path, case, fragment):
    write_folder(tmp_path)
    shutil.copy(CASES / case, tmp_path / "gainstep_step.txt")
    say(f"{case} as the stepped run is refused")
    assert_refused(*run_main(tmp_path), "gainstep_step.txt", fragment)


def test_shifted_time_grid_is_refused(tmp_path):
    write_folder(tmp_path, shift_s=STEP_S / 2)
    say("a reference half a step off the grid is refused")
    assert_refused(*run_main(tmp_path), "gainstep_to.txt", "time grid")


def test_single_change_is_refused(tmp_path):
    write_folder(tmp_path, changes=(1250,))
    say("pins that change once are refused")
    assert_refused(*run_main(tmp_path), "1 times")


# Deck on a stand-in

# Insert vcm and the stand-in after the title line
def compose(deck: str) -> str:
    title, rest = deck.split("\n", 1)
    head = [title, f".param vcm = {VCM_V}", f".include {CASES / 'gainstep_one_pole.spice'}"]
    return "\n".join(head) + "\n" + rest


def post(folder: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, timeout=120)


def test_deck_refuses_a_setting_without_pin(tmp_path):
    deck = BENCH.read_text()
    assert ".param gto = 24\n" in deck
    folder = tmp_path / "run"
    output = spice.run(Job("gainstep", folder, compose(deck.replace(".param gto = 24\n", ".param gto = 7\n"))))
    result = post(folder)
    refusal = [line.strip() for line in output.splitlines() if "selects no single gain pin" in line]
    say(f"gto = 7: deck says {refusal}, post script says '{result.stderr.strip()}'")
    assert refusal
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert "gainstep_step.txt is missing" in result.stderr


def test_deck_runs_on_stand_in(tmp_path):
    # Move both changes onto peaks of the tone, where the one pole's settling has a closed form
    deck = BENCH.read_text()
    assert ".param tup = 3u\n" in deck and ".param tdown = 6u\n" in deck
    deck = deck.replace(".param tup = 3u\n", ".param tup = 3.25u\n").replace(".param tdown = 6u\n", ".param tdown = 6.25u\n")
    folder = tmp_path / "run"
    spice.run(Job("gainstep", folder, compose(deck)))
    say(f"deck ran on the one-pole stand-in in {folder}")

    result = post(folder)
    found = dict(FIGURE.findall(result.stdout))
    say(f"post script: {', '.join(f'{name} {value}' for name, value in sorted(found.items()))}")
    assert result.returncode == 0, result.stderr
    assert set(found) == FIGURE_NAMES
    assert all(math.isfinite(float(value)) for value in found.values()), found

    # Hand calculation: the one pole takes the jump between the tone peaks into the band
    tau = element("rpole") * element("cpole")
    tone_v = 2 * 15.6e-3
    for label, old, new in (("up", 2, 16), ("down", 16, 2)):
        expected_ns = tau * math.log(abs(new - old) / (0.01 * new)) * 1e9
        measured_ns = float(found[f"gainstep_{label}_settle_ns"])
        say(f"{label}: settle {measured_ns:.1f} ns, hand {expected_ns:.1f} ns for a jump of "
            f"{abs(new - old) * tone_v * 1e3:.1f} mV")
        assert measured_ns == pytest.approx(expected_ns, abs=SETTLE_TOLERANCE_NS)
