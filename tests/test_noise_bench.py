# Noise bench on a stand-in and on the whole block

import math
import re
from pathlib import Path

import pytest

from davga_sizer import kit, netlist, record, spice, tables
from davga_sizer.spice import SpiceError
from deck_runs import run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "noise.sp"
DESIGN = ROOT / "designs" / "vga.toml"
CASES = ROOT / "tests" / "cases"

BOLTZMANN = 1.380649e-23
VCM_V = 1.3
GAIN_DB = 24
NOISE_HZ = 100e3
POINTS_PER_DECADE = 20
STAND_IN_TOLERANCE = 0.005
HAND_SUM_TOLERANCE = 0.20

# The stand-in decks set no temperature, so ngspice runs them at its default
STAND_IN_C = 27

# Model files of each corner, included in the same order as the sign-off's run decks
CORNERS = {
    "tt": {"fet": "tt", "res": "nom", "cap": "nom", "vdd": 1.8, "temp": 27},
    "ss_hot": {"fet": "ss", "res": "high", "cap": "high", "vdd": 1.62, "temp": 125},
}
RESCAP = {"nom": "typical", "high": "high"}
MODEL_FILES = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")

# One finger on the p side of each hand-sum device, its instance prefix in the netlist, and its kit device
DEVICES = {
    "MIN": ("xpair.xminp_1", "XMINP_", "nfet_01v8"),
    "MLD": ("xhalfp.xmld_1", "XMLD_", "pfet_01v8"),
    "MBST": ("xhalfp.xmbst_1", "XMBST_", "pfet_01v8_lvt"),
    "MOUT": ("xhalfp.xmout_1", "XMOUT_", "pfet_01v8_lvt"),
    "MSNK": ("xcmfb.xmsnkp_1", "XMSNKP_", "nfet_01v8"),
}
QUANTITIES = ("id", "gm", "vds", "vbs")

# Node that each drain current enters, weighted as in finding 4 of the design review
NODES = {"MLD": "d", "MBST": "s", "MOUT": "out", "MSNK": "out"}

# R1h from the voltage across one half of R1 and the current in its first unit
R1_NODES = ("v(xdut.sp)", "v(xdut.c)")
R1_CURRENT = "@r.xdut.xr1.xr11_1.rbody[i]"

_FIGURE = re.compile(r"^vn_100k_nv\s*=\s*(\S+)\s*$")
_SIZE = re.compile(r"\b([WL])=(\S+)")


def say(message: str) -> None:
    print(f"noise bench: {message}")


def printed(output: str) -> list[str]:
    return [match.group(1) for line in output.splitlines() if (match := _FIGURE.match(line.strip()))]


def figure(output: str) -> float:
    found = printed(output)
    assert len(found) == 1, f"expected exactly one vn_100k_nv line, got {found}"
    value = float(found[0])
    assert math.isfinite(value) and value > 0, f"vn_100k_nv = {found[0]}"
    return value


def nv(density: float) -> float:
    return math.sqrt(density) * 1e9


# Put lines ahead of .end, where they win over the bench's defaults
def append(deck: str, lines: list[str]) -> str:
    body, end = deck.rstrip().rsplit("\n", 1)
    assert end.strip().lower() == ".end", end
    return body + "\n" + "\n".join(lines) + f"\n{end}\n"


# Insert vcm and the stand-in after the title line
def stand_in_deck(stand_in: Path, extra: list[str] | None = None, vcm: bool = True) -> str:
    title, rest = BENCH.read_text().split("\n", 1)
    head = [title]
    if vcm:
        head.append(f".param vcm = {VCM_V}")
    head.append(f".include {stand_in}")
    deck = "\n".join(head) + "\n" + rest
    return append(deck, extra) if extra else deck


