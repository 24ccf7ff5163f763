# Prediction against the schematic

import math
import shutil
from pathlib import Path

import pytest

from davga_sizer import cli, predict, record, sizing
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
    ("phase_margin", 61.999, 60.0, True),
    ("phase_margin", 62.001, 60.0, False),
    ("phase_margin", 58.001, 60.0, True),
    ("phase_margin", 57.999, 60.0, False),
    ("gain_margin", 20.999, 20.0, True),
    ("gain_margin", 21.001, 20.0, False),
    ("gain_margin", 19.001, 20.0, True),
    ("gain_margin", 18.999, 20.0, False),
    ("loop_gain", 43.996, 40.0, True),
    ("loop_gain", 44.004, 40.0, False),
    ("loop_gain", 36.004, 40.0, True),
    ("loop_gain", 35.996, 40.0, False),
    ("input_noise", 11.499, 10.0, True),
    ("input_noise", 11.501, 10.0, False),
    ("input_noise", 8.501, 10.0, True),
    ("input_noise", 8.499, 10.0, False),
    ("settling", 124.9, 100.0, True),
    ("settling", 125.1, 100.0, False),
    ("settling", 75.1, 100.0, True),
    ("settling", 74.9, 100.0, False),
    ("overshoot", 10.999, 6.0, True),
    ("overshoot", 11.001, 6.0, False),
    ("overshoot", 1.001, 6.0, True),
    ("overshoot", 0.999, 6.0, False),
    ("peaking", 1.4999, 1.0, True),
    ("peaking", 1.5001, 1.0, False),
    ("peaking", 0.5001, 1.0, True),
    ("peaking", 0.4999, 1.0, False),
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
    ("loop_gain", 1.0, 1.105, True),
    ("loop_gain", 1.105, 1.0, False),
    ("input_noise", 10.0, 11.7, True),
    ("input_noise", 11.7, 10.0, False),
]


@pytest.mark.parametrize("kind, predicted, simulated, expected", BASES,
                         ids=[f"{kind}-{predicted:g}-{simulated:g}" for kind, predicted, simulated, _ in BASES])
def test_relative_base(kind, predicted, simulated, expected):
    item = Comparison("row", "tt", "", predicted, simulated, kind)
    say(f"{kind} predicted {predicted:g} against {simulated:g}: {100 * item.difference:+.2f} %, within {item.within}")
    assert item.difference == pytest.approx((predicted - simulated) / simulated, rel=1e-12)
    assert item.within is expected


# A figure that one side does not give is NaN; only a gain margin that neither gives agrees
ABSENT = [
    # kind, predicted, simulated, within
    ("gain_margin", math.nan, math.nan, True),
    ("gain_margin", math.nan, 20.0, False),
    ("gain_margin", 20.0, math.nan, False),
    ("phase_margin", math.nan, math.nan, False),
    ("phase_margin", math.nan, 60.0, False),
    ("phase_margin", 60.0, math.nan, False),
    ("loop_gain", math.nan, 3.7, False),
    ("loop_gain", 3.7, math.nan, False),
    ("input_noise", 10.0, math.nan, False),
]


@pytest.mark.parametrize("kind, predicted, simulated, expected", ABSENT,
                         ids=[f"{kind}-{predicted:g}-{simulated:g}" for kind, predicted, simulated, _ in ABSENT])
def test_absent_figures(kind, predicted, simulated, expected):
    item = Comparison("row", "tt", "6 dB", predicted, simulated, kind)
    say(f"{kind} predicted {predicted:g} against {simulated:g}: difference {predict._difference_text(item)}, "
        f"within {item.within}")
    assert item.within is expected
    assert predict._difference_text(item) == "none"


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


