# gm/ID table tests

import math
from pathlib import Path

import pytest

from davga_sizer import spice, tables
from davga_sizer.tables import Slice, Table, TableError

CASES = Path(__file__).resolve().parent / "cases"

# Regenerated slice against the committed file; both come from the same deck, so only the
# five significant digits of the CSV separate them
SLICE_TOLERANCE = 2e-4


def say(message: str) -> None:
    print(f"tables: {message}")


def case_table(name: str) -> Table:
    return Table(tables.read_table(CASES / name), name)


# Loader refusals on the committed tables
INSIDE = dict(device="nfet_01v8", corner="tt", temperature=27.0, l_um=2.0, vds=0.5, vsb=0.3, gm_id=10.0, w_um=5.0)
AXIS_CASES = [
    ("temperature", 125.1, 124.9),
    ("temperature", -40.1, -39.9),
    ("l_um", 0.149, 0.151),
    ("l_um", 8.01, 7.99),
    ("vds", 0.199, 0.201),
    ("vds", 1.401, 1.399),
    ("vsb", -0.001, 0.001),
    ("vsb", 0.601, 0.599),
]


@pytest.mark.parametrize("axis, outside, inside", AXIS_CASES)
def test_lookup_refuses_just_outside_each_axis(axis, outside, inside):
    say(f"{axis} = {outside} refused, {inside} accepted")
    point = tables.lookup(**dict(INSIDE, **{axis: inside}))
    assert point.id_w > 0
    with pytest.raises(TableError, match=f"^{axis}:"):
        tables.lookup(**dict(INSIDE, **{axis: outside}))


def test_lookup_refuses_gm_id_past_the_curve():
    curve = tables.table("nfet_01v8", "tt", 27, 5.0).curves[(2.0, 0.5, 0.3)]
    low, high = curve[0]["gm_id"], curve[-1]["gm_id"]
    say(f"gm/ID range {low:.4g} to {high:.4g} 1/V")
    for inside in (low * 1.001, high * 0.999):
        tables.lookup(**dict(INSIDE, gm_id=inside))
    for outside in (low * 0.999, high * 1.001):
        with pytest.raises(TableError, match="^gm_id:"):
            tables.lookup(**dict(INSIDE, gm_id=outside))


def test_lookup_refuses_unknown_corner_and_device():
    say("corner sf and device nfet_03v3 refused")
    with pytest.raises(TableError, match="^corner:"):
        tables.lookup(**dict(INSIDE, corner="sf"))
    with pytest.raises(TableError, match="^device:"):
        tables.lookup(**dict(INSIDE, device="nfet_03v3"))


def test_pfet_has_no_body_axis():
    say("pfet_01v8_lvt at VSB = 0.1 V refused")
    point = dict(INSIDE, device="pfet_01v8_lvt", vsb=0.0)
    assert tables.lookup(**point).id_w > 0
    with pytest.raises(TableError, match="^vsb:"):
        tables.lookup(**dict(point, vsb=0.1))


def test_lookup_returns_the_table_row_at_a_table_point():
    table = tables.table("nfet_01v8", "ss", 125, 5.0)
    row = table.curves[(2.0, 0.5, 0.0)][10]
    say(f"row at VGS = {row['vgs']} V read back")
    point = tables.lookup("nfet_01v8", "ss", 125, 2.0, 0.5, 0.0, row["gm_id"], w_um=5.0)
    for name in tables.FIGURES:
        assert getattr(point, name) == pytest.approx(row[name], rel=1e-9)


def test_every_lookup_path_returns_the_gate_split():
    table = tables.table("nfet_01v8", "tt", 27, 5.0)
    row = table.curves[(2.0, 0.9, 0.0)][20]
    say(f"Cgd/W {row['cgd_w']:.4g} and Cgs/W {row['cgs_w']:.4g} F/um read back by current and by VGS")
    for point in (tables.at_current("nfet_01v8", "tt", 27, 2.0, 0.9, 0.0, row["id_w"], w_um=5.0),
                  tables.at_vgs("nfet_01v8", "tt", 27, 2.0, 0.9, 0.0, row["vgs"], w_um=5.0)):
        assert point.cgd_w == pytest.approx(row["cgd_w"], rel=1e-5)
        assert point.cgs_w == pytest.approx(row["cgs_w"], rel=1e-5)


