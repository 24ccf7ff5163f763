# Sizer tests

import cmath
import math
from dataclasses import replace
from pathlib import Path

import pytest
from scipy.optimize import brentq

from davga_sizer import cli, mismatch, model, netlist, passives, predict, record, sizing, tables

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIMITS = ROOT / "signoff" / "vga.limits.toml"
VGA = ROOT / "designs" / "vga.toml"


def say(message: str) -> None:
    print(f"sizing: {message}", flush=True)


@pytest.fixture(scope="module")
def spec():
    return sizing.read_spec(LIMITS)


@pytest.fixture(scope="module")
def sizer(spec):
    return sizing.Sizer(spec, passives.load(), mismatch.load_pelgrom(sizing.PELGROM_FILE))


# Worst corner

@pytest.mark.parametrize("largest, expected", [(True, ("ff_cold", 0.41)), (False, ("ss_hot", 0.12))])
def test_worst_pick_in_both_orders(largest, expected):
    first = {"tt": 0.2, "ss_hot": 0.12, "ff_cold": 0.41}
    second = dict(reversed(list(first.items())))
    for values in (first, second):
        found = sizing.worst(values, largest)
        say(f"{'largest' if largest else 'least'} of {values}: {found}")
        assert found == expected


def test_worst_of_nothing_fails():
    with pytest.raises(sizing.SizingError):
        sizing.worst({}, True)


# Taps

@pytest.mark.parametrize("order", ["hot first", "cold first"])
def test_tap_choice_on_crossing_errors(order):
    # Two corners whose errors cross: one rises fast with the tap, the other slowly
    def hot(quarters: float) -> float:
        return 0.02 * (quarters - 100.3)

    def cold(quarters: float) -> float:
        return 0.005 * (quarters - 90.0) - 0.2

    corners = [hot, cold] if order == "hot first" else [cold, hot]
    chosen, worst, ideal = sizing.minimax_quarters(lambda quarters: [corner(quarters) for corner in corners])

    # By hand, the balance 0.02 (q - 100.3) = -(0.005 (q - 90) - 0.2) lies at q = 2.656 / 0.025 = 106.24
    errors = {q: max(abs(hot(q)), abs(cold(q))) for q in range(90, 121)}
    best = min(errors, key=errors.get)
    say(f"{order}: tap {chosen} quarters, worst {worst:.4f} dB, ideal {ideal:.4f} dB; by hand 106.24, best whole {best}")
    assert chosen == best == 106
    assert ideal == pytest.approx(0.02 * (106.24 - 100.3), abs=1e-3)


def test_committed_taps_round_within_budget(spec, sizer):
    design = record.load(VGA)
    found = predict.rounding(design, sizer, sizer.ops(design))
    for setting, extra in found.items():
        say(f"{setting} dB: the tap adds {extra:.4f} dB to the best fractional tap's worst error")
    assert all(0 <= extra <= sizing.PLANNED["rounding_db"] for extra in found.values())


# Capacitor windows

@pytest.mark.parametrize("settle_ns, overshoot_pct, expected", [
    (499.9, 19.9, (True, True)), (500.1, 19.9, (True, False)), (499.9, 20.1, (False, True)),
    (500.1, 20.1, (False, False))])
def test_step_bars_just_either_side(settle_ns, overshoot_pct, expected):
    found = sizing.cm_step_holds(sizing.CmStep(settle_ns, overshoot_pct, 10.0, 50.0), sizing.SETTLE_NS,
                                 sizing.OVERSHOOT_PCT)
    say(f"settling {settle_ns} ns, overshoot {overshoot_pct} %: overshoot holds {found[0]}, settling holds {found[1]}")
    assert found == expected


def test_step_without_figure_holds_nothing():
    assert sizing.cm_step_holds("the common-mode loop has a pole in the right half plane", 500, 20) == (False, False)


@pytest.mark.parametrize("low, high, empty", [(2e-12, 1e-12, True), (1e-12, 2e-12, False), (1e-12, 1e-12, False)])
def test_window_bounds_in_both_orders(low, high, empty):
    window = sizing.Window("comp 6 dB", low, high, low)
    say(f"{low * 1e12:g} to {high * 1e12:g} pF: {'empty' if window.empty else 'open'}")
    assert window.empty == empty