def first_keys() -> list[tuple[str, tuple]]:
    """Gain, bandwidth, supply and headroom, the rows that every copied run holds."""
    keys = []
    for corner in predict.SCHEMATIC_CORNERS:
        for setting in sizing.SETTINGS:
            place = (corner, ("gset", float(setting)))
            keys += [(f"gain_{setting}db", place), ("bandwidth", place)]
        keys.append(("supply_current", (corner, ("vdd", 1.8))))
        keys += [(f"headroom_{device}", (corner,)) for device in predict.HEADROOMS]
    return keys


def test_read_committed():
    found = predict.read_schematic()
    say(f"{predict.SCHEMATIC_FILE.name}: run {found.run[:40]!r}..., {len(found.values)} figures")
    assert "run of signoff/vga.toml" in found.run
    assert found.fingerprint is not None
    assert len(first_keys()) == 42
    assert all(key in found.values for key in first_keys())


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
        keys += [(row, corner, f"{setting} dB") for row, _, _ in predict.LOOP_ROWS for setting in sizing.SETTINGS]
        keys += [(row, corner, f"{setting} dB") for row, _, _ in predict.STEP_ROWS for setting in sizing.SETTINGS]
        keys.append(("noise_24db", corner, "24 dB"))
    return keys


# Listed misses, each under its brief:miss row of signoff/pending
KNOWN_MISSES = {
    ("loop.pm_main_deg", "tt", "24 dB"): "schematic_pm_main: predicted 104.12 deg, schematic 102.00 deg",
    ("cmloop.pm_cm_deg", "tt", "12 dB"): "schematic_pm_cm: predicted 113.67 deg, schematic 105.78 deg",
    ("cmloop.pm_cm_deg", "tt", "18 dB"): "schematic_pm_cm: predicted 107.14 deg, schematic 102.20 deg",
    ("loop.gm_main_db", "tt", "24 dB"): "schematic_gm_main: predicted 17.33 dB, schematic 15.90 dB",
    ("loop.gm_boost_db", "tt", "6 dB"): "schematic_gm_boost: predicted 36.52 dB, schematic 35.38 dB",
    ("loop.gm_boost_db", "tt", "12 dB"): "schematic_gm_boost: predicted 37.79 dB, schematic 36.58 dB",
    ("loop.gm_boost_db", "tt", "18 dB"): "schematic_gm_boost: predicted 36.52 dB, schematic 35.36 dB",
    ("cmloop.gm_cm_db", "tt", "6 dB"): "schematic_gm_cm: predicted none, schematic 28.59 dB",
    ("cmloop.gm_cm_db", "tt", "12 dB"): "schematic_gm_cm: predicted none, schematic 21.30 dB",
    ("cmloop.gm_cm_db", "tt", "18 dB"): "schematic_gm_cm: predicted none, schematic 20.68 dB",
    ("cmloop.gm_cm_db", "tt", "24 dB"): "schematic_gm_cm: predicted none, schematic 15.15 dB",
    ("loop.pm_main_deg", "ss_hot", "24 dB"): "schematic_pm_main: predicted 104.97 deg, schematic 102.54 deg",
    ("cmloop.pm_cm_deg", "ss_hot", "12 dB"): "schematic_pm_cm: predicted 115.67 deg, schematic 107.65 deg",
    ("cmloop.pm_cm_deg", "ss_hot", "18 dB"): "schematic_pm_cm: predicted 107.00 deg, schematic 103.14 deg",
    ("loop.gm_main_db", "ss_hot", "24 dB"): "schematic_gm_main: predicted 17.07 dB, schematic 15.66 dB",
    ("loop.gm_boost_db", "ss_hot", "6 dB"): "schematic_gm_boost: predicted 37.21 dB, schematic 35.50 dB",
    ("loop.gm_boost_db", "ss_hot", "12 dB"): "schematic_gm_boost: predicted 38.48 dB, schematic 36.70 dB",
    ("loop.gm_boost_db", "ss_hot", "18 dB"): "schematic_gm_boost: predicted 37.21 dB, schematic 35.50 dB",
    ("loop.gm_whole_db", "ss_hot", "12 dB"): "schematic_gm_whole: predicted 38.14 dB, schematic 37.06 dB",
    ("cmloop.gm_cm_db", "ss_hot", "6 dB"): "schematic_gm_cm: predicted none, schematic 27.70 dB",
    ("cmloop.gm_cm_db", "ss_hot", "12 dB"): "schematic_gm_cm: predicted none, schematic 20.50 dB",
    ("cmloop.gm_cm_db", "ss_hot", "18 dB"): "schematic_gm_cm: predicted none, schematic 21.30 dB",
    ("cmloop.gm_cm_db", "ss_hot", "24 dB"): "schematic_gm_cm: predicted none, schematic 15.29 dB",
    ("loop.pm_main_deg", "ff_cold", "24 dB"): "schematic_pm_main: predicted 102.42 deg, schematic 100.25 deg",
    ("cmloop.pm_cm_deg", "ff_cold", "12 dB"): "schematic_pm_cm: predicted 111.17 deg, schematic 103.74 deg",
    ("cmloop.pm_cm_deg", "ff_cold", "18 dB"): "schematic_pm_cm: predicted 106.93 deg, schematic 101.14 deg",
    ("cmloop.pm_cm_deg", "ff_cold", "24 dB"): "schematic_pm_cm: predicted 89.98 deg, schematic 86.77 deg",
    ("loop.gm_main_db", "ff_cold", "24 dB"): "schematic_gm_main: predicted 17.66 dB, schematic 16.14 dB",
    ("cmloop.gm_cm_db", "ff_cold", "6 dB"): "schematic_gm_cm: predicted none, schematic 29.44 dB",
    ("cmloop.gm_cm_db", "ff_cold", "12 dB"): "schematic_gm_cm: predicted none, schematic 22.14 dB",
    ("cmloop.gm_cm_db", "ff_cold", "18 dB"): "schematic_gm_cm: predicted none, schematic 20.51 dB",
    ("cmloop.gm_cm_db", "ff_cold", "24 dB"): "schematic_gm_cm: predicted none, schematic 15.04 dB",
}


