# Op bench at the four real-case corners
# Writes op_block_*.txt from op.sp runs of the record's netlist: python3 tests/cases/op_block_runs.py RUN_FOLDER
import re
import subprocess
import sys
from pathlib import Path

from davga_sizer import spice

ROOT = Path(__file__).resolve().parents[2]
RUN = Path(sys.argv[1]).resolve()
CORNERS = {"op_block_tt.txt": ("tt", 27, 1.8), "op_block_ss_125.txt": ("ss", 125, 1.62),
           "op_block_ff_m40.txt": ("ff", -40, 1.98), "op_block_ff_125.txt": ("ff", 125, 1.62)}


def op_deck(corner, temperature, supply, bench, netlist_path, params_path):
    body = bench.splitlines()[1:]
    pattern = re.compile(r"^\.param\s+vdd\s*=", re.IGNORECASE)
    assert sum(bool(pattern.match(line)) for line in body) == 1
    body = [f".param vdd = {supply}" if pattern.match(line) else line for line in body]
    return "\n".join([f"* VGA operating point at {corner}, {temperature} C, {supply} V",
                      spice.library_line(corner), f".temp {temperature}",
                      f".include {netlist_path}", f".include {params_path}", *body, ""])


# Write the record's netlist and bench parameters into the run folder
RUN.mkdir(parents=True, exist_ok=True)
subprocess.run([sys.executable, "-m", "davga_sizer.cli", "netlist", str(ROOT / "designs" / "vga.toml"), "-o",
                str(RUN / "vga.spice"), "--params", str(RUN / "vga_params.spice")], check=True)

bench = (ROOT / "benches" / "op.sp").read_text()
jobs = []
for name, (corner, temperature, supply) in CORNERS.items():
    label = name.removesuffix(".txt")
    jobs.append(spice.Job(label, RUN / label, op_deck(corner, temperature, supply, bench,
                                                      RUN / "vga.spice", RUN / "vga_params.spice")))
outputs = spice.run_all(jobs, workers=2, done=lambda job, out, n, t: print(f"{job.name} ({n}/{t}) idd_ma "
                                                                        f"{spice.values(out).get('idd_ma')}"))
for job in jobs:
    (ROOT / "tests" / "cases" / f"{job.name}.txt").write_bytes((job.folder / "op.txt").read_bytes())
    print(f"wrote tests/cases/{job.name}.txt")