@pytest.fixture(scope="module")
def bank_windows(sizer):
    """Each setting's window on the committed bank, in units, with the bars it was found under."""
    design = record.load(VGA)
    ops = sizer.ops(design)
    found = sizer.bank_windows(design, ops)
    units = {setting: sizer.unit_window(design, ops, setting, found[setting]) for setting in sizing.SETTINGS}
    return design, ops, found, units


def with_units(design, setting, count):
    bank = design.block.comp
    counts = [count if each == setting else bank.units_on(each) for each in sizing.SETTINGS]
    table = record.to_dict(design)
    table["block"]["comp"].update(units=max(counts), on={f"g{each}": number
                                                        for each, number in zip(sizing.SETTINGS, counts)})
    return record.from_dict(table)


def test_one_unit_under_the_window_fails_a_margin_or_the_peaking(sizer, bank_windows):
    design, ops, found, units = bank_windows
    checked = 0
    for setting in sizing.SETTINGS:
        least, most = units[setting]
        if not least:
            say(f"{setting} dB: least count {least}, nothing under it to try")
            continue
        pm_bar, _ = sizer.bars()[found[setting][2]]
        holds = sizer.drawn_holds(with_units(design, setting, least - 1), ops, setting, pm_bar)
        at = sizer.drawn_holds(with_units(design, setting, least), ops, setting, pm_bar)
        say(f"{setting} dB: {least - 1} units {'hold' if holds else 'fail'}, {least} units "
            f"{'hold' if at else 'fail'} (margins over {pm_bar:g} deg, peaking under 1 dB)")
        assert not holds and at
        checked += 1
    assert checked


def test_one_unit_over_the_window_fails_its_bandwidth(sizer, bank_windows):
    design, ops, found, units = bank_windows
    checked = 0
    for setting in sizing.SETTINGS:
        least, most = units[setting]
        if most is None or most == sizing.BANK_MAX_UNITS:
            say(f"{setting} dB: the window reaches the bank's largest size, {most} units, so nothing lies past it")
            continue
        _, bar = sizer.bars()[found[setting][2]]
        quarters = design.block.taps_quarters[sizing.SETTINGS.index(setting)]
        figures = [sizing._bandwidth(sizing.half_circuit(with_units(design, setting, count), ops[sizer.sizing.name],
                                                         quarters, sizer.data)) for count in (most, most + 1)]
        say(f"{setting} dB: {most} units give {figures[0]:.2f} MHz, {most + 1} units {figures[1]:.2f} MHz, "
            f"against {bar:g} MHz")
        assert figures[0] >= bar > figures[1]
        checked += 1
    assert checked


def test_drawn_counts_lie_in_their_windows(bank_windows):
    design, _, _, units = bank_windows
    for setting in sizing.SETTINGS:
        least, most = units[setting]
        drawn = design.block.comp.units_on(setting)
        say(f"{setting} dB: {drawn} units drawn, window {least} to {most}")
        if least is not None and most is not None and least <= most:
            assert least <= drawn <= most
        else:
            assert drawn == most


# Bank at the MSNK gates

@pytest.fixture(scope="module")
def cm_windows(sizer):
    """Each setting's window of units at the MSNK gates on the committed bank, with the bars it was found under."""
    design = record.load(VGA)
    ops = sizer.ops(design)
    return design, ops, {setting: sizer.cm_window(design, ops, setting) for setting in sizing.SETTINGS}


def test_cm_counts_lie_in_their_windows(cm_windows):
    design, _, found = cm_windows
    for setting in sizing.SETTINGS:
        least, most, what = found[setting]
        drawn = design.block.cm_comp.units_on(setting)
        say(f"{setting} dB: {drawn} units drawn at the MSNK gates, window {least} to {most} under the {what}")
        assert least is not None and most is not None and least <= drawn <= most


def test_one_cm_unit_under_the_window_is_not_stable(sizer, cm_windows):
    design, ops, found = cm_windows
    checked = 0
    for setting in sizing.SETTINGS:
        least, _, what = found[setting]
        if not least:
            say(f"{setting} dB holds with no unit on")
            continue
        stable, _ = sizer.cm_holds(design, ops, setting, least - 1, sizer.cm_bars()[what])
        say(f"{setting} dB: {least - 1} units {'hold' if stable else 'fail'} the margin and overshoot bars")
        assert not stable
        checked += 1
    assert checked