def test_comparison_rows(comparisons):
    found = [(item.figure, item.corner, item.setting) for item in comparisons]
    say(f"{len(found)} comparisons")
    assert len(found) == 201
    assert found == expected_keys()


@pytest.mark.parametrize("key", [
    pytest.param(key, marks=pytest.mark.xfail(strict=True, reason=KNOWN_MISSES[key])) if key in KNOWN_MISSES
    else key for key in expected_keys()], ids=lambda key: "-".join(part.replace(" ", "") for part in key if part))
def test_within_tolerance(comparisons, key):
    item = next(item for item in comparisons if (item.figure, item.corner, item.setting) == key)
    say(f"{item.figure} at {f'{item.corner} {item.setting}'.strip()}: predicted {item.predicted:.4g}, schematic "
        f"{item.simulated:.4g}, {predict._difference_text(item)} against {predict._tolerance_text(item.kind)}")
    assert item.within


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


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """Stand-in bench decks and loop probe source, so that the fingerprint does not follow other people's edits."""
    benches = tmp_path / "benches"
    benches.mkdir()
    for name in predict.SCHEMATIC_BENCHES:
        (benches / name).write_text(f"* stand-in for {name}\n")
    source = tmp_path / "loop.py"
    source.write_text("# stand-in for the loop probe command\n")
    monkeypatch.setattr(predict, "BENCHES", benches)
    monkeypatch.setattr(predict, "LOOP_SOURCE", source)
    return benches, source


LOGS = {"loop": "schematic_loop.txt", "cmloop": "schematic_cmloop.txt"}

# The made-up run gives no main-loop gain margin at ff_cold, 24 dB, where the model gives one
NO_GAIN_MARGIN = ("loop", "ff_cold", 24)


