# Block record tests

import dataclasses
from pathlib import Path

import pytest

from davga_sizer import record
from davga_sizer.record import RecordError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VGA = ROOT / "designs" / "vga.toml"


def say(message: str) -> None:
    print(f"block record: {message}", flush=True)


def vga_table() -> dict:
    return record.to_dict(record.load(VGA))


def refused(change) -> str:
    data = vga_table()
    change(data)
    with pytest.raises(RecordError) as error:
        record.from_dict(data)
    return str(error.value)


def accepted(change) -> None:
    data = vga_table()
    change(data)
    record.from_dict(data)


def setter(*path_and_value):
    *path, value = path_and_value

    def change(data: dict) -> None:
        target = data
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
    return change


# One grid step past each limit, and at the limit
PAST = [
    ("vcm_v under 1.1 V", ("block", "vcm_v", 1.099), "vcm_v"),
    ("vcm_v over 1.3 V", ("block", "vcm_v", 1.301), "vcm_v"),
    ("boost finger under the kit's width", ("block", "boost", "w_um", 0.415), "w_um"),
    ("boost length under the lvt minimum", ("block", "boost", "l_um", 0.345), "l_um"),
    ("switch length under the kit's minimum", ("block", "switch", "l_um", 0.145), "l_um"),
    ("sink finger past the tap reach", ("block", "sink", "w_um", 12.25), "w_um"),
    ("MIM side under 2 um", ("block", "comp", "side_um", 1.995), "side_um"),
    ("MIM side over 30 um", ("block", "comp", "side_um", 30.005), "side_um"),
    ("bank of no units", ("block", "comp", "units", 0), "units"),
    ("bank of negative units", ("block", "comp", "units", -1), "units"),
    ("bank switch of the wrong kind", ("block", "comp", "switch", "device", "nfet_01v8"), "switch.device"),
    ("bank logic of the wrong kind", ("block", "comp", "logic_p", "device", "nfet_01v8"), "logic_p.device"),
    ("unit length under 0.5 um", ("block", "unit", "l_um", 0.495), "l_um"),
    ("unit width not drawn by the kit", ("block", "unit", "w_um", 5.725), "w_um"),
    ("boost width off the grid", ("block", "boost", "w_um", 7.397), "w_um"),
    ("no fingers", ("block", "sink", "fingers", 0), "fingers"),
    ("tap under one unit", ("block", "taps_quarters", [3, 109, 260, 609]), "taps_quarters"),
    ("taps falling", ("block", "taps_quarters", [39, 260, 109, 609]), "taps_quarters"),
    ("three taps", ("block", "taps_quarters", [39, 109, 260]), "taps_quarters"),
    ("bias mode unknown", ("block", "bias_mode", "self_biased"), "bias_mode"),
    ("pmos part with an nmos", ("block", "boost", "device", "nfet_01v8"), "boost.device"),
    ("ibias not carried by the reference", ("block", "nmirror_ref", 3), "nmirror_ref"),
    ("tail under twice the load", ("block", "nmirror_tail", 40), "nmirror_tail"),
    ("ports of the pair cell", ("ports", list(record.PAIR_PORTS)), "ports"),
]
AT = [
    ("vcm_v at 1.1 V", ("block", "vcm_v", 1.1)),
    ("vcm_v at 1.3 V", ("block", "vcm_v", 1.3)),
    ("boost finger at the kit's width", ("block", "boost", "w_um", 0.42)),
    ("switch at the kit's minimum length", ("block", "switch", "l_um", 0.15)),
    ("sink finger at the tap reach", ("block", "sink", "w_um", 12.245)),
    ("MIM side at 2 um", ("block", "comp", "side_um", 2.0)),
    ("MIM side at 30 um", ("block", "comp", "side_um", 30.0)),
    ("unit at 0.5 um", ("block", "unit", "l_um", 0.5)),
]


@pytest.mark.parametrize("label, change, field", PAST, ids=[case[0] for case in PAST])
def test_past_a_limit_is_refused(label, change, field):
    message = refused(setter(*change))
    say(f"{label}: {message}")
    assert field in message


@pytest.mark.parametrize("label, change", AT, ids=[case[0] for case in AT])
def test_at_a_limit_is_accepted(label, change):
    say(label)
    accepted(setter(*change))


@pytest.mark.parametrize("name", [item.name for item in dataclasses.fields(record.BlockDesign)])
def test_missing_block_field_is_refused(name):
    def drop(data: dict) -> None:
        del data["block"][name]
    message = refused(drop)
    say(f"without {name}: {message}")
    assert name in message and "missing" in message


@pytest.mark.parametrize("part", ["boost", "comp", "unit", "cm_comp"])
def test_missing_part_field_is_refused(part):
    def drop(data: dict) -> None:
        del data["block"][part][next(iter(data["block"][part]))]
    message = refused(drop)
    say(f"{part} without its first field: {message}")
    assert f"block.{part}." in message


