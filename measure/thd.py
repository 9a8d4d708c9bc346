"""Total harmonic distortion by coherent FFT."""

import argparse
import sys

import numpy as np

from . import wavefile
from .command import MeasurementError, progress, run


def resample(time: np.ndarray, values: np.ndarray, grid: np.ndarray) -> np.ndarray:
    """Cubic Hermite interpolation of a record with uneven steps."""
    step = np.diff(time)
    secant = np.diff(values) / step

    # Estimate slopes to second order on the uneven grid
    slope = np.empty_like(values)
    slope[1:-1] = (step[1:] * secant[:-1] + step[:-1] * secant[1:]) / (step[:-1] + step[1:])
    slope[0] = ((2 * step[0] + step[1]) * secant[0] - step[0] * secant[1]) / (step[0] + step[1])
    slope[-1] = ((2 * step[-1] + step[-2]) * secant[-1] - step[-1] * secant[-2]) / (step[-1] + step[-2])

    # Evaluate the Hermite basis
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 2)
    width = step[index]
    s = (grid - time[index]) / width
    return (
        (1 + 2 * s) * (1 - s) ** 2 * values[index]
        + s * (1 - s) ** 2 * width * slope[index]
        + s**2 * (3 - 2 * s) * values[index + 1]
        + s**2 * (s - 1) * width * slope[index + 1]
    )


def harmonic_levels(time, values, fundamental_hz=50e3, periods=4, harmonics=10, samples_per_period=1024):
    """Amplitudes of harmonics 1 to `harmonics` over the last whole periods of the record."""
    if periods < 1 or harmonics < 2:
        raise MeasurementError("at least one period and the second harmonic are needed")
    if samples_per_period <= 2 * harmonics:
        raise MeasurementError(f"{samples_per_period} samples a period cannot resolve harmonic {harmonics}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)

    # Take whole periods at the end of the record
    span = periods / fundamental_hz
    start = time[-1] - span
    if start < time[0] - 1e-6 / fundamental_hz:
        raise MeasurementError(
            f"record is {(time[-1] - time[0]) * 1e6:.6g} us long, {periods} periods need {span * 1e6:.6g} us"
        )
    start = max(start, time[0])
    inside = np.count_nonzero(time >= start)
    needed = (2 * harmonics + 2) * periods
    if inside < needed:
        raise MeasurementError(f"the last {periods} periods hold {inside} points, at least {needed} are needed")

    # Resample onto an even grid and transform
    count = periods * samples_per_period
    grid = start + span * np.arange(count) / count
    spectrum = np.abs(np.fft.rfft(resample(time, values, grid))) * 2 / count
    levels = spectrum[periods * np.arange(1, harmonics + 1)]
    if levels[0] <= 1e-9 * np.max(np.abs(values)):
        raise MeasurementError(f"no fundamental at {fundamental_hz:.6g} Hz")
    return levels


def distortion_dbc(levels: np.ndarray) -> float:
    return float(10 * np.log10(np.sum(levels[1:] ** 2) / levels[0] ** 2))


def thd_dbc(time, values, fundamental_hz=50e3, periods=4, harmonics=10, samples_per_period=1024) -> float:
    return distortion_dbc(harmonic_levels(time, values, fundamental_hz, periods, harmonics, samples_per_period))


def measure(options) -> dict:
    wave = wavefile.read(options.file, [options.column], min_points=3)
    progress("thd", f"read {len(wave)} points of {options.column} from {wave.path}")
    time, values = wave.scale, wave.column(options.column)
    levels = harmonic_levels(
        time, values, options.fundamental, options.periods, options.harmonics, options.samples_per_period
    )
    progress("thd", f"fundamental {levels[0]:.6g} peak over the last {options.periods} periods")
    for order, level in enumerate(levels[1:3], 2):
        progress("thd", f"harmonic {order} at {20 * np.log10(max(level, 1e-300) / levels[0]):.1f} dBc")
    return {"thd_dbc": distortion_dbc(levels)}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m measure.thd", description="THD of a transient by coherent FFT.")
    parser.add_argument("file", help="wrdata table with time as its scale")
    parser.add_argument("--column", default="v(out)")
    parser.add_argument("--fundamental", type=float, default=50e3, help="Hz")
    parser.add_argument("--periods", type=int, default=4, help="whole periods at the end of the record")
    parser.add_argument("--harmonics", type=int, default=10, help="highest harmonic counted")
    parser.add_argument("--samples-per-period", type=int, default=1024)
    return run("thd", measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
