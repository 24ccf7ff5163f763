# Bench deck runs for the tests

from pathlib import Path

from davga_sizer import spice
from davga_sizer.spice import Job, SpiceError


# Run a deck and keep both streams, also when ngspice fails
def run(tmp_path: Path, name: str, deck: str) -> tuple[str, str, str | None]:
    folder = tmp_path / name
    try:
        spice.run(Job(name, folder, deck))
        error = None
    except SpiceError as failure:
        error = str(failure)
    output = (folder / f"{name}.out").read_text() if (folder / f"{name}.out").exists() else ""
    errors = (folder / f"{name}.err").read_text() if (folder / f"{name}.err").exists() else ""
    return output, errors, error
