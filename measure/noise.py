"""Integrated input-referred noise."""

import argparse
import re
import sys

import numpy as np

from . import wavefile
from .command import MeasurementError, progress, run


def _segment_power(f1, f2, s1, s2):
    """Integral of a power density that is a straight line in log-log between two points."""
    ratio = np.log(f2 / f1)
    positive = (s1 > 0) & (s2 > 0)
    exponent = np.zeros_like(s1)
    exponent[positive] = np.log(s2[positive] / s1[positive]) / ratio[positive]

    # Use expm1(x)/x so that a 1/f segment (exponent -1) needs no special case
    x = (exponent + 1) * ratio
    small = np.abs(x) < 1e-12
    growth = np.where(small, 1.0, np.expm1(x) / np.where(small, 1.0, x))
    power_law = s1 * f1 * ratio * growth

    # A zero density has no logarithm, so such segments fall back to the trapezoid
    return np.where(positive, power_law, 0.5 * (s1 + s2) * (f2 - f1))


def _density_at(frequency, density, f):
    index = int(np.clip(np.searchsorted(frequency, f, side="right") - 1, 0, len(frequency) - 2))
    f1, f2 = frequency[index], frequency[index + 1]
    d1, d2 = density[index], density[index + 1]
    if d1 <= 0 or d2 <= 0:
        return d1 + (d2 - d1) * (f - f1) / (f2 - f1)
    return float(np.exp(np.log(d1) + np.log(d2 / d1) * np.log(f / f1) / np.log(f2 / f1)))


def integrated_rms(frequency, density, band=(10.0, 100e3)) -> float:
    """RMS of an amplitude density (unit/sqrt(Hz)) over the band.

    The power density is integrated exactly on each segment as a power law, which is the log-log
    interpolation of the points, so flat and 1/f stretches come out exact on any spacing.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    if not 0 < low < high:
        raise MeasurementError(f"band {low:.6g} to {high:.6g} Hz is empty")
    if frequency[0] <= 0:
        raise MeasurementError(f"frequency starts at {frequency[0]:.6g} Hz, a log scale needs it positive")
    if np.any(density < 0):
        raise MeasurementError(f"negative density {density.min():.6g}")

    # Check the band
    tolerance = 1e-6
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise MeasurementError(
            f"data runs from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, the band is {low:.6g} to {high:.6g} Hz"
        )
    low, high = max(low, frequency[0]), min(high, frequency[-1])

    # Cut the record at the band edges
    inner = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inner], [high]))
    values = np.concatenate(([_density_at(frequency, density, low)], density[inner],
                             [_density_at(frequency, density, high)]))

    power = values**2
    total = np.sum(_segment_power(points[:-1], points[1:], power[:-1], power[1:]))
    return float(np.sqrt(total))


def measure(options) -> dict:
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", options.name):
        raise MeasurementError(f"figure name {options.name!r} is not a plain word")
    if not options.scale > 0:
        raise MeasurementError(f"scale {options.scale:.6g} must be positive")
    wave = wavefile.read(options.file, [options.column], min_points=2)
    progress("noise", f"read {len(wave)} points of {options.column} from {wave.path}")
    rms = integrated_rms(wave.scale, wave.column(options.column), tuple(options.band))
    progress("noise", f"integrated from {options.band[0]:.6g} to {options.band[1]:.6g} Hz")
    return {options.name: rms * options.scale}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise", description="Integrate a noise density.")
    parser.add_argument("file", help="wrdata table of a .noise run with frequency as its scale")
    parser.add_argument("--column", default="inoise_spectrum", help="input-referred density in A/sqrt(Hz)")
    parser.add_argument("--band", type=float, nargs=2, default=[10.0, 100e3], metavar=("LOW", "HIGH"), help="Hz")
    parser.add_argument("--name", default="in_rms_na", help="name of the printed figure")
    parser.add_argument("--scale", type=float, default=1e9, help="factor on the rms, 1e9 for nA from a density in A")
    return run("noise", measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
