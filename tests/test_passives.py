# Passives and switch tests

import argparse
import math
from pathlib import Path

import pytest

from davga_sizer import passives, record, spice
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

# Compensation switch of the committed record, in a DC run at its slowest point
COMP_SWITCH = record.load(Path(__file__).resolve().parents[1] / "designs" / "vga.toml").block.comp.switch
COMP_SWITCH_W_UM = COMP_SWITCH.total_w_um
COMP_SWITCH_CURRENT = 5e-6
COMP_SWITCH_POINT = ("ss", -40, 1.62)
COMP_SWITCH_TOLERANCE = 0.10

# Ladder unit body at tt by the kit's sky130_fd_pr__model__parasitic__cap_p2ps, which has an area term of
# 1.06e-4 F/m2 and no perimeter term. The res_high_po subcircuit hands it W - 0.001 um and L + 2.08 um, the
# length covering both heads, in two halves that add up to the whole area.
BODY_F_PER_UM2 = 1.06e-4 * 1e-12
UNIT_BODY_HAND_F = BODY_F_PER_UM2 * (passives.UNIT_SIZE[0] - 0.001) * (passives.UNIT_SIZE[1] + 2.08)
BODY_TOLERANCE = 0.20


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


def test_comp_switch_resistance_falls_with_gate_voltage(table):
    say("compensation switch Ron*W falls from VSG 1.5 to 2.0 V at every corner and temperature")
    for process in passives.PROCESSES:
        for temp_c in passives.TEMPERATURES:
            values = [table.comp_switch_ron_ohm_um(process, temp_c, vsg) for vsg in passives.COMP_SWITCH_VSG]
            assert all(later < earlier for earlier, later in zip(values, values[1:])), (process, temp_c)


def test_unit_body_matches_the_hand_figure(table):
    value = table.unit_body_f("typ")
    say(f"unit body at typ: {value * 1e15:.4f} fF, by hand {UNIT_BODY_HAND_F * 1e15:.4f} fF")
    assert value == pytest.approx(UNIT_BODY_HAND_F, rel=BODY_TOLERANCE)


def test_body_corners_are_ordered(table):
    for name, method in (("unit", table.unit_body_f), ("sense segment", table.sense_body_f)):
        high, typ, low = (method(corner) for corner in ("high", "typ", "low"))
        say(f"{name} body: high {high * 1e15:.4f}, typ {typ * 1e15:.4f}, low {low * 1e15:.4f} fF")
        assert high > typ > low


def test_junction_is_below_the_drain_capacitance(table):
    say("junction_w is positive and below drain_cap_w for every device, process and VDB")
    for device in passives.JUNCTION_DEVICES:
        for process in passives.PROCESSES:
            for vdb in passives.JUNCTION_VDB:
                junction = table.junction_f_per_um(device, process, vdb)
                whole = table.drain_cap_f_per_um(device, process, vdb)
                assert 0 < junction < whole, (device, process, vdb)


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
    kinds = {(point.kind, point.device) for point, _ in rows}
    say(f"{len(rows)} values compared, {len(problems)} beyond {100 * SLICE_TOLERANCE:g} %, "
        f"kinds {', '.join(sorted(f'{kind} {device}' for kind, device in kinds))}")
    assert {("ron_w", passives.COMP_SWITCH), ("body_cap", passives.RESISTOR)} <= kinds
    assert {("junction_w", device) for device in passives.JUNCTION_DEVICES} <= kinds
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
        "set num_threads=1",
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


def test_comp_switch_agrees_with_a_dc_run(table, tmp_path):
    process, temp_c, vsg = COMP_SWITCH_POINT
    l_um = passives.COMP_SWITCH_SIZE[1]
    deck = "\n".join([
        f"* compensation switch carrying {COMP_SWITCH_CURRENT * 1e6:g} uA from its source at the supply",
        spice.library_line(process),
        f".temp {temp_c}",
        f"vsupply supply 0 {vsg:g}",
        f"idrain drain 0 {COMP_SWITCH_CURRENT:g}",
        *(f"xswitch{index} drain 0 supply supply {spice.MODEL_NAMES[passives.COMP_SWITCH]} "
          f"w={COMP_SWITCH.w_um:g} l={COMP_SWITCH.l_um:g} nf=1" for index in range(1, COMP_SWITCH.fingers + 1)),
        ".control",
        "set num_threads=1",
        "op",
        "print v(drain)",
        ".endc",
        ".end",
        "",
    ])
    output = spice.run_all([spice.Job("comp_switch_dc", tmp_path, deck)], 1)["comp_switch_dc"]
    drop = vsg - spice.values(output)["v(drain)"]
    direct = drop / COMP_SWITCH_CURRENT
    tabulated = table.comp_switch_ron_ohm_um(process, temp_c, vsg) / COMP_SWITCH_W_UM
    say(f"compensation switch W = {COMP_SWITCH_W_UM:g} um at {process}, {temp_c} C, VSG {vsg} V: "
        f"{tabulated:.1f} ohm from the table, {direct:.1f} ohm from {drop * 1e3:.3f} mV at "
        f"{COMP_SWITCH_CURRENT * 1e6:g} uA")
    assert drop > 0
    assert tabulated == pytest.approx(direct, rel=COMP_SWITCH_TOLERANCE)