# Length columns
@pytest.mark.parametrize("name", ["tables_two_lengths.csv", "tables_two_lengths_reversed.csv"])
def test_lookup_picks_the_length_column(name):
    table = case_table(name)
    short = table.point(1.0, 0.5, 0.0, 15.0)
    long = table.point(2.0, 0.5, 0.0, 15.0)
    say(f"{name}: ID/W {short['id_w']:.3g} at L = 1 um, {long['id_w']:.3g} at L = 2 um")
    assert short["id_w"] == pytest.approx(2e-6)
    assert long["id_w"] == pytest.approx(4e-6)
    assert short["vth"] == pytest.approx(0.4)
    assert long["vth"] == pytest.approx(0.8)
    middle = table.point(math.sqrt(2.0), 0.5, 0.0, 15.0)
    assert middle["id_w"] == pytest.approx(2e-6 * math.sqrt(2.0))
    assert middle["vth"] == pytest.approx(0.6)


def test_lookup_interpolates_along_gm_id():
    table = case_table("tables_two_lengths.csv")
    found = table.point(1.0, 0.5, 0.0, 12.5)
    say(f"gm/ID 12.5 between rows at VGS 0.5 and 0.6 V gives VGS {found['vgs']:.4g} V")
    assert found["vgs"] == pytest.approx(0.55)
    assert found["id_w"] == pytest.approx(math.sqrt(2e-6 * 3e-6))


# Bad files
@pytest.mark.parametrize("name, message", [
    ("tables_wrong_header.csv", "header"),
    ("tables_garbled_row.csv", "not a number"),
    ("tables_short_row.csv", "fields"),
    ("tables_no_rows.csv", "no rows"),
    ("tables_missing.csv", "no such table"),
])
def test_bad_table_files_fail(name, message):
    say(f"{name} refused")
    with pytest.raises(TableError, match=message):
        tables.read_table(CASES / name)


def test_missing_table_fails_in_lookup(tmp_path):
    say("lookup in an empty folder refused")
    tables.clear_cache()
    with pytest.raises(TableError, match="no such table"):
        tables.lookup(**dict(INSIDE, data=tmp_path))


# Curve trimming
def curve(values):
    return [{"vgs": 0.1 * index, "gm_id": value, "id_w": 1e-6} for index, value in enumerate(values)]


@pytest.mark.parametrize("values, kept", [
    ([25, 24, 20, 10, 5, 1.5], [25, 24, 20, 10, 5]),
    ([20, 24, 25, 10, 5, 1.5], [25, 10, 5]),
    ([24, 20, 21, 10, 5], [21, 10, 5]),
    ([21, 20, 24, 10, 5], [24, 10, 5]),
])
def test_trim_keeps_the_falling_side_next_to_strong_inversion(values, kept):
    say(f"{values} keeps {kept}")
    assert [row["gm_id"] for row in tables.trim(curve(values))] == kept


def test_trim_drops_currents_under_the_floor():
    rows = curve([25, 20, 10])
    rows[0]["id_w"] = tables.ID_W_FLOOR * 0.99
    rows[1]["id_w"] = tables.ID_W_FLOOR
    say("a row just under 1 nA/um dropped, one at it kept")
    assert [row["gm_id"] for row in tables.trim(rows)] == [20, 10]


# ngspice output
CGG_F = 1e-14
SHARES = {"gate": 0.0, "drain": 0.2, "body": 0.3}

# The model's intrinsic charges as shares of Cgg, with the signs the kit's models print
CHARGES = {"cdg": -0.3, "cds": 0.4, "css": 0.6, "csg": -0.5, "cgs": -0.45}


