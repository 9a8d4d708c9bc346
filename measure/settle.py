"""Settling time after a step."""

import argparse
import sys

import numpy as np

from . import wavefile
from .command import MeasurementError, progress, run


def _time_mean(time, values, start):
    """Mean over time from start to the end of the record, trapezoid on the uneven steps."""
    later = time > start
    span_time = np.concatenate(([start], time[later]))
    span_values = np.concatenate(([np.interp(start, time, values)], values[later]))
    area = np.sum(0.5 * (span_values[1:] + span_values[:-1]) * np.diff(span_time))
    return area / (span_time[-1] - span_time[0])


def settling(time, values, edge, window=0.1, tolerance=1e-3, min_step=0.01) -> dict:
    """Time from the edge to the last moment outside the band, with the levels it used."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not 0 < window < 1:
        raise MeasurementError(f"averaging window {window:.6g} must be a fraction of the record")
    window_start = time[-1] - window * (time[-1] - time[0])
    if not time[0] <= edge < window_start:
        raise MeasurementError(
            f"edge at {edge * 1e6:.6g} us lies outside {time[0] * 1e6:.6g} to {window_start * 1e6:.6g} us, "
            "the record before the averaging window"
        )

    # Find the levels and the band
    initial = float(values[np.searchsorted(time, edge, side="right") - 1])
    final = float(_time_mean(time, values, window_start))
    step = final - initial
    if abs(step) < min_step:
        raise MeasurementError(f"step of {step * 1e3:.4g} mV is below the {min_step * 1e3:.4g} mV that can be measured")
    band = tolerance * abs(step)

    # Find the last sample outside the band
    after = time >= edge
    outside = after & (np.abs(values - final) > band)
    last = int(np.flatnonzero(outside)[-1]) if np.any(outside) else None
    if last is None:
        moment = edge
    elif time[last] >= window_start or last == len(time) - 1:
        raise MeasurementError(f"still outside +-{band * 1e3:.4g} mV at {time[last] * 1e6:.6g} us, in the averaging window")
    else:
        # Interpolate to the band edge between the last sample outside and the next one
        target = final + np.sign(values[last] - final) * band
        moment = time[last] + (target - values[last]) / (values[last + 1] - values[last]) * (time[last + 1] - time[last])

    return {"t_us": (moment - edge) * 1e6, "initial": initial, "final": final, "band": band}


def measure(options) -> dict:
    wave = wavefile.read(options.file, [options.column], min_points=3)
    progress("settle", f"read {len(wave)} points of {options.column} from {wave.path}")
    found = settling(wave.scale, wave.column(options.column), options.edge, options.window, options.tolerance,
                     options.min_step)
    progress("settle", f"step from {found['initial']:.6g} to {found['final']:.6g}, band +-{found['band'] * 1e3:.4g} mV")
    return {"t_us": found["t_us"]}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m measure.settle", description="Settling time after a step.")
    parser.add_argument("file", help="wrdata table with time as its scale")
    parser.add_argument("--column", default="v(out)")
    parser.add_argument("--edge", type=float, required=True, help="time of the step's edge in s")
    parser.add_argument("--window", type=float, default=0.1, help="share of the record averaged for the final value")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="band as a share of the step")
    parser.add_argument("--min-step", type=float, default=0.01, help="smallest step measured, in the column's unit")
    return run("settle", measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