def probe_run(tmp_path: Path, logs: dict[tuple[str, str, int], str | None] | None = None,
              folders: list[tuple[str, str]] | None = None) -> Path:
    """A sign-off run folder with values.csv, report.json and a command.log in every loop and cmloop folder."""
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "schematic_loop_values.csv", folder / "spec" / "values.csv")
    (folder / "report.json").write_text('{"version": "1.6c", "verdict": "OPEN"}')
    chosen = {NO_GAIN_MARGIN: "schematic_loop_no_gain_margin.txt", **(logs or {})}
    for bench in LOGS:
        for corner in predict.SCHEMATIC_CORNERS:
            for setting in sizing.SETTINGS:
                place = folder / "spec" / bench / f"{corner}_gset_{setting}"
                place.mkdir(parents=True)
                name = chosen.get((bench, corner, setting), LOGS[bench])
                if name is not None:
                    shutil.copy(CASES / name, place / "command.log")
    for bench, name in folders or []:
        (folder / "spec" / bench / name).mkdir()
    return folder


def test_copied_figures_carry_the_fingerprint(tree, tmp_path):
    design = record.load(DESIGN)
    out = tmp_path / "schematic.csv"
    predict.write_schematic(design, probe_run(tmp_path), out, "2026-12-22")
    found = predict.read_schematic(out)
    copied = {key: value for key, value in found.values.items() if key[0].startswith(("loop.", "cmloop."))}
    say(f"copied run: {found.run}; {len(found.values)} figures, {len(copied)} of them from the probe logs")
    assert found.fingerprint == predict.fingerprint(design)
    assert "verdict OPEN" in found.run

    # Seven loop figures at eleven places and four at ff_cold 24 dB, two common-mode figures at twelve
    assert len(copied) == 7 * 11 + 4 + 2 * 12
    assert found.values[("loop.gm_main_db", ("tt", ("gset", 6.0)))] == 20.4
    assert found.values[("loop.t_boost_100k", ("ff_cold", ("gset", 24.0)))] == 45.1
    assert ("loop.gm_main_db", ("ff_cold", ("gset", 24.0))) not in found.values
    assert not any(key[0] == "cmloop.gm_cm_db" for key in found.values)
    assert "loop.gm_boost_db,ss_hot gset=18,36.250,dB,schematic" in out.read_text().splitlines()


def test_failed_probe_run_is_copied_as_no_figure(tree, tmp_path):
    out = tmp_path / "schematic.csv"
    run = probe_run(tmp_path, {("loop", "ss_hot", 6): "schematic_cmloop_failed.txt"})
    predict.write_schematic(record.load(DESIGN), run, out, "2026-12-22")
    found = predict.read_schematic(out)
    missing = [key for key in found.values if key[0].startswith("loop.") and key[1] == ("ss_hot", ("gset", 6.0))]
    say(f"a loop run that failed at ss_hot, 6 dB leaves {len(missing)} loop figures there")
    assert missing == []
    assert ("loop.t_boost_100k", ("ss_hot", ("gset", 12.0))) in found.values


@pytest.mark.parametrize("report", [None, "{", '{"version": "1.6c"}'], ids=["missing", "garbled", "no-verdict"])
def test_copy_refuses_a_bad_report(tmp_path, report):
    with pytest.raises(PredictError) as error:
        predict.write_schematic(record.load(DESIGN), run_folder(tmp_path, report), tmp_path / "out.csv",
                                "2026-12-22")
    say(f"report {report!r}: {error.value}")
    assert not (tmp_path / "out.csv").exists()


def test_figures_of_another_netlist_are_refused(prediction, tree, tmp_path):
    path = tmp_path / "schematic.csv"
    predict.write_schematic(prediction.design, probe_run(tmp_path), path, "2026-12-22")
    text = path.read_text()
    current = predict.fingerprint(prediction.design)
    assert current in text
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