def kit_header(corner: str) -> list[str]:
    setting = CORNERS[corner]
    combined = kit.kit_root("sky130A") / "libs.tech" / "combined"
    rescap = f"res_{RESCAP[setting['res']]}__cap_{RESCAP[setting['cap']]}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for kind, value in (("fet", setting["fet"]), ("res", setting["res"]), ("cap", setting["cap"])):
        lines.append(f".include {combined}/continuous/parameters_{kind}_{value}.spice")
    lines += [f".include {combined}/continuous/models_{name}.spice" for name in MODEL_FILES]
    lines += [
        f".include {combined}/corners/{setting['fet']}.spice",
        f".include {combined}/corners/{setting['fet']}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
    ]
    return lines


# Runner deck of the block: kit, temperature, parameters and cells, the bench, then the corner's supply and gain
def block_deck(corner: str, cells: Path, gset: int | str = GAIN_DB) -> str:
    setting = CORNERS[corner]
    title, rest = BENCH.read_text().split("\n", 1)
    head = [title, *kit_header(corner), f".temp {setting['temp']}",
            f".include {cells / 'vga_params.spice'}", f".include {cells / 'vga.spice'}"]
    deck = "\n".join(head) + "\n" + rest
    return append(deck, [f".param vdd = {setting['vdd']}", f".param gset = {gset}"])


# Print the operating point of every hand-sum device ahead of the noise sweep
def with_probes(deck: str) -> str:
    lines = []
    for instance, _, device in DEVICES.values():
        names = [spice.device_param(f"xdut.{instance}", device, quantity) for quantity in QUANTITIES]
        lines.append("print " + " ".join(names))
    lines.append("print " + " ".join(R1_NODES) + " " + R1_CURRENT)
    probe = "\n".join(lines) + "\n"
    probed = deck.replace("\nnoise v(", f"\n{probe}noise v(", 1)
    assert probe in probed, "the bench has no noise line to probe ahead of"
    return probed


