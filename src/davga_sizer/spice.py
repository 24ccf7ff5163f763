"""Batch ngspice runs"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable

from davga_sizer import kit

# ngspice reads these before the deck, so compatibility mode and the kit's fast load hold in every run folder
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

_VALUE = re.compile(r"^(\S+)\s+=\s+(\S+)$")

# ngspice exits with 0 after most of these, so its messages are read as well
_FAILURE = re.compile(r"^\s*error|fatal|not available|aborted|singular matrix|timestep too small",
                      re.IGNORECASE)

# The kit's model families, which are also the instance names inside the kit's subcircuits
MODEL_NAMES = {device: kit.device_limits(device).model for device in kit.DEVICE_NAMES}


class SpiceError(RuntimeError):
    """ngspice could not run a deck or its output could not be read."""


@dataclass(frozen=True)
class Job:
    """One deck in its own run folder."""

    name: str
    folder: Path
    deck: str


def ngspice() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on the PATH")
    return path


def library_line(corner: str, kit_name: str = "sky130A") -> str:
    return f".lib {kit.spice_library(kit_name)} {corner}"


def device_param(instance: str, device: str, name: str) -> str:
    """Operating-point vector of the model card inside a kit subcircuit instance."""
    return f"@m.{instance}.m{MODEL_NAMES[device]}[{name}]"


def run(job: Job) -> str:
    """Run one deck in batch mode and return what it printed."""
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / ".spiceinit").write_text(SPICEINIT)
    deck = job.folder / f"{job.name}.spice"
    deck.write_text(job.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice(), "-b", deck.name], cwd=job.folder, env=environment,
                            capture_output=True, text=True)
    (job.folder / f"{job.name}.out").write_text(result.stdout)
    (job.folder / f"{job.name}.err").write_text(result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"{job.name}: ngspice exited with {result.returncode}; see {job.folder}")
    for line in result.stderr.splitlines():
        if _FAILURE.search(line):
            raise SpiceError(f"{job.name}: ngspice reported '{line.strip()}'; see {job.folder}")
    return result.stdout


def values(output: str) -> dict[str, float]:
    """Every 'name = number' line of ngspice output, by lower-case name."""
    found: dict[str, float] = {}
    for line in output.splitlines():
        match = _VALUE.match(line.strip())
        if not match:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            raise SpiceError(f"unreadable value in '{line.strip()}'") from None
        if not math.isfinite(number):
            raise SpiceError(f"non-finite value in '{line.strip()}'")
        found[match.group(1).lower()] = number
    return found


def sections(output: str, marker: str) -> dict[str, dict[str, float]]:
    """Split output at 'marker NAME' lines and read the values of each part."""
    parts: dict[str, list[str]] = {}
    current: list[str] | None = None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == marker:
            current = parts.setdefault(words[1], [])
        elif current is not None:
            current.append(line)
    return {name: values("\n".join(lines)) for name, lines in parts.items()}


def run_all(jobs: Iterable[Job], workers: int,
            done: Callable[[Job, str, int, int], None] | None = None) -> dict[str, str]:
    """Run decks on a fixed number of workers, one ngspice process and one thread each."""
    jobs = list(jobs)
    if workers < 1:
        raise SpiceError(f"workers must be at least 1, got {workers}")
    ngspice()
    outputs: dict[str, str] = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, job): job for job in jobs}
        for count, future in enumerate(as_completed(futures), start=1):
            job = futures[future]
            outputs[job.name] = future.result()
            if done is not None:
                done(job, outputs[job.name], count, len(jobs))
    return outputs


def default_workers() -> int:
    return max(1, os.cpu_count() or 1)