def test_fingerprint_covers_noise_deck_and_probe_source(tree):
    benches, source = tree
    design = record.load(DESIGN)
    same = predict.fingerprint(design)
    assert predict.SCHEMATIC_BENCHES == ("op.sp", "ac.sp", "noise.sp", "cmstep.sp", "cmstep_settle.py")

    (benches / "noise.sp").write_text("* another noise deck\n")
    noise = predict.fingerprint(design)
    (benches / "cmstep_settle.py").write_text("# another step measurement\n")
    step = predict.fingerprint(design)
    source.write_text("# another loop probe command\n")
    probe = predict.fingerprint(design)
    say(f"fingerprints {same[:12]}, after the noise deck {noise[:12]}, after the step script {step[:12]}, "
        f"after the probe source {probe[:12]}")
    assert len({same, noise, step, probe}) == 4

    for path in (benches / "noise.sp", benches / "cmstep.sp", source):
        path.unlink()
        with pytest.raises(PredictError, match=path.name) as error:
            predict.fingerprint(design)
        say(f"missing {path.name}: {error.value}")
        path.write_text("* back\n")


def test_real_fingerprint_refuses_a_missing_probe_source(tmp_path, monkeypatch):
    assert predict.LOOP_SOURCE == ROOT / "src" / "davga_sizer" / "loop.py"
    assert predict.BENCHES == ROOT / "benches"
    monkeypatch.setattr(predict, "LOOP_SOURCE", tmp_path / "loop.py")
    with pytest.raises(PredictError, match="loop.py: missing") as error:
        predict.fingerprint(record.load(DESIGN))
    say(f"no probe source: {error.value}")


# Probe logs

def test_read_log():
    values, commented, _ = predict.read_log(CASES / "schematic_loop.txt")
    say(f"schematic_loop.txt: {values}, comment lines {commented}")
    assert values == {"pm_main_deg": "62.100", "gm_main_db": "20.400", "pm_boost_deg": "88.400",
                      "gm_boost_db": "36.250", "t_boost_100k": "38.9000", "pm_whole_deg": "58.700",
                      "gm_whole_db": "17.900"}
    assert commented


LOG_REFUSED = [
    ("schematic_loop_unit.txt", r"line 2: 'gm_main_db = 20.400 dB' is not name = number"),
    ("schematic_loop_colon.txt", r"line 5: 't_boost_100k: 38.9000' is not name = number"),
    ("schematic_loop_nan.txt", r"line 2: 'gm_main_db = nan' is not name = number"),
    ("schematic_loop_twice.txt", r"line 8: gm_main_db is given twice"),
    ("schematic_loop_ngspice.txt", r"line 1: 'Note: No compatibility mode selected!' is not name = number"),
    ("schematic_loop_not_utf8.txt", "unreadable"),
    ("schematic_loop_absent.txt", "missing"),
    ("schematic_cmloop_failed_figures.txt", "the command failed .* but printed figures"),
]


@pytest.mark.parametrize("name, message", LOG_REFUSED, ids=[name for name, _ in LOG_REFUSED])
def test_read_log_refuses(name, message):
    with pytest.raises(PredictError, match=message) as error:
        predict.read_log(CASES / name)
    say(f"{name}: {error.value}")


def test_failed_run_gives_no_figure():
    values, _, message = predict.read_log(CASES / "schematic_cmloop_failed.txt")
    say(f"failed probe run: {values}, {message}")
    assert values == {} and message.startswith("davga-sizer: the return ratio never crosses unity")
    assert predict.read_log(CASES / "schematic_loop.txt").failure is None


COPY_REFUSED = [
    # logs of one folder, extra folders, message
    ({("loop", "tt", 12): "schematic_loop_unit.txt"}, [], "tt_gset_12/command.log: line 2"),
    ({("cmloop", "ss_hot", 6): None}, [], "ss_hot_gset_6/command.log: missing"),
    ({("loop", "ss_hot", 18): "schematic_loop_no_t_boost.txt"}, [], "ss_hot_gset_18/command.log: no t_boost_100k"),
    ({("loop", "tt", 6): "schematic_loop_no_comment.txt"}, [],
     "tt_gset_6/command.log: no gm_main_db, and no comment line that says why"),
    ({}, [("loop", "tt_gset_7")], "tt_gset_7: cannot place the run folder"),
    ({}, [("loop", "tt_gset_06")], "tt_gset_06: cannot place the run folder"),
    ({}, [("cmloop", "hot_gset_6")], "hot_gset_6: cannot place the run folder"),
    ({}, [("cmloop", "ss_cold_gset_6")], "ss_cold_gset_6: cannot place the run folder"),
    ({}, [("loop", "tt_6")], "tt_6: cannot place the run folder"),
]