@pytest.fixture(scope="module")
def cells(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("cells")
    design = record.load(DESIGN)
    (folder / "vga.spice").write_text(netlist.block_netlist(design))
    (folder / "vga_params.spice").write_text(netlist.bench_params(design, 1e-6))
    return folder


# Finger count, W and L of the devices whose instance names start with the prefix
def fingers(text: str, prefix: str) -> tuple[int, float, float]:
    sizes = set()
    count = 0
    for line in text.splitlines():
        if re.match(rf"{prefix}\d+\s", line):
            count += 1
            found = dict(_SIZE.findall(line))
            sizes.add((float(found["W"]), float(found["L"])))
    assert count > 0, f"no {prefix} devices in the netlist"
    assert len(sizes) == 1, f"{prefix} devices differ in size: {sizes}"
    width, length = sizes.pop()
    return count, width, length


def reading(values: dict[str, float], name: str) -> float:
    key = name.lower()
    assert key in values, f"the run printed no {name}"
    return values[key]


def hand_sum(values: dict[str, float], text: str, corner: str) -> tuple[dict[str, float], dict[str, float]]:
    """Differential input-referred terms in V^2/Hz, both sides together, and the values they rest on."""
    setting = CORNERS[corner]
    four_kt = 4 * BOLTZMANN * (setting["temp"] + 273.15)

    # Drain-current noise of each side from the tables, at the run's current density and terminal voltages
    density = {}
    transconductance = {}
    for name, (instance, prefix, device) in DEVICES.items():
        count, width, length = fingers(text, prefix)
        point = {quantity: reading(values, spice.device_param(f"xdut.{instance}", device, quantity))
                 for quantity in QUANTITIES}
        if device.startswith("pfet"):
            assert abs(point["vbs"]) < 0.01, f"{name}: bulk is {point['vbs']:.3f} V off its source"
            source_bulk = 0.0
        else:
            source_bulk = max(0.0, -point["vbs"])
        row = tables.at_current(device, setting["fet"], setting["temp"], length, abs(point["vds"]),
                                source_bulk, abs(point["id"]) / width, w_um=width)
        density[name] = row.sid_w * width * count
        transconductance[name] = point["gm"] * count

    # Read R1h and k at the operating point
    drop = reading(values, R1_NODES[0]) - reading(values, R1_NODES[1])
    r1h = drop / reading(values, R1_CURRENT)
    assert r1h > 0, f"R1h = {r1h:g} ohm"
    gm_in = transconductance["MIN"]
    boost = transconductance["MOUT"] / transconductance["MBST"]
    weights = {"d": r1h + 1 / gm_in, "s": r1h, "out": r1h / (1 + boost)}

    terms = {"MIN": 2 * density["MIN"] / gm_in**2, "R1": four_kt * 2 * r1h}
    for name, node in NODES.items():
        terms[name] = 2 * density[name] * weights[node] ** 2
    basis = {"r1h": r1h, "gm_in": gm_in, "k": boost}
    return terms, basis


def agrees(bench: float, hand: float) -> bool:
    return abs(bench / hand - 1) <= HAND_SUM_TOLERANCE


def test_stand_in_read_at_100k(tmp_path):
    stand_in = CASES / "noise_one_pole.sp"
    output, errors, error = run(tmp_path, "one_pole", stand_in_deck(stand_in))
    assert error is None, f"{error}\n{errors}"
    found = figure(output)

    # Two 10 kOhm resistors behind a gain of 10 with its pole at 100 kHz
    values = {}
    for line in stand_in.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("gdrive", "gload", "cpole", "rnoisep"):
            values[fields[0]] = float(fields[-1])
    gain = values["gdrive"] / values["gload"]
    pole_hz = values["gload"] / (2 * math.pi * values["cpole"])
    resistor = math.sqrt(4 * BOLTZMANN * (STAND_IN_C + 273.15) * 2 * values["rnoisep"])

    def hand(frequency: float) -> float:
        return resistor * math.sqrt(1 + (frequency / pole_hz) ** 2) / gain * 1e9

    step = 10 ** (1 / POINTS_PER_DECADE)
    expected = hand(NOISE_HZ)
    difference = found / expected - 1
    say(f"stand-in {found:.4f} nV/rtHz, hand {expected:.4f} nV/rtHz at 100 kHz, difference {100 * difference:+.3f} %")
    say(f"stand-in neighbours would read {hand(NOISE_HZ / step):.4f} and {hand(NOISE_HZ * step):.4f} nV/rtHz")
    assert abs(difference) <= STAND_IN_TOLERANCE


def test_bench_brings_no_models():
    lines = [line.strip().lower() for line in BENCH.read_text().splitlines()]
    found = [line for line in lines if line.startswith((".include", ".lib", ".temp", ".subckt", ".option"))]
    say(f"model, cell, temperature and option lines in the bench: {found or 'none'}")
    assert not found
    assert lines[0].startswith("*") and lines[-1] == ".end"


@pytest.mark.parametrize("corner", list(CORNERS))
def test_block_prints_one_figure(tmp_path, cells, corner):
    output, errors, error = run(tmp_path, f"block_{corner}", block_deck(corner, cells))
    assert error is None, f"{error}\n{errors}"
    found = figure(output)
    setting = CORNERS[corner]
    say(f"{corner} ({setting['vdd']} V, {setting['temp']} C), {GAIN_DB} dB: vn_100k_nv = {found:.3f} nV/rtHz")


@pytest.mark.parametrize("corner", list(CORNERS))
def test_hand_sum(tmp_path, cells, corner):
    output, errors, error = run(tmp_path, f"hand_{corner}", with_probes(block_deck(corner, cells)))
    assert error is None, f"{error}\n{errors}"
    bench = figure(output)
    text = (cells / "vga.spice").read_text()
    terms, basis = hand_sum(spice.values(output), text, corner)

    say(f"{corner}: R1h {basis['r1h']:.1f} ohm, gm of MIN {1e3 * basis['gm_in']:.3f} mS "
        f"(1/gm {1 / basis['gm_in']:.1f} ohm), k {basis['k']:.3f}")
    for name, term in terms.items():
        say(f"{corner}: {name:5s} {nv(term):7.3f} nV/rtHz")
    hand = nv(sum(terms.values()))
    alone = nv(terms["MIN"] + terms["R1"])
    difference = bench / hand - 1
    say(f"{corner}: MIN and R1 alone {alone:.3f} nV/rtHz")
    say(f"{corner}: bench {bench:.3f} nV/rtHz, hand sum {hand:.3f} nV/rtHz, difference {100 * difference:+.1f} %")
    assert agrees(bench, hand)


@pytest.mark.parametrize("ratio, expected", [
    (1.19, True), (1.21, False), (0.81, True), (0.79, False),
    (math.sqrt(2), False), (1 / math.sqrt(2), False), (2.0, False), (0.5, False),
])
def test_agreement_bar(ratio, expected):
    say(f"bench at {ratio:.3f} times the hand sum: {'agrees' if expected else 'refused'}")
    assert agrees(10.0 * ratio, 10.0) is expected


def test_hand_sum_inputs():
    design = record.load(DESIGN)
    text = netlist.block_netlist(design)
    canned = (CASES / "noise_op_tt.txt").read_text()
    terms, _ = hand_sum(spice.values(canned), text, "tt")
    total = nv(sum(terms.values()))
    say(f"canned tt operating point: hand sum {total:.3f} nV/rtHz")
    assert math.isfinite(total) and total > 0

    # Drop each reading in turn, which must stop the sum
    lines = [line for line in canned.splitlines() if " = " in line]
    for index, line in enumerate(lines):
        partial = "\n".join(lines[:index] + lines[index + 1:])
        with pytest.raises(AssertionError, match="printed no"):
            hand_sum(spice.values(partial), text, "tt")
    say(f"each of {len(lines)} readings, when missing, stops the hand sum")

    # Garble one number
    garbled = canned.replace(lines[0].split(" = ")[1], "2.47.1e-06", 1)
    with pytest.raises(SpiceError, match="unreadable"):
        hand_sum(spice.values(garbled), text, "tt")
    say("a garbled reading stops the hand sum")


def test_gset_without_a_pin(tmp_path, cells):
    output, errors, error = run(tmp_path, "gset_9", block_deck("tt", cells, gset=9))
    say(f"gset 9: printed {printed(output) or 'no figure'}; runner {error or 'raised nothing'}")
    assert not printed(output)
    assert "gset selects no single gain pin" in output


@pytest.mark.parametrize("problem", ["no vcm", "gset twelve", "no vdiff"])
def test_broken_deck_fails(tmp_path, problem):
    stand_in = CASES / "noise_one_pole.sp"
    if problem == "no vcm":
        deck = stand_in_deck(stand_in, vcm=False)
    elif problem == "gset twelve":
        deck = stand_in_deck(stand_in, extra=[".param gset = twelve"])
    else:
        whole = stand_in_deck(stand_in)
        deck = "\n".join(line for line in whole.splitlines() if not line.startswith("vdiff ")) + "\n"
        assert len(deck.splitlines()) == len(whole.splitlines()) - 1
    output, errors, error = run(tmp_path, "broken", deck)
    say(f"{problem}: runner {error or 'raised nothing'}, printed {printed(output) or 'no figure'}")
    assert error is not None
    assert not printed(output)


# A sweep of 19 points a decade puts its point 40 at 127 kHz, which the bench must refuse to read
def test_sweep_off_100k_prints_nothing(tmp_path):
    whole = stand_in_deck(CASES / "noise_one_pole.sp")
    sweep = f"dec {POINTS_PER_DECADE} 1k 10meg"
    assert sweep in whole
    deck = whole.replace(sweep, "dec 19 1k 10meg", 1)
    output, errors, error = run(tmp_path, "off_grid", deck)
    say(f"19 points a decade: printed {printed(output) or 'no figure'}; runner {error or 'raised nothing'}")
    assert not printed(output)
    assert "the sweep has no point at 100 kHz" in output