def fake_output(piece: Slice, drop: str | None = None, garble: str | None = None,
                shares: dict[str, float] = SHARES, split_drop: tuple[str, str] | None = None) -> str:
    """Made-up output in which the drain and body runs take the given shares of Cgg off the gate current."""
    gate_current = -2 * math.pi * tables.CGG_HZ * CGG_F
    lines = []
    for dindex in range(len(tables.VDS_VALUES)):
        for bindex in range(len(tables.VSB_VALUES[piece.device])):
            lines.append(f"point d{dindex}b{bindex}")
            for lindex in range(len(piece.lengths_um)):
                for index in range(tables.VGS_POINTS):
                    instance = f"xl{lindex}g{index}"
                    current = 1e-9 * math.exp(index / 5)
                    gm = current * max(25 - index / 3, 2.5)
                    for name, value in (("id", current), ("gm", gm), ("gmbs", gm / 4), ("gds", gm / 50),
                                        ("vdsat", 0.1), ("vth", 0.5)):
                        lines.append(f"{spice.device_param(instance, piece.device, name)} = {value:e}")
                    for name, share in CHARGES.items():
                        lines.append(f"{spice.device_param(instance, piece.device, name)} = {share * CGG_F:e}")
                    lines.append(f"imag(v{instance}#branch) = {gate_current:e}")
                    lines.append(f"onoise.m.{instance}.m{spice.MODEL_NAMES[piece.device]} = 1e-12")

    # Add the split runs after the last operating point, as the deck prints them
    for dindex in range(len(tables.VDS_VALUES)):
        for bindex in range(len(tables.VSB_VALUES[piece.device])):
            for run, share in shares.items():
                lines.append(f"point d{dindex}b{bindex}{run}")
                for lindex in range(len(piece.lengths_um)):
                    for index in range(tables.VGS_POINTS):
                        line = f"imag(vxl{lindex}g{index}#branch) = {gate_current * (1 - share):.12e}"
                        if split_drop != (run, line.split()[0]):
                            lines.append(line)
    lines.append("point end")
    text = "\n".join(lines) + "\n"
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop)) + "\n"
    if garble:
        text = text.replace(f"{garble} = ", f"{garble} = nan-ish ", 1)
    return text


PIECE = Slice("pfet_01v8_lvt", "tt", 27, (2.0,))


def test_parse_reads_every_curve():
    rows = tables.parse(PIECE, fake_output(PIECE))
    say(f"{len(rows)} rows from a made-up output, Cgd and Cgs 20 % and 50 % of Cgg")
    assert {row["vds"] for row in rows} == set(tables.VDS_VALUES)
    assert all(row["sid_w"] == pytest.approx(1e-24 / tables.WIDTH_UM) for row in rows)
    assert all(row["cgd_w"] == pytest.approx(0.2 * CGG_F / tables.WIDTH_UM, rel=1e-9) for row in rows)

    # Cgs is half of Cgg and the intrinsic gate-source charge 45 %, so the source overlap is 5 %
    say("transcapacitances: cdg 30 %, cds 40 %, css 60 % + 5 %, csg 50 % + 5 % of Cgg")
    for name, share in (("cdg_w", 0.3), ("cds_w", 0.4), ("css_w", 0.65), ("csg_w", 0.55)):
        assert all(row[name] == pytest.approx(share * CGG_F / tables.WIDTH_UM, rel=1e-6) for row in rows), name
    assert all(row["cgs_w"] == pytest.approx(0.5 * CGG_F / tables.WIDTH_UM, rel=1e-9) for row in rows)


def test_parse_fails_on_a_missing_value():
    missing = spice.device_param("xl0g40", PIECE.device, "gds")
    say(f"output without {missing} refused")
    with pytest.raises(TableError, match="no value"):
        tables.parse(PIECE, fake_output(PIECE, drop=missing))


@pytest.mark.parametrize("charge", ["cdg", "cds", "css", "csg", "cgs"])
def test_parse_fails_on_a_missing_charge(charge):
    missing = spice.device_param("xl0g40", PIECE.device, charge)
    say(f"output without {missing} refused")
    with pytest.raises(TableError, match="no value"):
        tables.parse(PIECE, fake_output(PIECE, drop=missing))


def test_parse_fails_on_a_missing_noise_value():
    say("output without the noise of xl0g3 refused")
    with pytest.raises(TableError, match="noise"):
        tables.parse(PIECE, fake_output(PIECE, drop="onoise.m.xl0g3."))


def test_parse_fails_on_a_missing_gate_capacitance():
    say("output without the Cgg of xl0g50 refused")
    with pytest.raises(TableError, match="gate capacitance"):
        tables.parse(PIECE, fake_output(PIECE, drop="imag(vxl0g50#branch)"))


@pytest.mark.parametrize("run", ["gate", "drain", "body"])
def test_parse_fails_on_a_missing_share(run):
    say(f"output without the {run} run's gate current of xl0g50 refused")
    with pytest.raises(TableError, match=f"the {run} run gives no gate current for xl0g50"):
        tables.parse(PIECE, fake_output(PIECE, split_drop=(run, "imag(vxl0g50#branch)")))