@pytest.mark.parametrize("logs, folders, message", COPY_REFUSED,
                         ids=["garbled-line", "missing-log", "no-t-boost", "no-comment", "setting-7",
                              "setting-06", "no-corner", "other-corner", "no-gset"])
def test_copy_refuses_a_bad_probe_run(tree, tmp_path, logs, folders, message):
    out = tmp_path / "out.csv"
    with pytest.raises(PredictError, match=message) as error:
        predict.write_schematic(record.load(DESIGN), probe_run(tmp_path, logs, folders), out, "2026-12-22")
    say(f"{error.value}")
    assert not out.exists()


@pytest.mark.parametrize("removed, message", [("loop/ff_cold_gset_12", "loop: no run folder ff_cold_gset_12"),
                                               ("cmloop", "cmloop: missing")], ids=["one-folder", "bench"])
def test_copy_refuses_a_missing_run_folder(tree, tmp_path, removed, message):
    folder = probe_run(tmp_path)
    shutil.rmtree(folder / "spec" / removed)
    out = tmp_path / "out.csv"
    with pytest.raises(PredictError, match=message) as error:
        predict.write_schematic(record.load(DESIGN), folder, out, "2026-12-22")
    say(f"{error.value}")
    assert not out.exists()


# Loop and noise figures against the prediction

@pytest.fixture
def copied(prediction, tree, tmp_path) -> Path:
    out = tmp_path / "schematic.csv"
    predict.write_schematic(prediction.design, probe_run(tmp_path), out, "2026-12-22")
    return out


def find(items: list[Comparison], figure: str, corner: str, setting: str) -> Comparison:
    return next(item for item in items if (item.figure, item.corner, item.setting) == (figure, corner, setting))


def test_loop_rows_of_a_probe_run(prediction, copied):
    items = predict.compare_schematic(prediction, predict.read_schematic(copied))
    misses = [item for item in items if not item.within]
    say(f"{len(items)} comparisons, {len(misses)} misses")
    assert [(item.figure, item.corner, item.setting) for item in items] == expected_keys()

    # The made-up run's boosting-loop gain margin lies more than 1 dB under the model's
    boost = find(items, "loop.gm_boost_db", "ss_hot", "12 dB")
    say(f"boosting-loop gain margin at ss_hot 12 dB: predicted {boost.predicted:.2f}, schematic {boost.simulated}")
    assert boost.predicted - boost.simulated > 1 and boost.simulated == 36.25 and not boost.within

    # The reverse: a main-loop gain margin that only the model gives
    main = find(items, "loop.gm_main_db", "ff_cold", "24 dB")
    say(f"main-loop gain margin at ff_cold 24 dB: predicted {main.predicted:.2f}, schematic {main.simulated}")
    assert main.predicted > 0 and math.isnan(main.simulated) and not main.within

    # Neither side gives a common-mode gain margin
    cm = [item for item in items if item.figure == "cmloop.gm_cm_db"]
    assert len(cm) == 12 and all(math.isnan(item.predicted) and math.isnan(item.simulated) and item.within
                                 for item in cm)

    pm = find(items, "loop.pm_main_deg", "tt", "12 dB")
    gain = find(items, "cmloop.t_cm_dc", "ss_hot", "6 dB")
    noise = find(items, "noise_24db", "ff_cold", "24 dB")
    say(f"pm_main at tt 12 dB {pm.predicted:.2f} against {pm.simulated}, cm loop gain at ss_hot 6 dB "
        f"{gain.predicted:.3f} against {gain.simulated}, noise at ff_cold {noise.predicted:.2f} against "
        f"{noise.simulated}")
    assert pm.kind == "phase_margin" and pm.simulated == 62.1
    assert pm.predicted == prediction.figures["tt"].pm_main[12].degrees
    assert gain.kind == "loop_gain" and gain.predicted == prediction.figures["ss_hot"].cm_gain_1k[6]
    assert noise.kind == "input_noise" and noise.predicted == prediction.figures["ff_cold"].noise_nv


