# Prediction against the schematic

import math
from pathlib import Path

import pytest

from davga_sizer import predict, record, sizing
from davga_sizer.predict import Comparison, PredictError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DESIGN = ROOT / "designs" / "vga.toml"
LIMITS = ROOT / "signoff" / "vga.limits.toml"


def say(message: str) -> None:
    print(f"schematic: {message}")


# Tolerance edges

EDGES = [
    # kind, predicted, simulated, within
    ("gain", 24.0999, 24.0, True),
    ("gain", 24.1001, 24.0, False),
    ("gain", 23.9001, 24.0, True),
    ("gain", 23.8999, 24.0, False),
    ("bandwidth", 114.9, 100.0, True),
    ("bandwidth", 115.1, 100.0, False),
    ("bandwidth", 85.1, 100.0, True),
    ("bandwidth", 84.9, 100.0, False),
    ("supply", 1.099, 1.0, True),
    ("supply", 1.101, 1.0, False),
    ("supply", 0.901, 1.0, True),
    ("supply", 0.899, 1.0, False),
    ("headroom", 329.9, 300.0, True),
    ("headroom", 330.1, 300.0, False),
    ("headroom", 270.1, 300.0, True),
    ("headroom", 269.9, 300.0, False),
]


@pytest.mark.parametrize("kind, predicted, simulated, expected", EDGES,
                         ids=[f"{kind}-{predicted:g}-{simulated:g}" for kind, predicted, simulated, _ in EDGES])
def test_within_edges(kind, predicted, simulated, expected):
    item = Comparison("row", "tt", "", predicted, simulated, kind)
    say(f"{kind} predicted {predicted:g} against {simulated:g}: difference {item.difference:+.5g}, "
        f"within {item.within}")
    assert item.within is expected


# The relative difference is taken against the simulated figure. With the predicted figure as the base,
# every verdict below would flip.
BASES = [
    # kind, predicted, simulated, within
    ("bandwidth", 100.0, 116.0, True),
    ("bandwidth", 116.0, 100.0, False),
    ("supply", 100.0, 110.5, True),
    ("supply", 110.5, 100.0, False),
]


@pytest.mark.parametrize("kind, predicted, simulated, expected", BASES,
                         ids=[f"{kind}-{predicted:g}-{simulated:g}" for kind, predicted, simulated, _ in BASES])
def test_relative_base(kind, predicted, simulated, expected):
    item = Comparison("row", "tt", "", predicted, simulated, kind)
    say(f"{kind} predicted {predicted:g} against {simulated:g}: {100 * item.difference:+.2f} %, within {item.within}")
    assert item.difference == pytest.approx((predicted - simulated) / simulated, rel=1e-12)
    assert item.within is expected


def test_garbled_comparison():
    say("a NaN prediction is never within, an unknown kind and a zero base raise")
    assert not Comparison("gain_6db", "tt", "6 dB", math.nan, 6.0, "gain").within
    assert not Comparison("bandwidth", "tt", "6 dB", 40.0, math.nan, "bandwidth").within
    with pytest.raises(KeyError):
        Comparison("noise_24db", "tt", "24 dB", 10.0, 10.0, "noise").within
    with pytest.raises(ZeroDivisionError):
        Comparison("bandwidth", "tt", "6 dB", 40.0, 0.0, "bandwidth").within


# Reading the schematic figures

def test_read_good():
    found = predict.read_schematic(CASES / "schematic_good.csv")
    say(f"schematic_good.csv: run {found.run!r}, {len(found.values)} figures")
    assert found.run.startswith("signoff run signoff/vga.toml")
    assert found.values == {("gain_6db", ("tt", ("gset", 6.0))): 6.011027,
                            ("gain_12db", ("tt", ("gset", 12.0))): 12.02329,
                            ("headroom_snk", ("tt",)): 317.2}


def test_read_committed():
    found = predict.read_schematic()
    say(f"{predict.SCHEMATIC_FILE.name}: run {found.run[:40]!r}..., {len(found.values)} figures")
    assert "run of signoff/vga.toml" in found.run
    assert found.fingerprint is not None
    assert len(found.values) == 51


def test_place_settings_as_numbers():
    say("places with settings in another order or spelled 6.0 are the same place")
    assert predict._place("ss_hot gset=6", "here") == predict._place("ss_hot  gset=6.0", "here")
    assert predict._place("tt vdd=1.8 gset=6", "here") == predict._place("tt gset=6 vdd=1.80", "here")
    assert predict._place("tt", "here") == ("tt",)