@pytest.mark.parametrize("run", ["gate", "drain", "body"])
def test_parse_fails_on_a_missing_split_run(run):
    say(f"output without the {run} run at d1b0 refused")
    text = fake_output(PIECE).replace(f"point d1b0{run}\n", "point d1b0other\n")
    with pytest.raises(TableError, match=f"no {run} run at operating point d1b0"):
        tables.parse(PIECE, text)


@pytest.mark.parametrize("body", [0.8, 0.8 + 1e-6])
def test_parse_fails_on_a_cgs_at_or_under_zero(body):
    say(f"Cgs at or under zero refused (drain share 0.2, body share {body:g} of Cgg)")
    with pytest.raises(TableError, match="xl0g0 has a Cgs of"):
        tables.parse(PIECE, fake_output(PIECE, shares=dict(SHARES, body=body)))


def test_parse_accepts_a_cgs_just_over_zero():
    say("Cgs of 1e-6 Cgg accepted (drain share 0.2, body share 0.799999)")
    rows = tables.parse(PIECE, fake_output(PIECE, shares=dict(SHARES, body=0.8 - 1e-6)))
    assert all(0 < row["cgs_w"] < 2e-6 * CGG_F / tables.WIDTH_UM for row in rows)


@pytest.mark.parametrize("drain", [-0.02, 0.0, 0.02])
def test_parse_keeps_the_sign_of_cgd(drain):
    say(f"drain share {drain:g} of Cgg read as Cgd/W {drain * CGG_F / tables.WIDTH_UM:.3g} F/um")
    rows = tables.parse(PIECE, fake_output(PIECE, shares=dict(SHARES, drain=drain)))
    assert all(row["cgd_w"] == pytest.approx(drain * CGG_F / tables.WIDTH_UM, rel=1e-9, abs=1e-30)
               for row in rows)
    assert all(row["cgs_w"] == pytest.approx((0.7 - drain) * CGG_F / tables.WIDTH_UM, rel=1e-9) for row in rows)


def test_lookup_interpolates_cgd_linearly_across_zero():
    table = case_table("tables_cgd_sign.csv")
    found = table.point(1.0, 0.5, 0.0, 12.5)
    say(f"Cgd/W of -1e-17 and 3e-17 F/um on either side give {found['cgd_w']:.3g} F/um halfway")
    assert found["cgd_w"] == pytest.approx(1e-17)
    assert found["cgs_w"] == pytest.approx(math.sqrt(2e-16 * 8e-16))


def test_parse_fails_on_a_missing_operating_point():
    say("output without point d2b0 refused")
    text = fake_output(PIECE).replace("point d2b0", "point dXb0")
    with pytest.raises(TableError, match="d2b0"):
        tables.parse(PIECE, text)


def test_parse_fails_on_a_garbled_value():
    say("a garbled value refused")
    with pytest.raises(spice.SpiceError):
        spice.values("@m.xl0g1.msky130_fd_pr__pfet_01v8_lvt[gm] = 1.2e-0x4\n")


def test_slice_refuses_a_wrong_length_and_device():
    say("L = 0.15 um of pfet_01v8_lvt and device nokit_fet refused")
    with pytest.raises(TableError, match="l_um"):
        tables.deck(Slice("pfet_01v8_lvt", "tt", 27, (0.15,)))
    with pytest.raises(TableError, match="device"):
        tables.deck(Slice("nokit_fet", "tt", 27, (1.0,)))


# Regenerated slice
def test_regenerated_slice_matches_the_committed_table(tmp_path):
    piece = Slice("nfet_01v8", "tt", 27, (2.0,))
    say("regenerating nfet_01v8 tt 27 C at L = 2 um (1 ngspice run)")
    written = tables.build([piece], tmp_path / "data", tmp_path / "runs", workers=1)
    fresh = tables.rows_of(tables.read_table(written[0]))
    committed = [row for row in tables.rows_of(tables.read_table(tables.DATA / f"{piece.name}.csv"))
                 if row["l_um"] == 2.0 and row["w_um"] == 5.0]
    say(f"{len(fresh)} rows regenerated, {len(committed)} committed at L = 2 um")
    assert tables.compare(committed, fresh, SLICE_TOLERANCE) == []
    assert tables.compare(fresh, committed, SLICE_TOLERANCE) == []