DROPPED = ["gain_6db,tt gset=6,", "bandwidth,ss_hot gset=24,", "supply_current,ff_cold vdd=1.8,",
           "headroom_snk,ff_cold,"]


@pytest.mark.parametrize("start", DROPPED, ids=lambda start: start.rstrip(",").replace(",", "-").replace(" ", "-"))
def test_missing_figure(prediction, copied, start):
    lines = copied.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1
    copied.write_text("".join(kept))
    row, where = start.rstrip(",").split(",")
    with pytest.raises(PredictError, match=f"no {row} at {where}$") as error:
        predict.compare_schematic(prediction, predict.read_schematic(copied))
    say(f"without {row} at {where}: {error.value}")


LOOP_DROPPED = [("loop.pm_main_deg,tt gset=6,", "loop.pm_main_deg", "tt", "6 dB"),
                ("cmloop.pm_cm_deg,ss_hot gset=24,", "cmloop.pm_cm_deg", "ss_hot", "24 dB"),
                ("cmloop.t_cm_dc,ff_cold gset=12,", "cmloop.t_cm_dc", "ff_cold", "12 dB"),
                ("loop.t_boost_100k,tt gset=18,", "loop.t_boost_100k", "tt", "18 dB"),
                ("noise_24db,ss_hot gset=24,", "noise_24db", "ss_hot", "24 dB")]


@pytest.mark.parametrize("start, figure, corner, setting", LOOP_DROPPED, ids=[case[1] for case in LOOP_DROPPED])
def test_missing_loop_figure_is_a_miss(prediction, copied, start, figure, corner, setting):
    lines = copied.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1
    copied.write_text("".join(kept))
    items = predict.compare_schematic(prediction, predict.read_schematic(copied))
    item = find(items, figure, corner, setting)
    lines = predict.comparison_lines(items, "a made-up run")
    say(f"without {figure} at {corner} {setting}: predicted {item.predicted:.4g}, schematic none, "
        f"within {item.within}")
    assert len(items) == 201
    assert math.isnan(item.simulated) and not item.within
    assert f"{figure} at {corner} {setting} (none)" in next(line for line in lines if line.startswith("Misses"))


def test_predicted_gain_margin_that_fails_is_refused(prediction, copied):
    figure = prediction.figures["tt"]
    broken = dict(figure.gm_main)
    broken[18] = "the return ratio at 1e+04 Hz is (nan+0j), not a finite nonzero number"
    saved = figure.gm_main
    figure.gm_main = broken
    try:
        with pytest.raises(PredictError, match="no gm_main at tt, 18 dB") as error:
            predict.compare_schematic(prediction, predict.read_schematic(copied))
    finally:
        figure.gm_main = saved
    say(f"{error.value}")