def test_read_missing(tmp_path):
    path = tmp_path / "absent.csv"
    with pytest.raises(PredictError, match="no schematic figures") as error:
        predict.read_schematic(path)
    say(f"missing file: {error.value}")
    assert str(path) in str(error.value)


REFUSED = [
    ("schematic_no_run.csv", "first line must name the run"),
    ("schematic_blank_run.csv", "first line must name the run"),
    ("schematic_run_last.csv", "first line must name the run"),
    ("schematic_header_unit.csv", "header is not row,where,value,unit,netlist"),
    ("schematic_header_order.csv", "header is not row,where,value,unit,netlist"),
    ("schematic_not_number.csv", r"line 5: value '18\.07 dB' is not a number"),
    ("schematic_nan.csv", r"line 4: value 'nan' is not finite"),
    ("schematic_inf.csv", r"line 4: value 'inf' is not finite"),
    ("schematic_extracted.csv", r"line 5: netlist 'extracted'"),
    ("schematic_twice.csv", r"line 6: gain_12db at tt gset=12 is given twice"),
    ("schematic_twice_decimal.csv", r"line 5: gain_6db at tt gset=6\.0 is given twice"),
    ("schematic_no_corner.csv", r"line 4: place 'gset=12 tt' names no corner"),
    ("schematic_setting_word.csv", r"line 4: setting 'gset=twelve' is not name=number"),
    ("schematic_setting_bare.csv", r"line 4: setting 'gset' is not name=number"),
    ("schematic_setting_no_name.csv", r"setting '=12' is not name=number"),
    ("schematic_trailing_comma.csv", "schematic_trailing_comma.csv"),
]


@pytest.mark.parametrize("name, message", REFUSED)
def test_read_refuses(name, message):
    path = CASES / name
    assert path.is_file()
    with pytest.raises(PredictError, match=message) as error:
        predict.read_schematic(path)
    say(f"{name}: {error.value}")


# Comparison of the committed prediction

@pytest.fixture(scope="module")
def prediction():
    say("predicting designs/vga.toml against signoff/vga.limits.toml")
    return predict.predict(record.load(DESIGN), sizing.read_spec(LIMITS))


@pytest.fixture(scope="module")
def comparisons(prediction):
    return predict.compare_schematic(prediction, predict.read_schematic())


def expected_keys() -> list[tuple[str, str, str]]:
    keys = []
    for corner in predict.SCHEMATIC_CORNERS:
        keys += [(f"gain_{setting}db", corner, f"{setting} dB") for setting in sizing.SETTINGS]
        keys += [("bandwidth", corner, f"{setting} dB") for setting in sizing.SETTINGS]
        keys.append(("supply_current", corner, "1.8 V"))
        keys += [(f"headroom_{device}", corner, "") for device in predict.HEADROOMS]
    return keys


KNOWN_MISSES = {("gain_24db", "ss_hot", "24 dB"): "predicted 23.838 dB, schematic 23.973 dB (-0.135 dB)"}


def test_comparison_rows(comparisons):
    found = [(item.figure, item.corner, item.setting) for item in comparisons]
    say(f"{len(found)} comparisons")
    assert len(found) == 39
    assert found == expected_keys()


@pytest.mark.parametrize("key", [
    pytest.param(key, marks=pytest.mark.xfail(strict=True, reason=KNOWN_MISSES[key])) if key in KNOWN_MISSES
    else key for key in expected_keys()], ids=lambda key: "-".join(part.replace(" ", "") for part in key if part))
def test_within_tolerance(comparisons, key):
    item = next(item for item in comparisons if (item.figure, item.corner, item.setting) == key)
    say(f"{item.figure} at {f'{item.corner} {item.setting}'.strip()}: predicted {item.predicted:.4g}, schematic "
        f"{item.simulated:.4g}, {predict._difference_text(item)} against {predict._tolerance_text(item.kind)}")
    assert item.within


DROPPED = ["gain_6db,tt gset=6,", "bandwidth,ss_hot gset=24,", "supply_current,ff_cold vdd=1.8,",
           "headroom_snk,ff_cold,"]


@pytest.mark.parametrize("start", DROPPED, ids=lambda start: start.rstrip(",").replace(",", "-").replace(" ", "-"))
def test_missing_figure(prediction, tmp_path, start):
    lines = predict.SCHEMATIC_FILE.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1
    path = tmp_path / "schematic.csv"
    path.write_text("".join(kept))
    row, where = start.rstrip(",").split(",")
    with pytest.raises(PredictError, match=f"no {row} at {where}$") as error:
        predict.compare_schematic(prediction, predict.read_schematic(path))
    say(f"without {row} at {where}: {error.value}")


