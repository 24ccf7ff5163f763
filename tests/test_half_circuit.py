# Half-circuit second opinion

import functools
import math
import re
from pathlib import Path

import pytest

from davga_sizer import mismatch, passives, record, sizing, spice
from davga_sizer.kit import spice_library

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tests" / "cases" / "half_circuit.sp"
DESIGN = ROOT / "designs" / "vga.toml"
LIMITS = ROOT / "signoff" / "vga.limits.toml"
RUNS = ROOT / "build" / "half_circuit"

CORNER = "ss_hot"
PROCESS_SECTION = "ss"
FREQUENCY_HZ = 100e3
CM_GAIN = 1e4
CM_SWING_V = 0.5
BENCH_ERROR_V = 1e-3
WORKERS = 3

# Tolerances
GAIN_TOLERANCE_DB = 0.1
GM_TOLERANCE = 0.05
BOOST_TOLERANCE = 0.05
NOISE_TOLERANCE = 0.15

# Passive corner swaps on the process section, as sign-off composes ss_hot
PASSIVE_SWAPS = (
    ("parameters_res_nom", "parameters_res_high"),
    ("parameters_cap_nom", "parameters_cap_high"),
    ("res_typical__cap_typical", "res_high__cap_high"),
)

RESISTOR = passives.MODELS[passives.RESISTOR]
MIM = passives.MODELS[passives.MIM]


def say(message: str) -> None:
    print(f"half circuit: {message}", flush=True)


def need(found: dict[str, float], name: str) -> float:
    if name.lower() not in found:
        raise AssertionError(f"ngspice printed no value for {name}")
    return found[name.lower()]


# Model library

def library_lines(kit_name: str) -> str:
    """The process section with its passives swapped to the high corner."""
    path = spice_library(kit_name)
    text = path.read_text()
    match = re.search(rf"^\.lib {PROCESS_SECTION}\s*$(.*?)^\.endl {PROCESS_SECTION}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    assert match, f"{path} has no section {PROCESS_SECTION}"

    # Keep the parameters and includes, the includes with absolute paths
    lines = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].lower() not in (".param", ".include"):
            continue
        if words[0].lower() == ".include":
            line = f".include {path.parent / words[1]}"
        lines.append(line)

    # Swap the passives to the high corner
    body = "\n".join(lines)
    for old, new in PASSIVE_SWAPS:
        assert old in body, f"section {PROCESS_SECTION} of {path} does not include {old}"
        body = body.replace(old, new)

    # Check that every swapped include exists
    for line in body.splitlines():
        if line.startswith(".include"):
            assert Path(line.split()[1]).is_file(), f"{line.split()[1]} is missing"
    return body


# Instance blocks

def fets(name: str, fet: record.Fet, count: int, nets: str) -> str:
    """One instance per finger, with drain and source areas as the model's junction figures take them.

    Fingers are never written as m=, because ngspice can drop m= on a kit subcircuit without a message.
    """
    model = spice.MODEL_NAMES[fet.device]
    area = fet.w_um * passives.DIFFUSION_UM
    perimeter = 2 * (fet.w_um + passives.DIFFUSION_UM)
    size = (f"w={fet.w_um:g} l={fet.l_um:g} nf=1 ad={area:.4f} as={area:.4f} "
            f"pd={perimeter:.4f} ps={perimeter:.4f}")
    return "\n".join(f"x{name}{index} {nets} {model} {size}" for index in range(1, count + 1))


def resistor(name: str, start: str, end: str, part: record.Resistor) -> str:
    return f"x{name} {start} {end} 0 {RESISTOR} w={part.w_um:g} l={part.l_um:g}"


def chain(name: str, start: str, end: str, count: int, part: record.Resistor) -> str:
    nodes = [start] + [f"{name}_{index}" for index in range(1, count)] + [end]
    return "\n".join(resistor(f"{name}{index}", nodes[index - 1], nodes[index], part)
                     for index in range(1, count + 1))


def ladder(quarters: int, unit: record.Resistor) -> str:
    """Whole units in series, then a half as two units in parallel and a quarter as four."""
    whole, rest = divmod(quarters, 4)
    pieces = [1] * whole + ([2] if rest in (2, 3) else []) + ([4] if rest in (1, 3) else [])
    lines = []
    node = "out"
    for index, parallel in enumerate(pieces, start=1):
        following = "tap" if index == len(pieces) else f"r2_{index}"
        for branch in range(1, parallel + 1):
            lines.append(resistor(f"r2_{index}_{branch}", node, following, unit))
        node = following
    return "\n".join(lines)


# Bank at d: the setting's units switched to vdd, the others open on their far plates
def bank(design: record.VgaDesign, setting: int) -> str:
    comp = design.block.comp
    lines = []
    for index in range(1, comp.units + 1):
        gate = "0" if index <= comp.units_on(setting) else "vdd"
        lines.append(f"xcomp{index} d x{index} {MIM} w={comp.side_um:g} l={comp.side_um:g}")
        lines.append(fets(f"bank{index}_", comp.switch, comp.switch.fingers, f"x{index} {gate} vdd vdd"))
    return "\n".join(lines)


