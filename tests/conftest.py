"""Shared fixtures of the measurement tests."""

import sys
from pathlib import Path

import pytest

# Put the project root on the path for a bare pytest call
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CASES = Path(__file__).resolve().parent / "cases"


def table_text(names, *columns) -> str:
    """A table laid out as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_table(tmp_path):
    def write(names, *columns, name="wave.txt"):
        path = tmp_path / name
        path.write_text(table_text(names, *columns))
        return path

    return write


@pytest.fixture
def cases():
    return CASES
