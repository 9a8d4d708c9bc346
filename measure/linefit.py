"""DC transfer against its best-fit line."""

import argparse
import sys

import numpy as np

from . import wavefile
from .command import MeasurementError, progress, run


def transfer_figures(current, output, reference, fit_range=(0.0, 25e-6), full_scale=0.75) -> dict:
    """inl_pct, dark_mv and min_slope_kohm of a photocurrent sweep (A against V)."""
    current = np.asarray(current, dtype=float)
    signal = np.asarray(output, dtype=float) - np.asarray(reference, dtype=float)
    low, high = fit_range
    if not high > low:
        raise MeasurementError(f"fit range {low:.6g} to {high:.6g} A is empty")

    # Check that the sweep covers the fit range and the dark point
    tolerance = 1e-6 * (high - low)
    if current[0] > min(low, 0.0) + tolerance or current[-1] < high - tolerance:
        raise MeasurementError(
            f"sweep runs from {current[0]:.6g} to {current[-1]:.6g} A, "
            f"the fit needs {min(low, 0.0):.6g} to {high:.6g} A"
        )
    inside = (current >= low - tolerance) & (current <= high + tolerance)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"only {np.count_nonzero(inside)} points in the fit range, at least 3 needed")
    fitted_current, fitted_signal = current[inside], signal[inside]

    # Fit the least-squares line
    slope, intercept = np.polyfit(fitted_current, fitted_signal, 1)
    deviation = fitted_signal - (slope * fitted_current + intercept)
    worst = int(np.argmax(np.abs(deviation)))

    # Take the incremental transimpedance between neighbours
    increments = np.diff(fitted_signal) / np.diff(fitted_current)

    return {
        "inl_pct": float(abs(deviation[worst]) / full_scale * 100),
        "dark_mv": float(np.interp(0.0, current, signal) * 1e3),
        "min_slope_kohm": float(np.min(increments) / 1e3),
        "fit_slope_kohm": float(slope / 1e3),
        "worst_current": float(fitted_current[worst]),
        "worst_mv": float(deviation[worst] * 1e3),
    }


def measure(options) -> dict:
    wave = wavefile.read(options.file, [options.output, options.reference], min_points=3)
    progress("linefit", f"read {len(wave)} points of {options.output} and {options.reference} from {wave.path}")
    found = transfer_figures(
        wave.scale, wave.column(options.output), wave.column(options.reference), tuple(options.fit_range),
        options.full_scale,
    )
    progress("linefit", f"best-fit line {found['fit_slope_kohm']:.6g} kOhm over {options.fit_range[0]:.6g} "
             f"to {options.fit_range[1]:.6g} A")
    progress("linefit", f"worst deviation {found['worst_mv']:.4g} mV at {found['worst_current'] * 1e6:.4g} uA")
    return {name: found[name] for name in ("inl_pct", "dark_mv", "min_slope_kohm")}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m measure.linefit", description="Line fit of a DC transfer.")
    parser.add_argument("file", help="wrdata table with the photocurrent in A as its scale")
    parser.add_argument("--output", default="v(out)")
    parser.add_argument("--reference", default="v(ref)", help="reference source voltage")
    parser.add_argument("--fit-range", type=float, nargs=2, default=[0.0, 25e-6], metavar=("LOW", "HIGH"),
                        help="A")
    parser.add_argument("--full-scale", type=float, default=0.75, help="V")
    return run("linefit", measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