# Analyses

def prints(names: list[str], chunk: int = 40) -> list[str]:
    return [f"print {' '.join(names[start:start + chunk])}" for start in range(0, len(names), chunk)]


def gm_names(fingers: int) -> list[str]:
    return [spice.device_param(f"xmin{index}", "nfet_01v8", "gm") for index in range(1, fingers + 1)]


# First finger of each group, for the operating point in the log
PROBES = (("xmin1", "nfet_01v8"), ("xload1", "pfet_01v8"), ("xboost1", "pfet_01v8_lvt"),
          ("xout1", "pfet_01v8_lvt"), ("xsink1", "nfet_01v8"))
PROBE_PARAMETERS = ("id", "gm", "gds", "gmbs")


def operating_lines(fingers: int) -> list[str]:
    probes = [spice.device_param(instance, device, parameter)
              for instance, device in PROBES for parameter in PROBE_PARAMETERS]
    return ["op", "print v(s) v(d) v(c) v(out) v(sg) v(pref)"] + prints(gm_names(fingers)) + prints(probes)


def analysis(kind: str, fingers: int) -> str:
    lines = operating_lines(fingers)
    sweep = f"lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"
    if kind == "boost":
        lines += [f"ac {sweep}", "print mag(v(d)) mag(v(gb))"]
    else:
        lines += [f"ac {sweep}", "print mag(v(out)) mag(v(in))"]
    if kind == "noise":
        lines += [f"noise v(out) vin {sweep}", "print inoise_spectrum onoise_spectrum"]
    return "\n".join(lines)


# Deck

def deck(design: record.VgaDesign, corner: sizing.Corner, op: sizing.Op, setting: int, kind: str) -> str:
    block, pair = design.block, design.pair

    # Break the boosting loop and open the main loop for the loop-gain run
    boost_gate = "gb" if kind == "boost" else "d"
    switch_end = "sx" if kind == "boost" else "s"

    # Build the instance blocks
    min_fet = record.Fet(pair.device, pair.finger_w_um, pair.l_um, 1)
    quarters = block.taps_quarters[sizing.SETTINGS.index(setting)]
    sense = "\n".join([chain("rso", "out", "so", block.sense_segments, block.sense),
                       chain("rss", "s", "ss", block.sense_segments, block.sense)])
    r2 = "\n".join([ladder(quarters, block.unit),
                    fets("switch", block.switch, block.switch.fingers, f"tap vdd {switch_end} 0")])
    values = dict(
        corner=corner.name,
        library=library_lines(design.kit),
        temp_c=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}",
        vcm=f"{block.vcm_v:g}",
        input_ac="0" if kind == "boost" else "1",
        test_ac="1" if kind == "boost" else "0",
        min=fets("min", min_fet, pair.fingers, "d in s 0"),
        ibias=f"{block.ibias_ua * 1e-6:g}",
        reference=fets("reference", block.pmirror, block.pmirror.fingers * block.pmirror_ref, "pref pref vdd vdd"),
        load=fets("load", block.pmirror, block.pmirror.fingers * block.pmirror_load, "d pref vdd vdd"),
        boost=fets("boost", block.boost, block.boost.fingers, f"s {boost_gate} vdd vdd"),
        out=fets("out", block.boost, block.out_fet.fingers, "out d vdd vdd"),
        sink=fets("sink", block.sink, block.sink.fingers, "out sg 0 0"),
        cm_gain=f"{CM_GAIN:g}",
        cm_swing=f"{CM_SWING_V:g}",
        sink_vgs=f"{op.devices['MSNK'].point.vgs:.4f}",
        r1h=chain("r1h", "s", "c", block.r1h_units, block.unit),
        tail=f"{(block.load_ua + block.boost_ua) * 1e-6:g}",
        r2=r2,
        sense=sense,
        comp=bank(design, setting),
        c_load=f"{2 * sizing.LOAD_PF_DIFFERENTIAL * 1e-12:g}",
        analysis=analysis(kind, pair.fingers),
    )
    return TEMPLATE.read_text().format(**values)


# Predictions and runs

RUN_KINDS = {"gain_6db": (6, "gain"), "gain_24db": (24, "noise"), "boost_24db": (24, "boost")}


@functools.cache
def predictions():
    spec = sizing.read_spec(LIMITS)
    design = record.load(DESIGN)
    figures = sizing.evaluate(design, spec, passives.load(), mismatch.load_pelgrom(sizing.PELGROM_FILE))[CORNER]
    return design, spec.corner(CORNER), figures


