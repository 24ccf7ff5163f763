# Block netlist tests

import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from davga_sizer import netlist, predict, record, spice

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "vga.toml"
OP_BENCH = ROOT / "benches" / "op.sp"
CASES = Path(__file__).resolve().parent / "cases"
TOP_PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "g6", "g12", "g18", "g24"]
GAIN_PINS = ["g6", "g12", "g18", "g24"]
TAPS = ["t6", "t12", "t18", "t24"]

# Planted element, its first line in the case file, and what the refusal must name
REFUSED = {
    "block_ideal_resistor.spice": ("R1 sp c 1k", "plain resistor R1"),
    "block_voltage_source.spice": ("vpb pbias vss 0.9", "voltage source vpb"),
    "block_b_source.spice": ("btail c vss i=50u", "behavioural source btail"),
    "block_multiplier.spice": ("xhalfp vdd dp sp outp pbias vga_half m=2", "m= on xhalfp"),
    "block_unknown_cell.spice": ("xspare sp sn vss vga_spare", "xspare instantiates vga_spare"),
    "block_continued_multiplier.spice": ("xhalfn vdd dn sn outn pbias vga_half", "m= on xhalfn"),
    "block_continued_cell.spice": ("XMSW6_1 t6 g6 s vss", "XMSW6_1 instantiates nosuch_switch"),
}

# Unusable netlists, which check_block must refuse
GARBLED = {
    "block_empty.spice": "an empty netlist",
    "block_truncated.spice": "a netlist cut off inside vga_cmfb, with no .ends and no top cell",
    "block_first_line.spice": "a plain resistor on line 1, which ngspice loads when the netlist is included",
}

# Supply and temperature of each corner. The tt, ss and ff sections of the combined library move the FETs
# only and keep nominal passives, which is enough for a convergence check.
CORNERS = {"tt": (27, 1.8), "ss": (125, 1.62), "ff": (-40, 1.98)}
IDD_RANGE_MA = (0.5, 2.5)

# Largest gap between the output and source common modes that the CMFB may leave
CM_GAP_V = 0.01

# Test voltage from each tap to s, and the on and off conductance limits
PROBE_V = 1e-3
ON_SIEMENS = 1e-3
OFF_SIEMENS = 1e-6


def say(message: str) -> None:
    print(f"block netlist: {message}")


@pytest.fixture(scope="module")
def design():
    return record.load(DESIGN)


@pytest.fixture(scope="module")
def text(design):
    return netlist.block_netlist(design)


# Element lines as (first line number, words), continuations joined
def elements(text: str) -> list[tuple[int, list[str]]]:
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert joined, f"line {number}: continuation with nothing before it"
            joined[-1] = (joined[-1][0], joined[-1][1] + line[1:].split())
        else:
            joined.append((number, line.split()))
    return joined


# Subcircuits by lower-case name, each with its ports and element words
def subcircuits(text: str) -> dict[str, dict]:
    found: dict[str, dict] = {}
    current = None
    for number, words in elements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            assert current is None, f"line {number}: .subckt inside {current['name']}"
            name = words[1].lower()
            assert name not in found, f"line {number}: {name} defined twice"
            current = found[name] = {"name": name, "ports": words[2:], "body": []}
        elif keyword == ".ends":
            assert current is not None, f"line {number}: .ends with no .subckt"
            current = None
        else:
            assert current is not None, f"line {number}: {words[0]} outside every subcircuit"
            current["body"].append(words)
    assert current is None, f"{current['name']} has no .ends"
    return found


# Split an X line into instance, nets, cell and parameters
def instance(words: list[str]) -> tuple[str, list[str], str, dict[str, str]]:
    plain = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    return plain[0], plain[1:-1], plain[-1], parameters


# Resistor segments of one subcircuit as (start, end), after checking body and size
def resistor_edges(cell: dict, unit: record.Resistor) -> list[tuple[str, str]]:
    edges = []
    for words in cell["body"]:
        name, nets, model, parameters = instance(words)
        assert model == netlist.RESISTOR_MODEL, f"{cell['name']}: {name} is a {model}"
        assert len(nets) == 3 and nets[2] == "vss", f"{name}: body on {nets[2:]}"
        assert float(parameters["W"]) == unit.w_um and float(parameters["L"]) == unit.l_um, words
        edges.append((nets[0], nets[1]))
    return edges


