# Pair netlist tests

from pathlib import Path

import pytest

from davga_sizer import netlist, record
from davga_sizer.record import PairDesign, VgaDesign

DEFAULT_DESIGN = Path(__file__).resolve().parents[1] / "designs" / "vga_pair.toml"
PORTS = ["inp", "inn", "dp", "dn", "sp", "sn", "vss"]

# Terminal nets (d, g, s, b) each half must have
HALVES = {"A": ("dp", "inp", "sp", "vss"), "B": ("dn", "inn", "sn", "vss")}
DUMMY = ("vss", "vss", "vss", "vss")


def say(message: str) -> None:
    print(f"netlist: {message}")


def designs() -> list[VgaDesign]:
    return [record.load(DEFAULT_DESIGN),
            VgaDesign("pair_four_rows", "sky130A", PairDesign(w_um=8.0, l_um=0.5, fingers=16, rows=4,
                                                              dummies=2, guard_ring=True)),
            VgaDesign("pair_small", "sky130A", PairDesign(w_um=1.68, l_um=0.15, fingers=4, rows=2,
                                                          dummies=1, guard_ring=True))]


# Split each X line into instance, nets, model and parameters
def devices(text: str) -> list[dict]:
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        tokens = line.split()
        parameters = dict(token.split("=", 1) for token in tokens[6:])
        found.append({"instance": tokens[0], "nets": tuple(tokens[1:5]), "model": tokens[5],
                      "tokens": tokens, "parameters": parameters})
    return found


# Name the half a device belongs to, failing on mixed nets
def half_of(nets: tuple) -> str:
    for half, expected in HALVES.items():
        if nets == expected:
            return half
    if nets == DUMMY:
        return "dummy"
    raise AssertionError(f"nets {nets} mix the two halves")


@pytest.fixture(params=designs(), ids=lambda design: design.name)
def design(request):
    return request.param


def test_no_multiplier(design):
    say(f"{design.name}: every X line is a kit device and carries no m=")
    text = netlist.pair_subckt(design)
    found = devices(text)
    assert found
    for device in found:
        assert device["model"].startswith("sky130_fd_pr__"), device["tokens"]
        assert not any(token.lower().startswith(("m=", "mult=")) for token in device["tokens"])
    for line in text.splitlines():
        assert not line.upper().startswith("M"), line


def test_port_order(design):
    say(f"{design.name}: subckt ports are {' '.join(PORTS)}")
    lines = netlist.pair_subckt(design).splitlines()
    header = [line for line in lines if line.lower().startswith(".subckt")]
    assert len(header) == 1
    assert header[0].split() == [".subckt", design.name, *PORTS]
    assert lines[-1] == ".ends"


def test_finger_count_and_size(design):
    pair = design.pair
    say(f"{design.name}: each half has {pair.fingers} fingers of W = {pair.finger_w_um} L = {pair.l_um}")
    found = devices(netlist.pair_subckt(design))
    for half in HALVES:
        fingers = [device for device in found if half_of(device["nets"]) == half]
        assert len(fingers) == pair.fingers
        for device in fingers:
            assert float(device["parameters"]["W"]) == pytest.approx(pair.w_um / pair.fingers, abs=1e-9)
            assert float(device["parameters"]["L"]) == pytest.approx(pair.l_um, abs=1e-9)


def test_summed_width(design):
    say(f"{design.name}: the finger widths of each half add up to w_um = {design.pair.w_um}")
    found = devices(netlist.pair_subckt(design))
    for half in HALVES:
        total_nm = sum(round(float(device["parameters"]["W"]) * 1000)
                       for device in found if half_of(device["nets"]) == half)
        assert total_nm == round(design.pair.w_um * 1000)


def test_dummies(design):
    pair = design.pair
    expected = pair.rows * 2 * pair.dummies
    say(f"{design.name}: {expected} dummies, every terminal on vss")
    found = devices(netlist.pair_subckt(design))
    dummies = [device for device in found if device["instance"].startswith("XDUM")]
    assert len(dummies) == expected
    assert all(device["nets"] == DUMMY for device in dummies)
    assert sum(half_of(device["nets"]) == "dummy" for device in found) == expected


def test_halves_not_mixed(design):
    say(f"{design.name}: gate inp pairs with dp and sp, gate inn with dn and sn")
    found = devices(netlist.pair_subckt(design))
    for device in found:
        half = half_of(device["nets"])
        if half != "dummy":
            assert device["instance"].startswith({"A": "XMINP_", "B": "XMINN_"}[half])
    names = [device["instance"] for device in found]
    assert len(names) == len(set(names))


def test_centroid_order(design):
    pair = design.pair
    say(f"{design.name}: fingers follow the rows {' '.join(pair.pattern())}")
    found = devices(netlist.pair_subckt(design))
    order = "".join(half_of(device["nets"])[0] for device in found if device["nets"] != DUMMY)
    assert order == "".join(half * pair.slot_fingers for row in pair.pattern() for half in row)


def test_swap_is_detected(monkeypatch):
    say("a netlist with the drains of A and B swapped fails the half check")
    monkeypatch.setitem(netlist.HALF_NETS, "A", ("dn", "inp", "sp"))
    monkeypatch.setitem(netlist.HALF_NETS, "B", ("dp", "inn", "sn"))
    found = devices(netlist.pair_subckt(record.load(DEFAULT_DESIGN)))
    with pytest.raises(AssertionError, match="mix the two halves"):
        for device in found:
            half_of(device["nets"])