@functools.cache
def outputs() -> dict[str, dict[str, float]]:
    design, corner, figures = predictions()
    jobs = [spice.Job(name, RUNS / name, deck(design, corner, figures.op, setting, kind))
            for name, (setting, kind) in RUN_KINDS.items()]
    say(f"{len(jobs)} ngspice runs on {WORKERS} workers in {RUNS}")

    def done(job: spice.Job, output: str, count: int, total: int) -> None:
        say(f"{job.name} done ({count} of {total})")

    found = spice.run_all(jobs, WORKERS, done)
    return {name: spice.values(output) for name, output in found.items()}


def report(figure: str, model: float, ngspice: float, unit: str, difference: str, tolerance: str) -> None:
    say(f"{figure}: model {model:.4g} {unit}, ngspice {ngspice:.4g} {unit}, difference {difference}, "
        f"tolerance {tolerance}")


def check_bench(run: str) -> None:
    """Refuse an operating point where the bench common-mode control has run into its limit."""
    _, _, figures = predictions()
    found = outputs()[run]
    error = need(found, "v(out)") - need(found, "v(s)")
    drive = need(found, "v(sg)") - figures.op.devices["MSNK"].point.vgs
    assert abs(error) < BENCH_ERROR_V, f"{run}: the bench holds v(out) {error * 1e3:+.2f} mV off v(s)"
    assert abs(drive) < 0.9 * CM_SWING_V, f"{run}: the sink gate is {drive:+.3f} V off the predicted VGS"


def operating_point(run: str) -> None:
    _, _, figures = predictions()
    check_bench(run)
    found = outputs()[run]
    op = figures.op
    for node, predicted in (("s", op.vs), ("d", op.vd), ("c", op.vc), ("out", op.vs)):
        value = need(found, f"v({node})")
        say(f"{run} DC v({node}): model {predicted:.4f} V, ngspice {value:.4f} V, "
            f"difference {(value - predicted) * 1e3:+.1f} mV")
    for instance, device in PROBES:
        current, gm, gds, gmbs = (need(found, spice.device_param(instance, device, parameter))
                                  for parameter in PROBE_PARAMETERS)
        say(f"{run} {instance}: id {abs(current) * 1e6:.3f} uA, gm {gm * 1e6:.3f} uS, gds {gds * 1e9:.2f} nS, "
            f"gmbs {gmbs * 1e6:.3f} uS per finger")


def gain_db(run: str) -> float:
    found = outputs()[run]
    return 20 * math.log10(need(found, "mag(v(out))") / need(found, "mag(v(in))"))


def check_gain(setting: int) -> None:
    _, _, figures = predictions()
    run = f"gain_{setting}db"
    operating_point(run)
    model = figures.gain_db[setting]
    found = gain_db(run)
    report(f"gain at the {setting} dB tap", model, found, "dB", f"{found - model:+.3f} dB",
           f"{GAIN_TOLERANCE_DB:g} dB")
    assert abs(found - model) <= GAIN_TOLERANCE_DB, f"gain at {setting} dB: model {model:.3f}, ngspice {found:.3f} dB"


# Comparisons

def test_gain_at_6_db():
    check_gain(6)


def test_gain_at_24_db():
    check_gain(24)


def test_input_pair_gm():
    design, _, figures = predictions()
    check_bench("gain_24db")
    found = outputs()["gain_24db"]
    gm_ms = sum(need(found, name) for name in gm_names(design.pair.fingers)) * 1e3
    model = figures.gm_in_ms
    report("gm of MIN", model, gm_ms, "mS", f"{100 * (gm_ms / model - 1):+.2f} %", f"{GM_TOLERANCE:.0%}")
    assert abs(gm_ms / model - 1) <= GM_TOLERANCE, f"gm of MIN: model {model:.4f}, ngspice {gm_ms:.4f} mS"


def test_boosting_loop_gain():
    _, _, figures = predictions()
    run = "boost_24db"
    operating_point(run)
    found = outputs()[run]
    loop = need(found, "mag(v(d))") / need(found, "mag(v(gb))")
    model = figures.boost_gain_100k[24]
    report("boosting-loop gain at 100 kHz, 24 dB tap", model, loop, "V/V", f"{100 * (loop / model - 1):+.2f} %",
           f"{BOOST_TOLERANCE:.0%}")
    assert abs(loop / model - 1) <= BOOST_TOLERANCE, f"boosting-loop gain: model {model:.3f}, ngspice {loop:.3f}"


def test_input_noise():
    _, _, figures = predictions()
    check_bench("gain_24db")
    found = outputs()["gain_24db"]

    # Add the two halves in power
    noise_nv = need(found, "inoise_spectrum") * math.sqrt(2) * 1e9
    model = figures.noise_nv
    report("input noise at 100 kHz, 24 dB tap", model, noise_nv, "nV/rtHz", f"{100 * (noise_nv / model - 1):+.2f} %",
           f"{NOISE_TOLERANCE:.0%}")
    assert abs(noise_nv / model - 1) <= NOISE_TOLERANCE, f"noise: model {model:.2f}, ngspice {noise_nv:.2f} nV/rtHz"