# Resistance between two nodes of a graph of unit resistors
def resistance(edges: list[tuple[str, str]], start: str, end: str) -> float:
    nodes = sorted({node for edge in edges for node in edge})
    for node in (start, end):
        assert node in nodes, f"{node} touches no resistor"

    # Refuse a node that the start cannot reach, since the solve would then be singular
    reached, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for first, second in edges:
            for near, far in ((first, second), (second, first)):
                if near == node and far not in reached:
                    reached.add(far)
                    frontier.append(far)
    assert reached == set(nodes), f"cut off from {start}: {sorted(set(nodes) - reached)}"

    index = {node: position for position, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for first, second in edges:
        a, b = index[first], index[second]
        conductance[a, a] += 1
        conductance[b, b] += 1
        conductance[a, b] -= 1
        conductance[b, a] -= 1

    # Ground the start and drive 1 A into the end
    kept = [index[node] for node in nodes if node != start]
    current = numpy.zeros(len(kept))
    current[kept.index(index[end])] = 1.0
    voltage = numpy.linalg.solve(conductance[numpy.ix_(kept, kept)], current)
    return float(voltage[kept.index(index[end])])


# Ladder taps whose resistance from out misses taps_quarters / 4, with both figures
def ladder_misses(text: str, block: record.BlockDesign) -> list[str]:
    cells = subcircuits(text)
    assert "vga_ladder" in cells, "no vga_ladder in the netlist"
    edges = resistor_edges(cells["vga_ladder"], block.unit)
    active = [edge for edge in edges if edge != ("vss", "vss")]
    assert all("vss" not in edge for edge in active), "a ladder segment ends on vss"
    misses = []
    for tap, quarters in zip(TAPS, block.taps_quarters):
        units = resistance(active, "out", tap)
        say(f"ladder out to {tap}: {units:.4f} units, record {quarters / 4:.4f}")
        if abs(units - quarters / 4) > 1e-9:
            misses.append(f"{tap}: {units:.4f} units against {quarters / 4:.4f}")
    return misses


# Lines of a bench that drive the gain pins, one per pin
def gate_sources(bench: str) -> list[str]:
    lines = [line.strip() for line in bench.splitlines() if re.match(r"vg\w*\s", line.strip(), re.IGNORECASE)]
    pins = sorted(line.split()[1].lower() for line in lines)
    assert pins == sorted(GAIN_PINS), f"the bench drives {pins}, not one source on each of {GAIN_PINS}"
    return lines


def taps_deck(text: str, bench: str, setting: int) -> str:
    block = subcircuits(text)["vga_taps"]
    body = [f".subckt vga_taps {' '.join(block['ports'])}"] + [" ".join(words) for words in block["body"]]
    probes = [f"vp{tap} {tap} s {PROBE_V}" for tap in TAPS]
    gains = [f"let {pin}_siemens = abs(i(vp{tap})) / {PROBE_V}" for pin, tap in zip(GAIN_PINS, TAPS)]
    return "\n".join([
        f"* tap switches at gset {setting}",
        spice.library_line("tt"),
        ".temp 27",
        *body, ".ends",
        ".param vdd = 1.8",
        f".param gset = {setting}",
        "vlow vss 0 0",
        *gate_sources(bench),
        "vs s 0 0.5",
        *probes,
        f"xtaps s {' '.join(TAPS)} {' '.join(GAIN_PINS)} vss vga_taps",
        ".control", "set num_threads=1", "op", *gains,
        "print " + " ".join(f"{pin}_siemens" for pin in GAIN_PINS),
        ".endc", ".end", ""])


# Faults of one run: the wrong pins on, or an off pin leaking
def tap_faults(output: str, setting: int) -> list[str]:
    found = spice.values(output)
    faults = []
    for pin in GAIN_PINS:
        key = f"{pin}_siemens"
        if key not in found:
            faults.append(f"{pin}: no conductance printed")
            continue
        siemens = found[key]
        if pin == f"g{setting}" and not siemens > ON_SIEMENS:
            faults.append(f"{pin} is on but conducts {siemens:.3g} S")
        if pin != f"g{setting}" and not siemens < OFF_SIEMENS:
            faults.append(f"{pin} is off but conducts {siemens:.3g} S")
    return faults


def op_deck(corner: str, bench: str, netlist_path: Path, params_path: Path) -> str:
    temperature, supply = CORNERS[corner]
    body = bench.splitlines()[1:]
    pattern = re.compile(r"^\.param\s+vdd\s*=", re.IGNORECASE)
    assert sum(bool(pattern.match(line)) for line in body) == 1, "op.sp does not set vdd exactly once"
    body = [f".param vdd = {supply}" if pattern.match(line) else line for line in body]
    return "\n".join([f"* VGA operating point at {corner}, {temperature} C, {supply} V",
                      spice.library_line(corner), f".temp {temperature}",
                      f".include {netlist_path}", f".include {params_path}", *body, ""])


# Kit devices only

def test_kit_devices_only(text):
    say("the written netlist passes check_block")
    netlist.check_block(text)

    say("every element is an X line on an own subcircuit or a kit model, with no m=")
    cells = subcircuits(text)
    kit_models = {model.lower() for model in netlist.KIT_MODELS}
    assert not set(cells) & kit_models
    count = 0
    for number, words in elements(text):
        if words[0].startswith("."):
            assert words[0].lower() in (".subckt", ".ends"), f"line {number}: {words}"
            continue
        assert words[0][0] in "xX", f"line {number}: {words[0]} is not an X line"
        cell = instance(words)[2].lower()
        assert cell in cells or cell in kit_models, f"line {number}: {cell} is neither own nor the kit's"
        assert not re.search(r"(^|\s)(m|mult)\s*=", " ".join(words), re.IGNORECASE), f"line {number}: {words}"
        count += 1
    say(f"{count} instances, {len(cells)} subcircuits")
    assert count > 0


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_planted_element_refused(case):
    planted, named = REFUSED[case]
    lines = (CASES / case).read_text().splitlines()
    number = [index for index, line in enumerate(lines, start=1) if line.strip() == planted]
    assert len(number) == 1, f"{case}: planted line not found once"
    say(f"{case}: check_block refuses line {number[0]} ({named})")
    with pytest.raises(netlist.NetlistError) as refusal:
        netlist.check_block("\n".join(lines))
    message = str(refusal.value)
    assert f"line {number[0]}: {named}" in message, message
    assert message.count("line ") == 1, message


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_netlist_refused(case):
    say(f"{case}: check_block must refuse it")
    with pytest.raises(netlist.NetlistError):
        netlist.check_block((CASES / case).read_text())


# Ladder and R1 resistance

def test_ladder_taps(text, design):
    block = design.block
    say(f"ladder taps at {block.taps_quarters} quarter units from out")
    assert ladder_misses(text, block) == []

    say("each ladder has two dummy units with both ends on vss")
    edges = resistor_edges(subcircuits(text)["vga_ladder"], block.unit)
    assert edges.count(("vss", "vss")) == 2


def test_ladder_with_missing_branch_caught(design):
    say("block_ladder_branch_missing.spice: one of four parallel units at t6 removed")
    misses = ladder_misses((CASES / "block_ladder_branch_missing.spice").read_text(), design.block)
    say(f"caught: {misses}")
    assert misses and misses[0].startswith("t6:")


def test_ladder_of_truncated_netlist_fails(design):
    say("block_truncated.spice: a netlist without vga_ladder gives no resistance")
    with pytest.raises(AssertionError):
        ladder_misses((CASES / "block_truncated.spice").read_text(), design.block)


def test_r1_halves(text, design):
    block = design.block
    edges = resistor_edges(subcircuits(text)["vga_r1"], block.unit)
    active = [edge for edge in edges if edge != ("vss", "vss")]
    for start, end in (("sp", "c"), ("c", "sn")):
        units = resistance(active, start, end)
        say(f"R1 {start} to {end}: {units:.4f} units, record {block.r1h_units}")
        assert units == pytest.approx(block.r1h_units, abs=1e-9)
    assert edges.count(("vss", "vss")) == 2
    assert all("vss" not in edge for edge in active)


def test_resistance_solver_orders():
    say("solver: a unit in series with two-thirds of a unit, in both orders, and two units in parallel")
    assert resistance([("a", "m"), ("m", "b"), ("m", "n"), ("n", "b")], "a", "b") == pytest.approx(5 / 3)
    assert resistance([("a", "m"), ("a", "n"), ("n", "m"), ("m", "b")], "a", "b") == pytest.approx(5 / 3)
    assert resistance([("a", "b"), ("a", "b")], "a", "b") == pytest.approx(0.5)
    with pytest.raises(AssertionError):
        resistance([("a", "b"), ("c", "d")], "a", "b")


# Tap switches

def test_one_switch_on_per_setting(text, tmp_path):
    bench = OP_BENCH.read_text()
    jobs = [spice.Job(f"taps_{setting}", tmp_path / f"taps_{setting}", taps_deck(text, bench, setting))
            for setting in (6, 12, 18, 24)]
    swapped = (CASES / "block_op_swapped_gates.spice").read_text()
    jobs.append(spice.Job("swapped_6", tmp_path / "swapped_6", taps_deck(text, swapped, 6)))

    def done(job, output, count, total):
        say(f"{job.name} ({count}/{total}): " + ", ".join(
            f"{pin} {spice.values(output).get(pin + '_siemens', math.nan):.3g} S" for pin in GAIN_PINS))

    outputs = spice.run_all(jobs, workers=2, done=done)
    for setting in (6, 12, 18, 24):
        assert tap_faults(outputs[f"taps_{setting}"], setting) == []

    say("block_op_swapped_gates.spice: gset 6 driving g12 is caught")
    faults = tap_faults(outputs["swapped_6"], 6)
    assert any(fault.startswith("g6 is on") for fault in faults), faults
    assert any(fault.startswith("g12 is off") for fault in faults), faults


def test_gate_sources_garbled():
    say("a bench without a source on every gain pin is refused")
    with pytest.raises(AssertionError):
        gate_sources("* no gates\nvsup vdd 0 1.8\n")
    with pytest.raises(AssertionError):
        gate_sources(OP_BENCH.read_text().replace("vg18 g18", "vg18 g24"))


# Repeatable output

def test_written_twice_identical(design, text, tmp_path):
    say("block_netlist from two loads of the record")
    assert netlist.block_netlist(record.load(DESIGN)) == text

    say("davga_sizer.cli netlist run twice")
    written = []
    for run in (1, 2):
        folder = tmp_path / f"run{run}"
        folder.mkdir()
        subprocess.run([sys.executable, "-m", "davga_sizer.cli", "netlist", str(DESIGN), "-o", "A",
                        "--params", "B"], cwd=folder, check=True, capture_output=True, text=True)
        written.append(((folder / "A").read_bytes(), (folder / "B").read_bytes()))
    assert written[0] == written[1]
    assert written[0][0] == text.encode()
    assert written[0][1] == predict.bench_parameters(design).encode()


# Operating point at the corners

def test_op_converges_at_corners(design, text, tmp_path):
    netlist_path = tmp_path / "vga.spice"
    params_path = tmp_path / "params.spice"
    netlist_path.write_text(text)
    params_path.write_text(netlist.bench_params(design, 1e-6))
    bench = OP_BENCH.read_text()
    jobs = [spice.Job(f"op_{corner}", tmp_path / corner, op_deck(corner, bench, netlist_path, params_path))
            for corner in CORNERS]

    def done(job, output, count, total):
        say(f"{job.name} ({count}/{total}): idd_ma = {spice.values(output).get('idd_ma', math.nan):.4f}")

    outputs = spice.run_all(jobs, workers=2, done=done)
    low, high = IDD_RANGE_MA
    for corner in CORNERS:
        found = spice.values(outputs[f"op_{corner}"])
        assert "idd_ma" in found, f"{corner}: idd_ma not printed"
        assert low <= found["idd_ma"] <= high, f"{corner}: idd_ma = {found['idd_ma']}"
        rows = (tmp_path / corner / "op.txt").read_text().splitlines()
        assert len(rows) == 2, f"{corner}: op.txt holds {len(rows) - 1} data rows"
        assert len(rows[1].split()) == len(rows[0].split())
        assert all(math.isfinite(float(value)) for value in rows[1].split())

        # Compare the output common mode with the source common mode that the CMFB copies
        op = dict(zip(rows[0].split(), (float(value) for value in rows[1].split())))
        for net in netlist.CMFB_NETS:
            assert f"v(xdut.{net})" in op, f"{corner}: op.txt has no v(xdut.{net})"
        output_cm = (op["v(outp)"] + op["v(outn)"]) / 2
        source_cm = (op["v(xdut.sp)"] + op["v(xdut.sn)"]) / 2
        say(f"{corner}: output common mode {output_cm:.4f} V, source common mode {source_cm:.4f} V, "
            f"input {design.block.vcm_v:g} V; mo {op['v(xdut.mo)']:.4f}, ms {op['v(xdut.ms)']:.4f}, "
            f"xo {op['v(xdut.xo)']:.4f}, cmtail {op['v(xdut.cmtail)']:.4f}, cmfb {op['v(xdut.cmfb)']:.4f} V")
        assert abs(output_cm - op["v(xdut.mo)"]) < 1e-6, f"{corner}: mo is not the output common mode"
        assert abs(output_cm - source_cm) < CM_GAP_V, f"{corner}: the CMFB leaves {output_cm - source_cm:+.4f} V"


def test_op_deck_needs_vdd(tmp_path):
    say("a bench that does not set vdd is refused")
    bench = OP_BENCH.read_text()
    assert ".param vdd = 1.8" in bench
    with pytest.raises(AssertionError):
        op_deck("tt", bench.replace(".param vdd = 1.8", ""), tmp_path / "a", tmp_path / "b")


# Ports

def test_ports(text):
    say(f"the top cell's ports are {' '.join(TOP_PORTS)}")
    cells = subcircuits(text)
    headers = [words for _, words in elements(text) if words[0].lower() == ".subckt" and words[1] == "vga"]
    assert len(headers) == 1 and headers[0][2:] == TOP_PORTS

    say("every instance of an own subcircuit connects one net per port")
    for cell in cells.values():
        for words in cell["body"]:
            name, nets, model, _ = instance(words)
            if model.lower() in cells:
                assert len(nets) == len(cells[model.lower()]["ports"]), f"{cell['name']}: {name}"

    say(f"the CMFB's nets {' '.join(netlist.CMFB_NETS)} reach the top cell under their own names")
    ports = cells["vga_cmfb"]["ports"]
    assert "ibias" not in ports
    calls = [instance(words) for words in cells["vga"]["body"] if instance(words)[2] == "vga_cmfb"]
    assert len(calls) == 1
    wiring = dict(zip(ports, calls[0][1]))
    for net in netlist.CMFB_NETS:
        assert wiring.get(net) == net, f"port {net} of vga_cmfb is wired to {wiring.get(net)}"


# Compensation banks: the units that each gain pin turns on

BANK_PROBE_V = 0.05

# Cell, instance prefixes of the units and their switches, node and plate net prefix of each bank
BANK_CELLS = {"comp": ("vga_half", "XCCOMP", "XMCSW", "d", "x"),
              "cm_comp": ("vga_cmfb", "XCCM", "XMCMSW", "cmfb", "xcm")}

# A unit conducts above these. The gate bank's narrow switch is sized to stay under about 4.4 kohm, so its bar
# is a quarter of the d bank's
BANK_ON_SIEMENS = {"comp": ON_SIEMENS, "cm_comp": ON_SIEMENS / 4}

# Plate voltage of a probed unit, just inside the rail that its switch ties it to
PLATE_V = {"vdd": f"{{vdd - {BANK_PROBE_V}}}", "vss": f"{BANK_PROBE_V}"}

# A map of the bank at the MSNK gates that turns on no unit at one pin and shares a count between two
CM_MAP = (("g6", 4), ("g12", 0), ("g18", 4), ("g24", 6))


def unit_number(net: str) -> int:
    return int(re.sub(r"\D", "", net))


def bank_deck(text: str, bench: str, setting: int, name: str, rail: str) -> str:
    cells = subcircuits(text)
    logic = cells["vga_enable"]
    cell, _, switch, _, _ = BANK_CELLS[name]
    switches = [" ".join(words) for words in cells[cell]["body"] if words[0].upper().startswith(switch)]
    units = sorted({words.split()[1] for words in switches}, key=unit_number)
    probes = [f"vp{unit} {unit} 0 {PLATE_V[rail]}" for unit in units]
    reads = [f"let {unit}_siemens = abs(i(vp{unit})) / {BANK_PROBE_V}" for unit in units]
    return "\n".join([
        f"* {name} switches at gset {setting}",
        spice.library_line("tt"),
        ".temp 27",
        f".subckt vga_enable {' '.join(logic['ports'])}", *(" ".join(words) for words in logic["body"]), ".ends",
        ".param vdd = 1.8",
        f".param gset = {setting}",
        "vsup vdd 0 {vdd}",
        "vlow vss 0 0",
        *gate_sources(bench),
        f"xenable {' '.join(logic['ports'])} vga_enable",
        *switches, *probes,
        ".control", "set num_threads=1", "op", *reads,
        "print " + " ".join(f"{unit}_siemens" for unit in units),
        ".endc", ".end", ""])


def cm_map_design(design: record.VgaDesign) -> record.VgaDesign:
    bank = replace(design.block.cm_comp, on=CM_MAP, units=max(count for _, count in CM_MAP))
    return replace(design, block=replace(design.block, cm_comp=bank))


@pytest.mark.parametrize("name, mapped", [("comp", False), ("cm_comp", False), ("cm_comp", True)],
                         ids=["d", "cmfb", "cmfb-map"])
def test_bank_units_conduct_as_the_map_says(design, tmp_path, name, mapped):
    if mapped:
        design = cm_map_design(design)
    text = netlist.block_netlist(design)
    bench = OP_BENCH.read_text()
    bank = getattr(design.block, name)
    say(f"{name}: {bank.units} units, on {dict(bank.on)}, switched to {bank.rail}")
    jobs = [spice.Job(f"bank_{setting}", tmp_path / f"bank_{setting}",
                      bank_deck(text, bench, setting, name, bank.rail)) for setting in record.SETTINGS_DB]
    outputs = spice.run_all(jobs, workers=2)
    for setting in record.SETTINGS_DB:
        found = spice.values(outputs[f"bank_{setting}"])
        plate = BANK_CELLS[name][4]
        readings = [found.get(f"{plate}{index}_siemens", math.nan) for index in range(1, bank.units + 1)]
        assert all(math.isfinite(value) for value in readings), f"gset {setting}: a unit has no conductance printed"
        on = bank.units_on(setting)
        conducting = [index for index, value in enumerate(readings, start=1) if value > BANK_ON_SIEMENS[name]]
        leaking = [index for index, value in enumerate(readings, start=1)
                   if OFF_SIEMENS <= value <= BANK_ON_SIEMENS[name]]
        least = min((readings[index - 1] for index in conducting), default=math.nan)
        say(f"{name} gset {setting}: units {conducting or 'none'} conduct, the map turns on the first {on}; "
            f"least on {least * 1e3:.3f} mS")
        assert conducting == list(range(1, on + 1))
        assert leaking == []


@pytest.mark.parametrize("name", list(BANK_CELLS))
def test_bank_count_per_node(text, design, name):
    bank = getattr(design.block, name)
    cell, unit_prefix, switch_prefix, node, plate = BANK_CELLS[name]
    body = subcircuits(text)[cell]["body"]
    units = [words for words in body if words[0].upper().startswith(unit_prefix)]
    say(f"{len(units)} MIM units of {bank.side_um:g} um on each {node} node, the record holds {bank.units}")
    assert len(units) == bank.units
    assert all(words[1] == node and words[2] == f"{plate}{index}" for index, words in enumerate(units, start=1))
    sizes = {(instance(words)[3]["W"], instance(words)[3]["L"]) for words in units}
    assert sizes == {(netlist.spice_size(bank.side_um),) * 2}

    say(f"each plate switched to {bank.rail} by a {bank.switch.device} of {bank.switch.fingers} finger(s)")
    switches = [instance(words) for words in body if words[0].upper().startswith(switch_prefix)]
    assert len(switches) == bank.units * bank.switch.fingers
    model = record.BANK_SWITCHES[bank.rail]
    for switch_name, nets, cell_model, _ in switches:
        assert nets[0] == f"{plate}{unit_number(switch_name.split('_')[0])}", switch_name
        assert nets[2:] == [bank.rail, bank.rail], switch_name
        assert cell_model.endswith(model), switch_name


# Common-mode loop: its sign at the operating point

# Break of the loop at the MSNK gates: a large inductor holds the operating point, a large capacitor drives the ac
BREAK_LINES = ("lbreak cmfb cmgate 1e12", "cbreak cmgate cmdrive 1e12", "vdrive cmdrive 0 dc 0 ac 1")


def cm_break(text: str, swap_pair: bool = False) -> str:
    """The netlist with the MSNK gates on a net of their own, and MCO's and MCS's gates swapped if asked."""
    lines, cell, moved = [], None, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            cell = words[1]
            if cell == "vga_cmfb":
                words.append("cmgate")
        elif cell == "vga_cmfb" and words and words[0].upper().startswith("XMSNK"):
            assert words[2] == "cmfb", line
            words[2] = "cmgate"
            moved += 1
        elif cell == "vga_cmfb" and swap_pair and words and words[0].upper().startswith(("XMCO_", "XMCS_")):
            words[2] = {"mo": "ms", "ms": "mo"}[words[2]]
        elif cell == "vga" and words and words[0] == "xcmfb":
            words.insert(-1, "cmgate")
        elif cell == "vga" and words and words[0] == ".ends":
            lines += BREAK_LINES
        lines.append(" ".join(words))
    assert moved > 0, "no MSNK gate found on cmfb"
    return "\n".join(lines) + "\n"


def cm_sign_bench(bench: str) -> str:
    """The op bench with its analyses replaced by the return ratio at 1 Hz."""
    lines = bench.splitlines()
    return "\n".join(lines[:lines.index(".control")] + [
        ".control", "set num_threads=1", "op", "ac lin 1 1 1",
        "let ret = -v(xdut.cmfb) / v(xdut.cmgate)", "let ret_real = real(ret)", "let ret_imag = imag(ret)",
        "print ret_real ret_imag", ".endc", ".end", ""])


def test_cm_loop_is_negative(design, text, tmp_path):
    params_path = tmp_path / "params.spice"
    params_path.write_text(netlist.bench_params(design, 1e-6))
    bench = cm_sign_bench(OP_BENCH.read_text())
    jobs = []
    for label, swap_pair in (("cm_sign", False), ("cm_sign_swapped", True)):
        netlist_path = tmp_path / f"{label}.spice"
        netlist_path.write_text(cm_break(text, swap_pair))
        jobs.append(spice.Job(label, tmp_path / label, op_deck("tt", bench, netlist_path, params_path)))
    outputs = spice.run_all(jobs, workers=2)
    ratios = {}
    for job in jobs:
        found = spice.values(outputs[job.name])
        assert "ret_real" in found and "ret_imag" in found, f"{job.name}: no return ratio printed"
        ratios[job.name] = found["ret_real"]
        say(f"{job.name}: return ratio at the MSNK gates at 1 Hz {found['ret_real']:+.4f} "
            f"{found['ret_imag']:+.2e}j")

    say("a rise of the MSNK gates lowers cmfb, and does not with MCO and MCS swapped")
    assert ratios["cm_sign"] > 0
    assert ratios["cm_sign_swapped"] < 0


@pytest.mark.parametrize("stop_s", [0.0, -1e-6, math.nan, math.inf])
def test_step_run_that_is_no_time_is_refused(design, stop_s):
    with pytest.raises(netlist.NetlistError) as error:
        netlist.bench_params(design, stop_s)
    say(f"step run of {stop_s} s: {error.value}")


def test_step_run_written_in_nanoseconds(design):
    text = netlist.bench_params(design, 1.5e-6)
    say(text.splitlines()[-1])
    assert ".param cmstep_stop = 1500n" in text.splitlines()
