# Hand-made op cases from the tt op
# Writes the margin script's op_*.txt cases from op_block_tt.txt: python3 tests/cases/op_cases.py
import math
import tempfile
from pathlib import Path

from scipy.optimize import brentq

from davga_sizer import margins, record

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
DESIGN = record.load(ROOT / "designs" / "vga.toml")
BASE_FILE = CASES / "op_block_tt.txt"
NAMES = BASE_FILE.read_text().splitlines()[0].split()
CORNER = ("tt", 27)


def write(path, names, rows):
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value if isinstance(value, str) else format(value, '.8e'):<15}" for value in row)
              for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Check the writer against the bench's own file
base = margins.read_op(BASE_FILE)
row = [float(text) for text in BASE_FILE.read_text().splitlines()[1].split()]
scratch = Path(tempfile.mkdtemp()) / "roundtrip.txt"
write(scratch, NAMES, [row])
assert scratch.read_bytes() == BASE_FILE.read_bytes(), "writer differs from wrdata"


def columns(op):
    return [op[name] for name in NAMES[1:]]


def case(**moved):
    op = dict(base)
    for net, value in moved.items():
        op[f"v(xdut.{net})" if net in ("cmfb", "mo", "ms", "xo", "cmtail", "dp", "dn", "sp", "sn", "c", "pbias")
           else f"v({net})"] = value
    op["vdd"] = op["v(vdd)"]
    return op


def half(op, label):
    _, readings, notes = margins.measure(DESIGN, op, *CORNER)
    return {reading.label: reading.margin_mv for reading in readings}[label], notes


def solve(build, label, target_mv, low, high):
    voltage = brentq(lambda value: half(build(value), label)[0] - target_mv, low, high, xtol=1e-12)
    return build(voltage), voltage


report = []


def save(name, op, names=None, rows=None):
    names = names or NAMES
    rows = rows or [[op["vdd"]] + columns(op)]
    write(CASES / name, names, rows)
    report.append(name)


# Sink margin at 99 and 101 mV by MSNK p's drain, with the n side above it
out_n = 0.6
for target in (99.0, 101.0):
    op, outp = solve(lambda value: case(outp=value, outn=out_n, mo=(value + out_n) / 2), "MSNK p", target, 0.2, 0.6)
    print(f"op_snk_{target:.0f}mv: outp {outp:.6f} V, margin {half(op, 'MSNK p')[0]:.4f} mV")
    save(f"op_snk_{target:.0f}mv.txt", op)

# Sink in triode, MSNK gate raised with outp held just above the VDS axis
outp = 0.21
op, cmfb = solve(lambda value: case(outp=outp, outn=out_n, mo=(outp + out_n) / 2, cmfb=value), "MSNK p", -25.0, 0.69, 1.1)
print(f"op_snk_negative: cmfb {cmfb:.6f} V, margin {half(op, 'MSNK p')[0]:.4f} mV")
save("op_snk_negative.txt", op)

# Sink drain below the VDS axis
save("op_snk_below_axis.txt", case(outp=0.15, outn=out_n, mo=(0.15 + out_n) / 2))

# CMFB pair margin at 99 and 101 mV by MCO's drain
for target in (99.0, 101.0):
    op, xo = solve(lambda value: case(xo=value), "MCO", target, base["v(xdut.xo)"], base["v(xdut.cmtail)"] - 0.2)
    print(f"op_cmfb_{target:.0f}mv: xo {xo:.6f} V, margin {half(op, 'MCO')[0]:.4f} mV")
    save(f"op_cmfb_{target:.0f}mv.txt", op)

# One CMFB half 100 mV below the other, by that half's drain
op, xo = solve(lambda value: case(xo=value), "MCO", half(base, "MCS")[0] - 100, base["v(xdut.xo)"],
               base["v(xdut.cmtail)"] - 0.2)
print(f"op_cmfb_mco_low: xo {xo:.6f} V")
save("op_cmfb_mco_low.txt", op)
op, cmfb = solve(lambda value: case(cmfb=value), "MCS", half(base, "MCO")[0] - 100, base["v(xdut.cmfb)"],
                 base["v(xdut.cmtail)"] - 0.2)
print(f"op_cmfb_mcs_low: cmfb {cmfb:.6f} V")
save("op_cmfb_mcs_low.txt", op)

# Unequal halves, the hand-picked differential nodes on the tt op
unequal = dict(dp=1.12, dn=1.2, sp=0.545, sn=0.558, outp=0.5, outn=0.61, mo=0.555, ms=0.5515)
save("op_unequal_p_low.txt", case(**unequal))
mirrored = dict(dp=1.2, dn=1.12, sp=0.558, sn=0.545, outp=0.61, outn=0.5, mo=0.555, ms=0.5515)
save("op_unequal_n_low.txt", case(**mirrored))

# Refused files, each the tt op with one fault
text_row = [format(value, ".8e") for value in row]
nan_row = list(text_row)
nan_row[NAMES.index("v(xdut.dp)")] = "nan"
save("op_nan.txt", None, rows=[nan_row])
garbled_row = list(text_row)
garbled_row[NAMES.index("v(outn)")] = "1.2.3"
save("op_garbled_number.txt", None, rows=[garbled_row])
save("op_two_rows.txt", None, rows=[row, [1.01 * value for value in row]])
for name, net in (("op_no_cmfb.txt", "v(xdut.cmfb)"), ("op_no_cmtail.txt", "v(xdut.cmtail)"),
                  ("op_no_ms.txt", "v(xdut.ms)")):
    keep = [index for index, column in enumerate(NAMES) if column != net]
    save(name, None, names=[NAMES[index] for index in keep], rows=[[row[index] for index in keep]])
short = NAMES.index("v(outn)")
save("op_short_header.txt", None, names=NAMES[:short] + NAMES[short + 1:], rows=[row])
print("wrote", ", ".join(report))