def test_compare_finds_a_changed_figure_and_a_missing_row():
    rows = tables.rows_of(tables.read_table(CASES / "tables_two_lengths.csv"))
    changed = [dict(row) for row in rows]
    changed[1]["gds_id"] *= 1 + 2 * SLICE_TOLERANCE
    say("a 0.04 % change in gds/ID and a dropped row are found")
    assert len(tables.compare(rows, changed, SLICE_TOLERANCE)) == 1
    assert len(tables.compare(changed, rows, SLICE_TOLERANCE)) == 1
    assert tables.compare(rows[1:], rows, SLICE_TOLERANCE) == [f"no reference row at {dict(w_um=5.0, l_um=1.0, vds=0.5, vsb=0.0, vgs=0.4)}"]


# Finger widths
WIDTH_CASES = [(device, width) for device, widths in tables.WIDTHS_UM.items() for width in widths]


@pytest.mark.parametrize("device, width", WIDTH_CASES)
def test_width_one_grid_step_off_a_table_width_is_refused(device, width):
    point = dict(INSIDE, device=device, vsb=0.0, w_um=width)
    say(f"{device} at W {width:g} um read, {width - 0.005:g} and {width + 0.005:g} um refused")
    assert tables.lookup(**point).id_w > 0
    for off in (width - 0.005, width + 0.005):
        with pytest.raises(TableError, match=rf"^w_um: finger width {off:g} um of {device}"):
            tables.lookup(**dict(point, w_um=off))


def test_narrow_finger_carries_less_current_per_um_than_a_wide_one():
    narrow = tables.lookup(**dict(INSIDE, w_um=1.0))
    wide = tables.lookup(**dict(INSIDE, w_um=7.0))
    say(f"ID/W at gm/ID 10: {narrow.id_w:.4g} A/um at 1 um, {wide.id_w:.4g} A/um at 7 um")
    assert narrow.id_w != pytest.approx(wide.id_w, rel=0.01)


@pytest.mark.parametrize("axis, edge, past", [
    ("l_um", 0.15, 0.149), ("l_um", 8.0, 8.01), ("vds", 0.2, 0.199), ("vds", 1.4, 1.401),
    ("vsb", 0.0, -0.001), ("vsb", 0.6, 0.601), ("temperature", -40.0, -40.1), ("temperature", 125.0, 125.1),
])
def test_lookup_at_each_axis_edge_and_one_step_past(axis, edge, past):
    say(f"{axis} at its edge {edge:g} read, {past:g} refused")
    assert tables.lookup(**dict(INSIDE, **{axis: edge})).id_w > 0
    with pytest.raises(TableError, match=f"^{axis}: {past:g} is outside"):
        tables.lookup(**dict(INSIDE, **{axis: past}))


def test_load_gives_a_frame_of_every_width():
    frame = tables.load("pfet_01v8_lvt", "tt", 27)
    widths = sorted(set(frame["w_um"]))
    picked = frame.query("w_um == 7 and l_um == 1 and vds == 0.5")
    say(f"pfet_01v8_lvt tt 27 C: {len(frame)} rows, widths {widths}, {len(picked)} rows at W 7 um, L 1 um")
    assert tuple(frame.columns) == tables.COLUMNS
    assert widths == list(tables.WIDTHS_UM["pfet_01v8_lvt"])
    assert len(picked) > 10


@pytest.mark.parametrize("name, message", [
    ("tables_missing.csv", "no such table"),
    ("tables_garbled_row.csv", "not a number"),
    ("tables_short_row.csv", "fields"),
    ("tables_long_row.csv", "fields"),
])
def test_frame_of_a_missing_or_garbled_file_names_it(tmp_path, name, message):
    source = CASES / name
    folder = tmp_path / "data"
    folder.mkdir()
    if source.is_file():
        (folder / "nfet_01v8_tt_27.csv").write_text(source.read_text())
    tables.clear_cache()
    say(f"{name} as nfet_01v8_tt_27.csv refused")
    with pytest.raises(TableError, match=message) as error:
        tables.load("nfet_01v8", "tt", 27, folder)
    assert "nfet_01v8_tt_27.csv" in str(error.value)
    tables.clear_cache()


def test_a_field_that_is_not_finite_is_refused(tmp_path):
    text = (CASES / "tables_two_lengths.csv").read_text().split("\n")
    rows = [index for index, line in enumerate(text) if line and not line.startswith(("#", "w_um"))]
    text[rows[2]] = text[rows[2]].replace(",0.05,", ",inf,", 1)
    path = tmp_path / "tables_infinite.csv"
    path.write_text("\n".join(text))
    say("a gds/ID of inf on the third data row refused")
    with pytest.raises(TableError, match="data row 3: a field is not finite"):
        tables.read_table(path)