# Table text

def test_lines_with_misses():
    items = [Comparison("gain_6db", "tt", "6 dB", 6.02, 6.0, "gain"),
             Comparison("bandwidth", "ss_hot", "24 dB", 12.0, 10.0, "bandwidth"),
             Comparison("headroom_snk", "ff_cold", "", 300.0, 340.0, "headroom")]
    lines = predict.comparison_lines(items, "signoff run signoff/vga.toml")
    text = "\n".join(lines)
    misses = [line for line in lines if line.startswith("Misses")]
    say(misses[0] if misses else "no line of misses")
    assert misses == ["Misses: bandwidth at ss_hot 24 dB (+20.0 %); headroom_snk at ff_cold (-40 mV)."]
    assert "signoff run signoff/vga.toml" in text
    assert "Every compared figure" not in text
    assert [line for line in lines if line.strip().startswith("- yes") or line.strip().startswith("- no")] \
        == ["     - yes", "     - no", "     - no"]


def test_lines_without_misses():
    items = [Comparison("gain_6db", "tt", "6 dB", 6.02, 6.0, "gain"),
             Comparison("supply_current", "tt", "1.8 V", 1.05, 1.0, "supply")]
    lines = predict.comparison_lines(items, "signoff run signoff/vga.toml")
    say(lines[-2])
    assert "Every compared figure lies within its tolerance." in lines
    assert not any(line.startswith("Misses") for line in lines)


# Netlist fingerprint

def run_folder(tmp_path: Path, report: str | None) -> Path:
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    rows = [line for line in predict.SCHEMATIC_FILE.read_text().splitlines() if not line.startswith("#")]
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    if report is not None:
        (folder / "report.json").write_text(report)
    return folder


def test_copied_figures_carry_the_fingerprint(tmp_path):
    design = record.load(DESIGN)
    out = tmp_path / "schematic.csv"
    predict.write_schematic(design, run_folder(tmp_path, '{"version": "1.6c", "verdict": "OPEN"}'), out,
                            "2026-12-22")
    found = predict.read_schematic(out)
    say(f"copied run: {found.run}")
    assert found.fingerprint == predict.fingerprint(design)
    assert found.values == predict.read_schematic().values
    assert "verdict OPEN" in found.run


@pytest.mark.parametrize("report", [None, "{", '{"version": "1.6c"}'], ids=["missing", "garbled", "no-verdict"])
def test_copy_refuses_a_bad_report(tmp_path, report):
    with pytest.raises(PredictError) as error:
        predict.write_schematic(record.load(DESIGN), run_folder(tmp_path, report), tmp_path / "out.csv",
                                "2026-12-22")
    say(f"report {report!r}: {error.value}")
    assert not (tmp_path / "out.csv").exists()


def test_figures_of_another_netlist_are_refused(prediction, tmp_path):
    text = predict.SCHEMATIC_FILE.read_text()
    current = predict.fingerprint(prediction.design)
    assert current in text
    path = tmp_path / "schematic.csv"
    path.write_text(text.replace(current, "0" * 64))
    with pytest.raises(PredictError, match="another netlist") as error:
        predict.compare_schematic(prediction, predict.read_schematic(path))
    say(f"other fingerprint: {error.value}")

    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith(predict.FINGERPRINT)))
    with pytest.raises(PredictError, match="no netlist fingerprint") as error:
        predict.compare_schematic(prediction, predict.read_schematic(path))
    say(f"no fingerprint: {error.value}")


def test_fingerprint_follows_the_benches(tmp_path):
    design = record.load(DESIGN)
    for name in predict.SCHEMATIC_BENCHES:
        (tmp_path / name).write_text((predict.BENCHES / name).read_text())
    same = predict.fingerprint(design, tmp_path)
    (tmp_path / "ac.sp").write_text((predict.BENCHES / "ac.sp").read_text().replace("1p", "2p"))
    say("a changed ac deck changes the fingerprint, a missing deck fails")
    assert same == predict.fingerprint(design)
    assert predict.fingerprint(design, tmp_path) != same
    (tmp_path / "op.sp").unlink()
    with pytest.raises(PredictError, match="op.sp"):
        predict.fingerprint(design, tmp_path)