def test_one_cm_unit_over_the_window_settles_late(sizer, cm_windows):
    design, ops, found = cm_windows
    for setting in sizing.SETTINGS:
        _, most, what = found[setting]
        if most == sizing.CM_BANK_MAX_UNITS:
            continue
        stable, fast = sizer.cm_holds(design, ops, setting, most + 1, sizer.cm_bars()[what])
        say(f"{setting} dB: {most + 1} units: stable {stable}, settles in time {fast}")
        assert stable and not fast


@pytest.mark.parametrize("steps, expected_s", [
    ([(300.0, 80.0), (120.0, 90.0)], 1.5e-6), ([(120.0, 90.0), (300.0, 80.0)], 1.5e-6),
    ([(301.0, 80.0), (120.0, 90.0)], 1.6e-6), ([(100.0, 260.0), (120.0, 90.0)], 1.3e-6)])
def test_step_bench_length_from_the_longest_step(spec, monkeypatch, steps, expected_s):
    design = record.load(VGA)
    values = iter([sizing.CmStep(settle, 5.0, 10.0, slowest) for settle, slowest in steps] * 20)
    monkeypatch.setattr(sizing, "cm_step", lambda half: next(values))
    stop = sizing.cmstep_stop_s(design, spec, passives.load())
    say(f"steps (settling, slowest) {steps}: the bench runs {stop * 1e9:.0f} ns after the step")
    assert stop == pytest.approx(expected_s, rel=1e-9)


def test_step_bench_length_needs_every_step(spec, monkeypatch):
    design = record.load(VGA)
    monkeypatch.setattr(sizing, "cm_step", lambda half: "the common-mode loop has a pole in the right half plane")
    with pytest.raises(sizing.SizingError, match="right half plane"):
        sizing.cmstep_stop_s(design, spec, passives.load())


@pytest.mark.parametrize("least, most, expected", [(3, 12, (6, False)), (12, 3, (3, True)), (0, 9, (0, False)),
                                                   (None, 5, (5, True)), (4, None, (4, True))])
def test_count_inside_a_window_in_both_orders(least, most, expected):
    found = sizing.pick_count(least, most)
    say(f"window {least} to {most}: {found}")
    assert found == expected


def test_empty_window_keeps_the_drawn_bias(spec, monkeypatch):
    tried = []
    design = record.load(VGA)

    def candidate(self, r1h_units, k, bias_mode, vcm=1.2):
        tried.append(bias_mode)
        window = sizing.Window("comp 24 dB", 2e-12, 1e-12, 2e-12, "14 units, empty under the limits as well")
        return design, {}, [window, sizing.Window("cm_comp", 1e-12, 2e-12, 1e-12)], \
            {setting: 0.0 for setting in sizing.SETTINGS}

    monkeypatch.setattr(sizing.Sizer, "candidate", candidate)
    monkeypatch.setattr(sizing.Sizer, "quick", lambda self, r1h_units, k, bias_mode, vcm: ((0, 0, 1.0), design))
    result = sizing.size(spec, r1h_choices=(6,), k_choices=(6,))
    say(f"tried {tried}, kept {result.design.block.bias_mode}; log: {result.log[-1]}")
    assert tried == ["fixed"]
    assert "no constant-gm reference" in result.log[-1]


def test_constant_gm_record_is_not_drawn():
    design = record.load(VGA)
    other = record.from_dict({**record.to_dict(design),
                              "block": {**record.to_dict(design)["block"], "bias_mode": "constant_gm"}})
    with pytest.raises(netlist.NetlistError) as error:
        netlist.block_netlist(other)
    say(str(error.value))
    assert "constant_gm" in str(error.value)


def peaking_rows(figures, value):
    figure = figures["tt"]
    saved = dict(figure.peaking_db)
    figure.peaking_db.update({setting: value for setting in sizing.SETTINGS})
    try:
        spec = sizing.read_spec(LIMITS)
        return [item for item in sizing.shortfalls(record.load(VGA), {"tt": figure}, spec,
                                                     {setting: 0.0 for setting in sizing.SETTINGS}, 1.0)
                if item.row == "peaking"]
    finally:
        figure.peaking_db.clear()
        figure.peaking_db.update(saved)


