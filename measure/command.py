"""Command-line frame of the measurement scripts."""

import math
import sys

from .wavefile import WaveFileError


class MeasurementError(Exception):
    """A figure that the record does not allow to be measured."""


def progress(tool: str, message: str) -> None:
    print(f"{tool}: {message}", flush=True)


def run(tool: str, measure, options) -> int:
    """Call measure(options) for a dict of figures, print them and return the exit code."""
    try:
        figures = measure(options)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
    except (WaveFileError, MeasurementError) as error:
        print(f"error: {tool}: {error}", file=sys.stderr, flush=True)
        return 1

    # Print only once every figure is known, so a failure leaves none behind
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0