@pytest.mark.parametrize("drift, refused", [(0.9e-6, False), (1.1e-6, True), (-1.1e-6, True)])
def test_body_that_moves_with_temperature_is_refused(drift, refused):
    say(f"body_cap drifting by {drift * 1e6:g} ppm from 27 C to 125 C {'refused' if refused else 'kept'}")
    w_um, l_um = passives.UNIT_SIZE
    nominal = passives.Point("body_cap", passives.RESISTOR, "tt", 27, w_um, l_um)
    hot = passives.Point("body_cap", passives.RESISTOR, "tt", 125, w_um, l_um)
    rows = [(nominal, 1.5e-15), (hot, 1.5e-15 * (1 + drift))]
    if refused:
        with pytest.raises(PassivesError, match=r"^body_cap: res_high_po 5\.73 x 0\.5 um at tt"):
            passives.check_nominal_only(rows)
    else:
        passives.check_nominal_only(rows)


# Bad files
@pytest.mark.parametrize("name, message", [
    ("passives_no_such_file.csv", r"passives_no_such_file\.csv: no such file"),
    ("passives_bad_number.csv", r"passives_bad_number\.csv:4: value = '99\.8x2' is not a number"),
    ("passives_wrong_header.csv", r"passives_wrong_header\.csv:2: the header"),
    ("passives_short_row.csv", r"passives_short_row\.csv:4: 10 fields, expected 11"),
    ("passives_missing_row.csv", r"passives_missing_row\.csv: no row for body_cap res_high_po hh 27 C .* and 78 more"),
    ("passives_missing_ron_row.csv", r"passives_missing_ron_row\.csv: no row for ron_w nfet_01v8 ss 125 C "
                                     r".* vgs = 1\.1 V vsb = 0\.45 V$"),
    ("passives_missing_comp_switch_row.csv", r"passives_missing_comp_switch_row\.csv: no row for ron_w pfet_01v8 "
                                             r"ff 125 C .* vgs = 2 V vsb = 0 V$"),
    ("passives_missing_body_row.csv", r"passives_missing_body_row\.csv: no row for body_cap res_high_po ll 27 C "
                                      r"W/L = 0\.35/50 um$"),
    ("passives_missing_junction_row.csv", r"passives_missing_junction_row\.csv: no row for junction_w "
                                          r"pfet_01v8_lvt ss 27 C .* vdb = 1 V$"),
    ("passives_garbled_comp_switch.csv", r"passives_garbled_comp_switch\.csv:3: vsb = '' is not a number"),
    ("passives_garbled_body.csv", r"passives_garbled_body\.csv:3: unit 'fF' for body_cap, expected F"),
    ("passives_garbled_junction.csv", r"passives_garbled_junction\.csv:3: value = '3\.92281e-1\.6' is not a number"),
])
def test_bad_files_are_refused(name, message):
    say(f"{name} refused")
    with pytest.raises(PassivesError, match=message):
        passives.read(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("passives_tt_27_no_gate.out", r"passives_tt_27: the output has no value for imag\(vgatek2v1#branch\)"),
    ("passives_tt_27_gate_over_drain.out", r"passives_tt_27: imag\(vk2v1#branch\) and imag\(vgatek2v1#branch\) "
                                           r"give -.* for a junction_w, not positive"),
])
def test_bad_outputs_are_refused(name, message):
    say(f"{name} refused")
    with pytest.raises(PassivesError, match=message):
        passives.parse("tt", 27, (CASES / name).read_text())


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
    ("comp_switch_ron_ohm_um", dict(process="ss", temp_c=-40.1, vsg=1.62), "temp_c"),
    ("comp_switch_ron_ohm_um", dict(process="ff", temp_c=125.1, vsg=1.98), "temp_c"),
    ("comp_switch_ron_ohm_um", dict(process="tt", temp_c=27, vsg=1.49), "vsg"),
    ("comp_switch_ron_ohm_um", dict(process="tt", temp_c=27, vsg=2.01), "vsg"),
    ("junction_f_per_um", dict(device="pfet_01v8_lvt", process="tt", vdb=0.49), "vdb"),
    ("junction_f_per_um", dict(device="nfet_01v8", process="ss", vdb=1.01), "vdb"),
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
    ("comp_switch_ron_ohm_um", dict(process="fs", temp_c=27, vsg=1.8), "process"),
    ("unit_body_f", dict(res_corner="tt"), "res_corner"),
    ("sense_body_f", dict(res_corner="hl"), "res_corner"),
    ("junction_f_per_um", dict(device="pfet_01v8_hvt", process="tt", vdb=0.5), "device"),
    ("junction_f_per_um", dict(device="pfet_01v8", process="sf", vdb=0.5), "process"),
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