@pytest.mark.parametrize("value, listed", [(1.01, True), (0.99, False)])
def test_peaking_just_over_the_bar_is_a_shortfall(figures, value, listed):
    found = peaking_rows(figures, value)
    say(f"peaking {value} dB at every setting: {len(found)} shortfall rows")
    assert bool(found) == listed
    assert all(item.misses_limit and item.figure == f"{value:.2f} dB" for item in found)


# Shortfalls and strict mode

def test_impossible_noise_names_its_row(tmp_path, capsys):
    out = tmp_path / "vga.toml"
    assert cli.main(["size", str(CASES / "limits_noise_1nv.toml"), "-o", str(out)]) == 0
    printed = capsys.readouterr().out
    rows = [line for line in printed.splitlines() if line.strip().startswith("noise_24db")]
    say(f"{len(rows)} noise rows, first: {rows[0].strip() if rows else 'none'}")
    assert rows and all("1 nV/rtHz" in line and line.rstrip().endswith("yes") for line in rows)
    assert "noise_24db" in out.read_text()


def test_strict_writes_nothing_on_a_missed_limit(tmp_path):
    out = tmp_path / "vga.toml"
    status = cli.main(["size", str(CASES / "limits_noise_1nv.toml"), "-o", str(out), "--strict"])
    say(f"--strict exit status {status}, record written: {out.exists()}")
    assert status != 0 and not out.exists()


def test_same_inputs_give_the_same_record(tmp_path):
    out = tmp_path / "vga.toml"
    assert cli.main(["size", str(LIMITS), "-o", str(out)]) == 0
    say(f"{out.stat().st_size} bytes against the committed {VGA.stat().st_size}")
    assert out.read_bytes() == VGA.read_bytes()


# Inputs that must fail

@pytest.mark.parametrize("case, message", [("limits_garbled.toml", "not a readable TOML"),
                                           ("limits_no_rows.toml", "corner ss_hot is missing"),
                                           ("no_such_limits.toml", "No such file")])
def test_bad_limits_are_refused(case, message):
    with pytest.raises(sizing.SizingError) as error:
        sizing.read_spec(CASES / case)
    say(str(error.value))
    assert message in str(error.value)


def test_missing_table_fails_clearly(tmp_path):
    with pytest.raises(tables.TableError) as error:
        tables.at_current("nfet_01v8", "ss", 125, 2.0, 0.5, 0.5, 5e-7, data=tmp_path, w_um=5.0)
    say(str(error.value))
    assert "no such table" in str(error.value)


def test_garbled_table_fails_clearly(tmp_path):
    (tmp_path / "nfet_01v8_ss_125.csv").write_text((CASES / "garbled.spice").read_text())
    with pytest.raises(tables.TableError) as error:
        tables.at_current("nfet_01v8", "ss", 125, 2.0, 0.5, 0.5, 5e-7, data=tmp_path, w_um=5.0)
    say(str(error.value))


def test_missing_passives_fail_clearly(tmp_path):
    with pytest.raises(passives.PassivesError):
        passives.load(tmp_path / "passives.csv")


# Second opinion on a figure the sign-off does not simulate in this form

def test_supply_current_by_hand(spec):
    # Two halves of Ib1 + (1 + k) I(MBST), the CMFB tail, ibias and the PMOS reference it feeds
    design = record.load(VGA)
    block = design.block
    hand = (2 * (block.load_ua + (1 + block.k) * block.boost_ua) + block.cm_tail_ua + 2 * block.ibias_ua) / 1000
    found = predict.predict(design, spec).figures["tt"].supply_ma
    say(f"supply at tt: {found:.3f} mA, by hand without mirror error {hand:.3f} mA")
    assert found == pytest.approx(hand, rel=0.05)


# Loop figures of the committed design

@pytest.fixture(scope="module")
def figures(spec, sizer):
    return sizing.evaluate(record.load(VGA), spec, sizer.data, sizer.pelgrom)


def _gain_margin_text(margin) -> str:
    if margin is None or isinstance(margin, str):
        return str(margin).lower()
    return f"{margin.decibels:.2f} dB"


