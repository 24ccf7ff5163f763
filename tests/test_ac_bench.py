# AC bench measurements on stand-ins

import math
import re
from pathlib import Path

import pytest

from davga_sizer import spice
import deck_runs
from deck_runs import run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ac.sp"
CASES = ROOT / "tests" / "cases"

VCM_V = 1.3
GAIN_TOLERANCE_DB = 0.01
PEAK_TOLERANCE_DB = 0.05
BANDWIDTH_TOLERANCE = 0.02
SUPPLY_V = 1.8

_FIGURE = re.compile(r"^(gain_db|bw_mhz|peak_db)\s*=\s*(\S+)\s*$")


def say(message: str) -> None:
    print(f"ac bench: {message}")


def compose(stand_in: Path, extra: str = "", vcm: bool = True) -> str:
    return deck_runs.compose(BENCH, stand_in, [f".param vcm = {VCM_V}"] if vcm else [], extra)


def figures(output: str) -> dict[str, str]:
    found = {}
    for line in output.splitlines():
        match = _FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def finite_figures(output: str) -> dict[str, float]:
    found = {name: float(text) for name, text in figures(output).items()}
    assert set(found) == {"gain_db", "bw_mhz", "peak_db"}, found
    assert all(math.isfinite(value) for value in found.values()), found
    return found


# Read an element's value, the last field of its line in the stand-in
def element(stand_in: Path, name: str) -> float:
    for line in stand_in.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == name:
            return float(fields[-1])
    raise AssertionError(f"{name} not in {stand_in.name}")


@pytest.mark.parametrize("case", ["ac_one_pole.sp", "ac_pole_9g5.sp"])
def test_one_pole(tmp_path, case):
    stand_in = CASES / case
    output, errors, error = run(tmp_path, "one_pole", compose(stand_in))
    assert error is None, f"{error}\n{errors}"
    found = finite_figures(output)

    # Hand calculation
    gain = element(stand_in, "egain")
    resistance = element(stand_in, "rpole")
    capacitance = element(stand_in, "cpole")
    gain_db = 20 * math.log10(gain)
    pole_mhz = 1 / (2 * math.pi * resistance * capacitance) / 1e6

    bandwidth_error = found["bw_mhz"] / pole_mhz - 1
    say(f"{case}: gain {found['gain_db']:.5f} dB, hand {gain_db:.5f} dB, "
        f"difference {found['gain_db'] - gain_db:+.5f} dB")
    say(f"{case}: bw {found['bw_mhz']:.4f} MHz, hand {pole_mhz:.4f} MHz, "
        f"difference {100 * bandwidth_error:+.3f} %")
    say(f"{case}: peak {found['peak_db']:+.5f} dB, hand 0 dB")
    assert found["gain_db"] == pytest.approx(gain_db, abs=GAIN_TOLERANCE_DB)
    assert abs(bandwidth_error) <= BANDWIDTH_TOLERANCE
    assert found["peak_db"] == pytest.approx(0, abs=GAIN_TOLERANCE_DB)


def test_gain_read_at_100k(tmp_path):
    stand_in = CASES / "ac_high_pass.sp"
    output, errors, error = run(tmp_path, "high_pass", compose(stand_in))
    assert error is None, f"{error}\n{errors}"
    found = finite_figures(output)

    # Multiply the high-pass and low-pass magnitudes at 100 kHz
    omega = 2 * math.pi * 100e3
    high = omega * element(stand_in, "chigh") * element(stand_in, "rhigh")
    low = omega * element(stand_in, "rpole") * element(stand_in, "cpole")
    magnitude = element(stand_in, "egain") * high / math.sqrt(1 + high**2) / math.sqrt(1 + low**2)
    gain_db = 20 * math.log10(magnitude)

    say(f"gain {found['gain_db']:.5f} dB, hand {gain_db:.5f} dB at 100 kHz, "
        f"difference {found['gain_db'] - gain_db:+.5f} dB")
    assert found["gain_db"] == pytest.approx(gain_db, abs=GAIN_TOLERANCE_DB)


