# Passives and tap switch tests

import argparse
import math
from pathlib import Path

import pytest

from davga_sizer import passives, spice
from davga_sizer.passives import PassivesError

CASES = Path(__file__).resolve().parent / "cases"

# Ladder unit from the Pelgrom run (data/pelgrom.csv, row res_high_po_unit), a different deck
UNIT_PELGROM_OHM = 101.08
UNIT_TOLERANCE = 2e-3

# Sense segment W/L = 0.35/50 um at tt, 27 C, by the formula of the kit's res_high_po subcircuit.
# Widths under 0.69 um lose 0.0672*(0.69 - W) um, and one head term of 345.8312 ohm*um covers both
# contacts. The body carries tc1 = 0.514e-3 and tc2 = 0.122e-5 from tnom = 30 C, the head none.
SENSE_WEFF_UM = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)
SENSE_BODY_OHM = 325.0 * (50.0 + 0.247) / SENSE_WEFF_UM * (1 + 0.514e-3 * -3 + 0.122e-5 * 9)
SENSE_HEAD_OHM = 345.8312 / (SENSE_WEFF_UM + 0.1558)
SENSE_HAND_OHM = SENSE_BODY_OHM + SENSE_HEAD_OHM
SENSE_TOLERANCE = 0.05

# sw_cap_mim_ca of the kit's nominal capacitor parameters
MIM_KIT_F_PER_UM2 = 2e-15
MIM_TOLERANCE = 0.10

# Regenerated rows against the committed file, both from the same deck
SLICE_TOLERANCE = 5e-4

# Switch point for the DC step
STEP_V = 1e-3
STEP_VGS = 1.1
STEP_VSB = 0.45
STEP_TOLERANCE = 0.01


def say(message: str) -> None:
    print(f"passives: {message}", flush=True)


@pytest.fixture(scope="module")
def table() -> passives.Passives:
    passives.clear_cache()
    return passives.load()


# Committed values
def test_unit_matches_the_pelgrom_run(table):
    value = table.unit_ohm("typ", 27)
    say(f"unit at typ, 27 C: {value:.3f} ohm against {UNIT_PELGROM_OHM} ohm")
    assert value == pytest.approx(UNIT_PELGROM_OHM, rel=UNIT_TOLERANCE)


def test_sense_segment_matches_the_hand_figure(table):
    value = table.sense_segment_ohm("typ", 27)
    say(f"sense segment at typ, 27 C: {value:.1f} ohm, by hand {SENSE_BODY_OHM:.1f} + {SENSE_HEAD_OHM:.1f} "
        f"= {SENSE_HAND_OHM:.1f} ohm")
    assert value == pytest.approx(SENSE_HAND_OHM, rel=SENSE_TOLERANCE)


def test_mim_area_density_near_the_kit_value(table):
    area, perimeter = table.mim_parts("typ")
    say(f"MIM at typ: {area * 1e15:.4f} fF/um2 and {perimeter * 1e15:.4f} fF/um")
    assert area == pytest.approx(MIM_KIT_F_PER_UM2, rel=MIM_TOLERANCE)
    assert perimeter > 0
    for w_um, l_um in passives.MIM_SIZES:
        row = table.values[passives.make_key("capacitance", passives.MIM, "tt", 27, w_um, l_um)]
        assert table.mim_f("typ", w_um, l_um) == pytest.approx(row, rel=1e-9)


def test_resistor_corners_are_ordered(table):
    for temp_c in passives.TEMPERATURES:
        high, typ, low = (table.unit_ohm(corner, temp_c) for corner in ("high", "typ", "low"))
        say(f"unit at {temp_c} C: high {high:.2f}, typ {typ:.2f}, low {low:.2f} ohm")
        assert high > typ > low


def test_switch_resistance_falls_with_gate_voltage(table):
    say("Ron*W falls from VGS 0.8 to 1.8 V at every corner, temperature and VSB")
    for process in passives.PROCESSES:
        for temp_c in passives.TEMPERATURES:
            for vsb in passives.SWITCH_VSB:
                values = [table.switch_ron_ohm_um(process, temp_c, vgs, vsb) for vgs in passives.SWITCH_VGS]
                assert all(later < earlier for earlier, later in zip(values, values[1:])), (process, temp_c, vsb)


# ngspice runs
def test_regenerated_slice_matches_the_file(table, tmp_path):
    name = passives.run_name("tt", 27)
    say(f"regenerating {name} in {tmp_path}")
    output = spice.run_all([spice.Job(name, tmp_path / name, passives.deck("tt", 27))], 1)[name]
    rows = passives.parse("tt", 27, output)
    problems = []
    for point, value in rows:
        committed = table.values[point.key]
        if abs(value - committed) > SLICE_TOLERANCE * committed:
            problems.append(f"{point.key}: {value:.6g} against {committed:.6g}")
    say(f"{len(rows)} values compared, {len(problems)} beyond {100 * SLICE_TOLERANCE:g} %")
    assert rows
    assert not problems


