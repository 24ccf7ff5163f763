# Bench deck runs for the tests

from pathlib import Path
from typing import Sequence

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


# Insert parameters and the stand-in after a bench's title line, and any later parameters ahead of .end
def compose(bench: Path, stand_in: Path, parameters: Sequence[str] = (), extra: str = "") -> str:
    title, rest = bench.read_text().split("\n", 1)
    head = [title, *parameters, f".include {stand_in}"]
    deck = "\n".join(head) + "\n" + rest
    if extra:
        body, end = deck.rstrip().rsplit("\n", 1)
        assert end.strip().lower() == ".end", end
        deck = f"{body}\n{extra}\n{end}\n"
    return deck