def test_two_pole_peaking(tmp_path):
    stand_in = CASES / "ac_two_pole.sp"
    output, errors, error = run(tmp_path, "two_pole", compose(stand_in))
    assert error is None, f"{error}\n{errors}"
    found = finite_figures(output)

    # Hand calculation from the series RLC
    gain = element(stand_in, "egain")
    resistance = element(stand_in, "rtank")
    inductance = element(stand_in, "ltank")
    capacitance = element(stand_in, "ctank")
    omega0 = 1 / math.sqrt(inductance * capacitance)
    quality = math.sqrt(inductance / capacitance) / resistance
    gain_db = 20 * math.log10(gain)
    peak_db = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality**2)))

    # Solve (1 - u)^2 + u / Q^2 = 2 for u = (w / w0)^2
    linear = 1 / quality**2 - 2
    ratio_squared = (-linear + math.sqrt(linear**2 + 4)) / 2
    bandwidth_mhz = math.sqrt(ratio_squared) * omega0 / (2 * math.pi) / 1e6

    bandwidth_error = found["bw_mhz"] / bandwidth_mhz - 1
    say(f"f0 {omega0 / (2 * math.pi) / 1e6:.4f} MHz, Q {quality:.5f}")
    say(f"gain {found['gain_db']:.5f} dB, hand {gain_db:.5f} dB, "
        f"difference {found['gain_db'] - gain_db:+.5f} dB")
    say(f"peak {found['peak_db']:.5f} dB, hand {peak_db:.5f} dB, "
        f"difference {found['peak_db'] - peak_db:+.5f} dB")
    say(f"bw {found['bw_mhz']:.4f} MHz, hand {bandwidth_mhz:.4f} MHz, "
        f"difference {100 * bandwidth_error:+.3f} %")
    assert found["gain_db"] == pytest.approx(gain_db, abs=GAIN_TOLERANCE_DB)
    assert found["peak_db"] == pytest.approx(peak_db, abs=PEAK_TOLERANCE_DB)
    assert abs(bandwidth_error) <= BANDWIDTH_TOLERANCE


def test_first_fall_below_a_notch(tmp_path):
    stand_in = CASES / "ac_dip.sp"
    output, errors, error = run(tmp_path, "dip", compose(stand_in))
    assert error is None, f"{error}\n{errors}"
    found = finite_figures(output)

    # Solve 1 / (w C) - w L = R sqrt(k / (1 - k)) with k = 10^(-3/10), the falling edge of the notch
    resistance = element(stand_in, "rnotch")
    inductance = element(stand_in, "lnotch")
    capacitance = element(stand_in, "cnotch")
    floor = 10 ** (-3 / 10)
    reactance = resistance * math.sqrt(floor / (1 - floor))
    omega = (-reactance + math.sqrt(reactance**2 + 4 * inductance / capacitance)) / (2 * inductance)
    falling_mhz = omega / (2 * math.pi) / 1e6
    notch_mhz = 1 / (2 * math.pi * math.sqrt(inductance * capacitance)) / 1e6

    bandwidth_error = found["bw_mhz"] / falling_mhz - 1
    say(f"notch at {notch_mhz:.3f} MHz, bw {found['bw_mhz']:.4f} MHz, hand {falling_mhz:.4f} MHz, "
        f"difference {100 * bandwidth_error:+.3f} %")
    assert abs(bandwidth_error) <= BANDWIDTH_TOLERANCE


@pytest.mark.parametrize("case", ["ac_pole_10g5.sp", "ac_pole_100g.sp"])
def test_no_bandwidth_past_the_sweep(tmp_path, case):
    output, errors, error = run(tmp_path, "past_sweep", compose(CASES / case))
    printed = figures(output)
    say(f"{case}: printed {printed or 'no figures'}; runner {error or 'raised nothing'}")
    for line in (errors + output).splitlines():
        if "f3db" in line:
            say(f"{case}: ngspice said '{line.strip()}'")

    # Refuse any number for bw_mhz, and require ngspice to name the failed measure
    if "bw_mhz" in printed:
        try:
            value = float(printed["bw_mhz"])
        except ValueError:
            value = math.nan
        assert not math.isfinite(value), f"bw_mhz = {printed['bw_mhz']}"
    assert re.search(r"meas\w* .*f3db.*(failed|out of interval)", errors + output, re.IGNORECASE)
    assert error is not None


@pytest.mark.parametrize("setting", [6, 12, 18, 24])
def test_gain_pins(tmp_path, setting):
    pins = ["g6", "g12", "g18", "g24"]
    deck = compose(CASES / "ac_one_pole.sp", extra=f".param gset = {setting}")

    # Read the pin voltages at the operating point ahead of the sweep
    probe = "op\nprint " + " ".join(f"v({pin})" for pin in pins) + "\n"
    deck = deck.replace("\nac dec", f"\n{probe}ac dec", 1)
    assert probe in deck

    output, errors, error = run(tmp_path, f"gset_{setting}", deck)
    assert error is None, f"{error}\n{errors}"
    voltages = spice.values(output)
    levels = {pin: voltages[f"v({pin})"] for pin in pins}
    say(f"gset {setting}: {levels}")
    for pin, level in levels.items():
        expected = SUPPLY_V if pin == f"g{setting}" else 0.0
        assert level == pytest.approx(expected, abs=1e-9), pin


@pytest.mark.parametrize("problem", ["no vcm", "gset twelve"])
def test_bad_parameters_fail(tmp_path, problem):
    if problem == "no vcm":
        deck = compose(CASES / "ac_one_pole.sp", vcm=False)
    else:
        deck = compose(CASES / "ac_one_pole.sp", extra=".param gset = twelve")
    output, errors, error = run(tmp_path, "bad", deck)
    say(f"{problem}: runner {error or 'raised nothing'}, printed {figures(output) or 'no figures'}")
    assert error is not None
    assert not figures(output)