# Compensation bank: its unit count and its map of units by gain pin
def bank_change(**counts):
    def change(data: dict) -> None:
        data["block"]["comp"]["on"].update(counts)
    return change


def test_bank_units_missing_is_refused():
    def drop(data: dict) -> None:
        del data["block"]["comp"]["units"]
    message = refused(drop)
    say(f"bank without units: {message}")
    assert "block.comp.units" in message and "missing" in message


def test_bank_map_missing_is_refused():
    def drop(data: dict) -> None:
        del data["block"]["comp"]["on"]
    message = refused(drop)
    say(f"bank without its map: {message}")
    assert "block.comp.on" in message and "missing" in message


def test_bank_map_without_a_pin_is_refused():
    def drop(data: dict) -> None:
        del data["block"]["comp"]["on"]["g18"]
    message = refused(drop)
    say(f"map without g18: {message}")
    assert "block.comp.on.g18" in message


def test_bank_map_naming_an_unknown_setting_is_refused():
    message = refused(bank_change(g30=1))
    say(f"map with g30: {message}")
    assert "block.comp.on.g30" in message


def test_bank_map_count_negative_is_refused():
    message = refused(bank_change(g12=-1))
    say(f"g12 at -1 unit: {message}")
    assert "block.comp.on.g12" in message


def test_bank_map_count_not_a_whole_number_is_refused():
    message = refused(bank_change(g12=1.5))
    say(f"g12 at 1.5 units: {message}")
    assert "block.comp.on.g12" in message


def test_bank_map_count_past_the_bank_is_refused():
    data = vga_table()
    units = data["block"]["comp"]["units"]
    message = refused(bank_change(g6=units + 1))
    say(f"g6 at {units + 1} of {units} units: {message}")
    assert "block.comp.on.g6" in message
    accepted(bank_change(g6=units))
    accepted(bank_change(g6=0))


def test_bank_larger_than_every_setting_is_refused():
    def grow(data: dict) -> None:
        data["block"]["comp"]["units"] += 1
    message = refused(grow)
    say(f"one unit that no setting turns on: {message}")
    assert "block.comp.units" in message


def test_bank_map_not_a_table_is_refused():
    message = refused(setter("block", "comp", "on", [1, 2, 3, 4]))
    say(f"map as a list: {message}")
    assert "block.comp.on" in message


def test_bank_groups_follow_the_map():
    bank = record.CompBank(12.0, 5, (("g6", 3), ("g12", 5), ("g18", 5), ("g24", 0)), *(
        record.Fet(device, 2.0, 0.15, 1) for device in record.BANK_DEVICES.values()), "vdd")
    say(f"groups of 3, 5, 5, 0: {bank.groups()}")
    assert bank.groups() == [(1, 3, ("g6", "g12", "g18")), (4, 5, ("g12", "g18"))]
    assert [bank.units_on(setting) for setting in record.SETTINGS_DB] == [3, 5, 5, 0]


@pytest.mark.parametrize("bank, rail, device, fragment", [
    ("comp", "vss", "nfet_01v8", "block.comp.rail: must be vdd"),
    ("cm_comp", "vdd", "pfet_01v8", "block.cm_comp.rail: must be vss"),
    ("cm_comp", "gnd", "nfet_01v8", "block.cm_comp.rail: must be one of vdd, vss"),
    ("comp", 1, "pfet_01v8", "block.comp.rail")])
def test_bank_on_the_wrong_rail_is_refused(bank, rail, device, fragment):
    def change(data: dict) -> None:
        data["block"][bank]["rail"] = rail
        data["block"][bank]["switch"]["device"] = device
    message = refused(change)
    say(f"{bank} on rail {rail!r} with a {device} switch: {message}")
    assert fragment in message


@pytest.mark.parametrize("bank, device", [("comp", "nfet_01v8"), ("cm_comp", "pfet_01v8")])
def test_bank_switch_of_the_other_rail_is_refused(bank, device):
    message = refused(setter("block", bank, "switch", "device", device))
    say(f"{bank} switched by {device}: {message}")
    assert f"block.{bank}.switch.device" in message


def test_unknown_block_field_is_refused():
    message = refused(setter("block", "gain_trim", 1))
    say(message)
    assert "gain_trim" in message


def test_vga_record_survives_its_toml():
    design = record.load(VGA)
    text = record.dumps(design, "test")
    say(f"{len(text)} characters")
    assert record.loads(text) == design


def test_garbled_block_is_refused():
    data = vga_table()
    data["block"] = "not a table"
    with pytest.raises(RecordError, match="block"):
        record.from_dict(data)


def test_wrong_kit_name_is_refused():
    data = vga_table()
    data["kit"] = "nokit"
    with pytest.raises(RecordError, match="kit"):
        record.from_dict(data)