def test_loop_lines():
    items = [Comparison("pm_main", "tt", "6 dB", 61.24, 60.2, "phase_margin"),
             Comparison("loop.gm_main_db", "tt", "6 dB", 20.948, 20.4, "gain_margin"),
             Comparison("loop.gm_boost_db", "tt", "6 dB", math.nan, 41.25, "gain_margin"),
             Comparison("cmloop.gm_cm_db", "tt", "6 dB", math.nan, math.nan, "gain_margin"),
             Comparison("loop.t_boost_100k", "tt", "6 dB", 39.417, 38.9, "loop_gain"),
             Comparison("cm_gain", "tt", "6 dB", 1.376, 1.2, "loop_gain"),
             Comparison("noise_24db", "tt", "24 dB", 15.84, 16.1, "input_noise"),
             Comparison("cm_settle", "ss_hot", "18 dB", 230.4, 219.45, "settling"),
             Comparison("cm_overshoot", "ff_cold", "24 dB", 12.31, 6.61, "overshoot")]
    lines = predict.comparison_lines(items, "a made-up run")
    cells = [line.strip().removeprefix("* ").removeprefix("- ") for line in lines
             if line.strip().startswith(("* - ", "- "))]
    rows = [cells[index:index + 9] for index in range(0, len(cells), 9)]
    for row in rows[1:]:
        say(" | ".join(row))
    assert rows[0] == ["Row", "Corner", "Setting", "Unit", "Predicted", "Schematic", "Difference", "Tolerance",
                       "Within"]
    assert rows[1:] == [
        ["pm_main", "tt", "6 dB", "deg", "61.2", "60.2", "+1.0 deg", "2 deg", "yes"],
        ["loop.gm_main_db", "tt", "6 dB", "dB", "20.95", "20.40", "+0.55 dB", "1 dB", "yes"],
        ["loop.gm_boost_db", "tt", "6 dB", "dB", "none", "41.25", "none", "1 dB", "no"],
        ["cmloop.gm_cm_db", "tt", "6 dB", "dB", "none", "none", "none", "1 dB", "yes"],
        ["loop.t_boost_100k", "tt", "6 dB", "V/V", "39.42", "38.90", "+1.3 %", "10 %", "yes"],
        ["cm_gain", "tt", "6 dB", "V/V", "1.38", "1.20", "+14.7 %", "10 %", "no"],
        ["noise_24db", "tt", "24 dB", "nV/√Hz", "15.84", "16.10", "-1.6 %", "15 %", "yes"],
        ["cm_settle", "ss_hot", "18 dB", "ns", "230", "219", "+5.0 %", "25 %", "yes"],
        ["cm_overshoot", "ff_cold", "24 dB", "%", "12.3", "6.6", "+5.7 points", "5 points", "no"]]
    misses = next(line for line in lines if line.startswith("Misses"))
    say(misses)
    assert misses == ("Misses: loop.gm_boost_db at tt 6 dB (none); cm_gain at tt 6 dB (+14.7 %); cm_overshoot at "
                      "ff_cold 24 dB (+5.7 points).")


def test_make_predict_with_loop_rows(tree, copied, tmp_path, capsys):
    # What make predict runs, on a schematic file with the loop and noise rows
    doc = tmp_path / "sizing.rst"
    status = cli.main(["predict", str(DESIGN), "--limits", str(LIMITS), "--doc", str(doc), "--schematic",
                       str(copied)])
    printed = capsys.readouterr().out
    counted = next(line for line in printed.splitlines() if line.startswith("schematic:"))
    say(f"exit status {status}, {counted}")
    assert status == 0
    text = doc.read_text()
    for title in ("Main-loop gain margin (dB)", "Boosting-loop gain margin (dB)", "Common-mode gain margin (dB)",
                  "Common-mode loop gain at 1 kHz", "Predicted and simulated figures of the schematic"):
        assert f".. list-table:: {title}" in text
    assert "   * - loop.gm_boost_db" in text and "     - nV/√Hz" in text
    assert counted.endswith("of 201 figures within tolerance")


def test_summary_prints_each_loops_least_margin(prediction):
    lines = [line for line in predict.summary(prediction) if "least margins:" in line]
    for line in lines:
        say(line)
    assert [line.split()[0] for line in lines] == list(prediction.figures)
    for line, (name, figure) in zip(lines, prediction.figures.items()):
        least_main = min(margin.degrees for margin in figure.pm_main.values())
        assert f"main {least_main:.1f} deg" in line
        assert "boosting " in line and "common mode " in line and "peaking at most" in line
