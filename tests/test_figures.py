# Characterisation figure tests

import pytest

from davga_sizer import figures, tables


def say(message: str) -> None:
    print(f"figures: {message}")


def test_table_figure_is_a_png_that_names_its_generator(tmp_path):
    path = figures.table_figure("nfet_01v8", tmp_path / "gmid.png")
    data = path.read_bytes()
    say(f"{path.name}, {len(data)} bytes")
    assert data.startswith(b"\x89PNG")
    assert b"davga-sizer figures" in data


def test_table_figure_fails_without_its_tables(tmp_path):
    say("a figure from an empty folder refused")
    tables.clear_cache()
    with pytest.raises(tables.TableError, match="no such table"):
        figures.table_figure("nfet_01v8", tmp_path / "gmid.png", data=tmp_path)
