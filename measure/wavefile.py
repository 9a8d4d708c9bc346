"""Waveform table reader."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveFileError(Exception):
    """A waveform table that cannot be measured."""


@dataclass(frozen=True)
class Waveform:
    path: Path
    names: tuple[str, ...]
    table: np.ndarray

    @property
    def scale_name(self) -> str:
        return self.names[0]

    @property
    def scale(self) -> np.ndarray:
        return self.table[:, 0]

    def __len__(self) -> int:
        return len(self.table)

    def column(self, name: str) -> np.ndarray:
        matches = [index for index, known in enumerate(self.names) if known.lower() == name.lower()]
        if not matches:
            raise WaveFileError(f"{self.path}: no column '{name}' (columns: {', '.join(self.names)})")
        # A complex vector is written as two columns of one name, so refuse to guess.
        if len(matches) > 1:
            raise WaveFileError(f"{self.path}: column '{name}' appears {len(matches)} times")
        return self.table[:, matches[0]]


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(path, columns=(), min_points: int = 2) -> Waveform:
    """Read a table that ngspice wrote with wrdata after wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveFileError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveFileError(f"{path}: cannot be read as text ({error})") from None

    # Split into numbered lines
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveFileError(f"{path}: empty file")

    # Check the header row
    header_line, names = lines[0]
    if any(_is_number(name) for name in names):
        raise WaveFileError(f"{path}: line {header_line} is not a header of vector names (set wr_vecnames before wrdata)")

    # Parse the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveFileError(f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}")
        row = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveFileError(f"{path}: line {number}, {name} is not a number: '{field}'") from None
            if not math.isfinite(value):
                raise WaveFileError(f"{path}: line {number}, {name} is {field}")
            row.append(value)
        rows.append(row)
    table = np.array(rows, dtype=float).reshape(len(rows), len(names))
    wave = Waveform(path, tuple(names), table)

    # Check the requested columns and the scale
    for name in columns:
        wave.column(name)
    if len(wave) < min_points:
        raise WaveFileError(f"{path}: {len(wave)} points, at least {min_points} needed")
    steps = np.diff(wave.scale)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise WaveFileError(
            f"{path}: scale {wave.scale_name} does not increase at line {lines[index + 2][0]} "
            f"({wave.scale[index + 1]:.9g} after {wave.scale[index]:.9g})"
        )
    return wave


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m measure.wavefile", description="Check a wrdata table.")
    parser.add_argument("file")
    parser.add_argument("--column", action="append", default=[], help="a column that must be present (repeatable)")
    parser.add_argument("--min-points", type=int, default=2)
    options = parser.parse_args(argv)
    try:
        wave = read(options.file, options.column, options.min_points)
    except WaveFileError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wavefile: {wave.path} holds {len(wave)} points of {', '.join(wave.names)}")
    print(f"wavefile: {wave.scale_name} runs from {wave.scale[0]:.6g} to {wave.scale[-1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
