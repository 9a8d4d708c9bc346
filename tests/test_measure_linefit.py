"""Tests of the DC line fit."""

import numpy as np
import pytest

from measure import linefit
from measure.command import MeasurementError

FULL_RANGE = 25e-6


def sweep(top=26e-6, step=0.5e-6):
    return np.arange(round(top / step) + 1) * step


def parabola_worst(curvature, points):
    """Worst deviation of curvature * x**2 (x from 0 to 1 on even points) from its least-squares line.

    Around the centre the square is u**2 + u + 1/4, and u**2 leaves its mean, (N + 1) / (12 (N - 1)), as the
    line's share, so the residual runs from -mean at the centre to 1/4 - mean at both ends.
    """
    mean = (points + 1) / (12 * (points - 1))
    return curvature * (0.25 - mean), -curvature * mean


@pytest.mark.parametrize("offset", [0.003, -0.0042])
def test_straight_line(offset):
    current = sweep()
    found = linefit.transfer_figures(current, 0.5 + offset + 30e3 * current, np.full_like(current, 0.5))
    assert found["inl_pct"] < 1e-9
    assert found["dark_mv"] == pytest.approx(offset * 1e3)
    assert found["min_slope_kohm"] == pytest.approx(30.0)


def test_dark_is_output_less_reference():
    current = sweep()
    found = linefit.transfer_figures(current, 0.452 + 30e3 * current, np.full_like(current, 0.45))
    assert found["dark_mv"] == pytest.approx(2.0)


@pytest.mark.parametrize("curvature", [0.006, -0.006])
def test_parabola(curvature):
    current = sweep()
    x = current / FULL_RANGE
    output = 0.5 + 30e3 * current + curvature * x**2
    found = linefit.transfer_figures(current, output, np.full_like(current, 0.5))

    # Worst is at the ends, positive for upward curvature and negative for downward
    ends, centre = parabola_worst(curvature, points=51)
    assert abs(ends) > abs(centre)
    assert found["worst_mv"] == pytest.approx(ends * 1e3, rel=1e-6)
    assert found["inl_pct"] == pytest.approx(abs(ends) / 0.75 * 100, rel=1e-6)
    assert found["inl_pct"] == pytest.approx(0.1307, abs=0.0001)


def spike_residuals(current, spikes):
    """Residuals at single-point spikes {index: height} after a least-squares line, from the hat matrix."""
    centred = current - current.mean()
    hat = 1 / len(current) + np.outer(centred, centred) / np.sum(centred**2)
    return {k: height - sum(hat[k, j] * other for j, other in spikes.items()) for k, height in spikes.items()}


@pytest.mark.parametrize(
    "first, second, worst_at",
    [(0.004, -0.002, 10), (0.002, -0.004, 40), (-0.004, 0.002, 10), (-0.002, 0.004, 40)],
)
def test_worst_of_unequal_spikes(first, second, worst_at):
    current = sweep()
    spikes = {10: first, 40: second}
    output = 0.5 + 30e3 * current
    for index, height in spikes.items():
        output[index] += height
    found = linefit.transfer_figures(current, output, np.full_like(current, 0.5))

    expected = spike_residuals(current[:51], spikes)[worst_at]
    assert found["worst_current"] == pytest.approx(current[worst_at])
    assert found["worst_mv"] == pytest.approx(expected * 1e3, rel=1e-6)
    assert found["inl_pct"] == pytest.approx(abs(expected) / 0.75 * 100, rel=1e-6)


def test_points_past_the_fit_range_are_ignored():
    current = sweep()
    compression = np.where(current > FULL_RANGE, -0.2 * (current - FULL_RANGE) * 30e3, 0.0)
    found = linefit.transfer_figures(current, 0.5 + 30e3 * current + compression, np.full_like(current, 0.5))
    assert found["inl_pct"] < 1e-9
    assert found["min_slope_kohm"] == pytest.approx(30.0)


def test_fit_range_option():
    current = sweep()
    x = current / 20e-6
    output = 0.5 + 30e3 * current + 0.006 * x**2
    found = linefit.transfer_figures(current, output, np.full_like(current, 0.5), fit_range=(0.0, 20e-6))
    ends, _ = parabola_worst(0.006, points=41)
    assert found["inl_pct"] == pytest.approx(ends / 0.75 * 100, rel=1e-6)


@pytest.mark.parametrize("where", [3e-6, 21e-6])
def test_non_monotonic_transfer(where):
    current = sweep()
    slope = np.where((current > where) & (current <= where + 1e-6), -5e3, 30e3)
    slope = np.where((current > 12e-6) & (current <= 13e-6), 10e3, slope)
    output = 0.5 + np.concatenate(([0.0], np.cumsum(slope[1:] * np.diff(current))))
    found = linefit.transfer_figures(current, output, np.full_like(current, 0.5))
    assert found["min_slope_kohm"] == pytest.approx(-5.0)


def test_least_positive_slope():
    current = sweep()
    slope = np.where((current > 12e-6) & (current <= 13e-6), 10e3, 30e3)
    slope = np.where((current > 4e-6) & (current <= 5e-6), 20e3, slope)
    output = 0.5 + np.concatenate(([0.0], np.cumsum(slope[1:] * np.diff(current))))
    found = linefit.transfer_figures(current, output, np.full_like(current, 0.5))
    assert found["min_slope_kohm"] == pytest.approx(10.0)


@pytest.mark.parametrize("current", [sweep(top=20e-6), sweep()[2:]], ids=["short", "no-dark-point"])
def test_uncovered_fit_range_fails(current):
    with pytest.raises(MeasurementError, match="the fit needs 0 to 2.5e-05 A"):
        linefit.transfer_figures(current, 0.5 + 30e3 * current, np.full_like(current, 0.5))


def test_ngspice_sweep(cases, capsys):
    assert linefit.main([str(cases / "dc_sweep.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(figures) == {"inl_pct", "dark_mv", "min_slope_kohm"}
    assert float(figures["inl_pct"]) < 1e-6
    assert float(figures["dark_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["min_slope_kohm"]) == pytest.approx(30.0, rel=1e-6)


def test_command_line_columns(write_table, capsys):
    current = sweep()
    path = write_table(["i(ipd)", "v(vout)", "v(refsrc)"], current, 0.49 + 29e3 * current, np.full_like(current, 0.5))
    assert linefit.main([str(path), "--output", "v(vout)", "--reference", "v(refsrc)"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["inl_pct"]) < 1e-6
    assert float(figures["dark_mv"]) == pytest.approx(-10.0)
    assert float(figures["min_slope_kohm"]) == pytest.approx(29.0)