def test_switch_agrees_with_a_dc_step(table, tmp_path):
    w_um, l_um = passives.SWITCH_SIZE
    model = spice.MODEL_NAMES[passives.SWITCH]
    deck = "\n".join([
        "* tap switch with its drain 1 mV above its source",
        spice.library_line("tt"),
        ".temp 27",
        f"vsource source 0 {STEP_VSB:g}",
        f"vdrain drain 0 {STEP_VSB + STEP_V:g}",
        f"vgate gate 0 {STEP_VSB + STEP_VGS:g}",
        f"xswitch drain gate source 0 {model} w={w_um:g} l={l_um:g} nf=1",
        ".control",
        "op",
        f"print i(vdrain) {spice.device_param('xswitch', passives.SWITCH, 'gds')}",
        ".endc",
        ".end",
        "",
    ])
    output = spice.run_all([spice.Job("switch_step", tmp_path, deck)], 1)["switch_step"]
    found = spice.values(output)
    stepped = w_um * STEP_V / abs(found["i(vdrain)"])
    intrinsic = w_um / found[spice.device_param("xswitch", passives.SWITCH, "gds").lower()]
    tabulated = table.switch_ron_ohm_um("tt", 27, STEP_VGS, STEP_VSB)
    say(f"Ron*W at tt, 27 C, VGS {STEP_VGS} V, VSB {STEP_VSB} V: {tabulated:.1f} ohm*um in the table, "
        f"{stepped:.1f} from the 1 mV step, {intrinsic:.1f} from the model's gds alone")
    assert tabulated == pytest.approx(stepped, rel=STEP_TOLERANCE)


# Bad files
@pytest.mark.parametrize("name, message", [
    ("passives_no_such_file.csv", r"passives_no_such_file\.csv: no such file"),
    ("passives_bad_number.csv", r"passives_bad_number\.csv:4: value = '99\.8x2' is not a number"),
    ("passives_wrong_header.csv", r"passives_wrong_header\.csv:2: the header"),
    ("passives_short_row.csv", r"passives_short_row\.csv:4: 10 fields, expected 11"),
    ("passives_missing_row.csv", r"passives_missing_row\.csv: no row for ron_w nfet_01v8 ss 125 C .* vgs = 1\.1 V"),
])
def test_bad_files_are_refused(name, message):
    say(f"{name} refused")
    with pytest.raises(PassivesError, match=message):
        passives.read(CASES / name)


# Lookups
OUTSIDE = [
    ("unit_ohm", dict(res_corner="typ", temp_c=125.1), "temp_c"),
    ("sense_segment_ohm", dict(res_corner="low", temp_c=-40.1), "temp_c"),
    ("switch_ron_ohm_um", dict(process="ss", temp_c=125.1, vgs=1.1, vsb=0.45), "temp_c"),
    ("switch_ron_ohm_um", dict(process="tt", temp_c=27, vgs=0.79, vsb=0.45), "vgs"),
    ("switch_ron_ohm_um", dict(process="tt", temp_c=27, vgs=1.81, vsb=0.45), "vgs"),
    ("switch_ron_ohm_um", dict(process="tt", temp_c=27, vgs=1.1, vsb=0.29), "vsb"),
    ("switch_ron_ohm_um", dict(process="tt", temp_c=27, vgs=1.1, vsb=0.76), "vsb"),
    ("drain_cap_f_per_um", dict(device="nfet_01v8", process="tt", vdb=0.49), "vdb"),
    ("drain_cap_f_per_um", dict(device="pfet_01v8", process="ff", vdb=1.01), "vdb"),
    ("mim_f", dict(cap_corner="typ", w_um=0.0, l_um=10.0), "w_um"),
    ("mim_f", dict(cap_corner="typ", w_um=10.0, l_um=-1.0), "l_um"),
]


@pytest.mark.parametrize("method, arguments, axis", OUTSIDE)
def test_lookup_just_outside_an_axis_is_refused(table, method, arguments, axis):
    say(f"{method}({arguments}) refused on {axis}")
    with pytest.raises(PassivesError, match=f"^{axis}:"):
        getattr(table, method)(**arguments)


@pytest.mark.parametrize("method, arguments, field", [
    ("unit_ohm", dict(res_corner="nom", temp_c=27), "res_corner"),
    ("mim_f", dict(cap_corner="tt", w_um=10.0, l_um=10.0), "cap_corner"),
    ("switch_ron_ohm_um", dict(process="sf", temp_c=27, vgs=1.1, vsb=0.45), "process"),
    ("drain_cap_f_per_um", dict(device="nfet_03v3", process="tt", vdb=0.5), "device"),
])
def test_unknown_names_are_refused(table, method, arguments, field):
    say(f"{field} = {arguments[field]!r} refused")
    with pytest.raises(PassivesError, match=f"^{field}: unknown"):
        getattr(table, method)(**arguments)


def test_midpoint_temperature_gives_the_mean(table):
    cold, nominal = table.unit_ohm("typ", -40), table.unit_ohm("typ", 27)
    middle = table.unit_ohm("typ", -6.5)
    say(f"unit at -6.5 C: {middle:.4f} ohm, between {cold:.4f} and {nominal:.4f} ohm")
    assert middle == pytest.approx((cold + nominal) / 2, rel=1e-12)


# Command
def test_command_refuses_no_workers(tmp_path, capsys):
    say("--jobs 0 refused before ngspice runs")
    parser = argparse.ArgumentParser(prog="davga-sizer")
    passives.register(parser.add_subparsers(dest="command", required=True))
    assert parser.parse_args(["passives"]).out == "data/passives.csv"
    args = parser.parse_args(["passives", "--jobs", "0", "--run-dir", str(tmp_path / "runs"),
                              "--out", str(tmp_path / "passives.csv")])
    assert args.run(args) == 2
    assert "--jobs" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
    assert not (tmp_path / "passives.csv").exists()