@pytest.mark.parametrize("corner", predict.SCHEMATIC_CORNERS)
def test_loop_figures_at_every_setting(figures, corner):
    found = figures[corner]
    for setting in sizing.SETTINGS:
        half = found.halves[setting]
        say(f"{corner} {setting} dB: gain margins main {_gain_margin_text(found.gm_main[setting])}, boost "
            f"{_gain_margin_text(found.gm_boost[setting])}, cm {_gain_margin_text(found.gm_cm[setting])}; "
            f"|T| boost at 100 kHz {found.boost_gain_100k[setting]:.3f}, cm at 1 kHz {found.cm_gain_1k[setting]:.3f}")
        for margins in (found.gm_main, found.gm_boost, found.gm_cm):
            assert not isinstance(margins[setting], str)
        assert found.cm_gain_1k[setting] == abs(model.cm_return(half, 1e3))
        assert found.boost_gain_100k[setting] == abs(model.boost_return(half, 100e3))

        # The sweep from 1 kHz leaves every phase margin as the 10 kHz sweep gave it
        for margins, function in ((found.pm_main, model.main_return), (found.pm_boost, model.boost_return),
                                  (found.pm_cm, model.cm_return)):
            assert margins[setting] == sizing._margin(function, half)


def _crossing_by_root(function, half, low_hz: float, high_hz: float, guess_low: float, guess_high: float) -> float:
    """-20 log10 |T| where the phase, held on the turn of the sweep's unwrapped phase, equals -180 deg."""
    def phase(log_hz: float) -> float:
        weight = (log_hz - math.log(low_hz)) / (math.log(high_hz) - math.log(low_hz))
        near = guess_low * (1 - weight) + guess_high * weight
        raw = math.degrees(cmath.phase(function(half, math.exp(log_hz))))
        return raw + 360 * round((near - raw) / 360)

    log_hz = brentq(lambda value: phase(value) + 180, math.log(low_hz), math.log(high_hz), xtol=1e-12)
    return -20 * math.log10(abs(function(half, math.exp(log_hz))))


@pytest.mark.parametrize("corner", predict.SCHEMATIC_CORNERS)
def test_main_gain_margin_against_root_finding(figures, corner):
    # Second opinion on the interpolation: find the -180 deg crossing of the same return ratio by root finding
    found = figures[corner]
    for setting in sizing.SETTINGS:
        half = found.halves[setting]
        values = model.response(model.main_return, half, model.LOOP_SWEEP_HZ)
        phases = model.unwrap(values)
        index = next(index for index in range(1, len(phases)) if phases[index - 1] > -180 >= phases[index])
        frequencies = model.LOOP_SWEEP_HZ
        root = _crossing_by_root(model.main_return, half, frequencies[index - 1], frequencies[index],
                                 phases[index - 1], phases[index])
        sweep = found.gm_main[setting].decibels
        say(f"{corner} {setting} dB: main-loop gain margin {sweep:.4f} dB from the sweep, {root:.4f} dB by root "
            f"finding, difference {sweep - root:+.4f} dB")
        assert abs(sweep - root) <= 0.05


# Finger widths of the record

def test_committed_record_holds_only_table_widths():
    design = record.load(Path(__file__).resolve().parents[1] / "designs" / "vga.toml")
    missing = sizing.table_widths_missing(design)
    say(f"designs/vga.toml: {len(missing)} devices off the table widths")
    assert missing == []


def test_a_finger_off_the_table_widths_is_named():
    design = record.load(Path(__file__).resolve().parents[1] / "designs" / "vga.toml")
    boost = replace(design.block.boost, w_um=7.395)
    trial = replace(design, block=replace(design.block, boost=boost))
    missing = sizing.table_widths_missing(trial)
    say(f"MBST at 7.395 um: {missing}")
    assert len(missing) == 1 and missing[0].startswith("boost: pfet_01v8_lvt finger 7.395 um")


def test_fet_for_draws_a_table_width_near_its_target():
    corner = sizing.read_spec(LIMITS).corner(sizing.SIZING_CORNER)
    for name, current in (("boost", 25e-6), ("cm_pair", 5e-6), ("nmirror", 5e-6), ("sink", 100e-6)):
        fet = sizing.fet_for(name, current, corner, 0.5)
        device, length, gm_id = sizing.TARGETS[name]
        wanted = current / tables.lookup(device, corner.process, corner.temp, length, 0.5, 0.0, gm_id,
                                         w_um=fet.w_um).id_w
        say(f"{name}: {fet.fingers} x {fet.w_um:g} um against {wanted:.3f} um wanted")
        assert fet.w_um in tables.WIDTHS_UM[device]
        assert abs(fet.total_w_um / wanted - 1) <= sizing.FINGER_TOLERANCE * 1.11
