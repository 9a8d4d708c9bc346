"""Tests of the coherent-FFT THD script."""

import numpy as np
import pytest

from measure import thd
from measure.command import MeasurementError

FUNDAMENTAL = 50e3


def uneven_time(periods, points_per_period=200, fundamental=FUNDAMENTAL, seed=7):
    """Steps between 0.3 and 1.7 times the mean, ending at an arbitrary phase."""
    rng = np.random.default_rng(seed)
    mean_step = 1 / fundamental / points_per_period
    steps = rng.uniform(0.3, 1.7, int(periods * points_per_period * 1.2)) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods / fundamental + 0.37 * mean_step * points_per_period]


def sine(time, harmonics=None, phase=0.0, offset=0.9, amplitude=0.3, fundamental=FUNDAMENTAL):
    angle = 2 * np.pi * fundamental * time
    values = offset + amplitude * np.sin(angle + phase)
    for order, ratio in (harmonics or {}).items():
        values += ratio * amplitude * np.sin(order * angle + 0.7 * order + phase)
    return values


@pytest.mark.parametrize("phase", [0.0, 1.1, 2.9, 4.4])
def test_second_and_third_harmonic(phase):
    time = uneven_time(8)
    result = thd.thd_dbc(time, sine(time, {2: 0.01, 3: 0.003}, phase=phase))
    assert result == pytest.approx(10 * np.log10(0.01**2 + 0.003**2), abs=0.05)
    assert result == pytest.approx(-39.63, abs=0.05)


def test_levels_are_peak_amplitudes():
    time = uneven_time(8)
    levels = thd.harmonic_levels(time, sine(time, {2: 0.01, 3: 0.003}))
    assert levels[:3] == pytest.approx([0.3, 0.003, 0.0009], rel=1e-4)


@pytest.mark.parametrize("offset", [0.0, 0.9, -0.4])
def test_pure_sine_reads_low(offset):
    time = uneven_time(8)
    assert thd.thd_dbc(time, sine(time, offset=offset)) < -80


def test_tenth_harmonic_counted_eleventh_not():
    time = uneven_time(8)
    assert thd.thd_dbc(time, sine(time, {10: 0.01})) == pytest.approx(-40.0, abs=0.05)
    assert thd.thd_dbc(time, sine(time, {11: 0.01})) < -80


def test_only_the_last_periods_count():
    time = uneven_time(10)
    early = time < 5 / FUNDAMENTAL
    distorted_start = np.where(early, sine(time, {2: 0.1}), sine(time))
    distorted_end = np.where(early, sine(time), sine(time, {2: 0.1}))
    assert thd.thd_dbc(time, distorted_start, periods=4) < -80
    assert thd.thd_dbc(time, distorted_end, periods=4) == pytest.approx(-20.0, abs=0.05)


def test_other_fundamental():
    time = uneven_time(6, fundamental=1e3)
    values = sine(time, {2: 0.03}, fundamental=1e3)
    assert thd.thd_dbc(time, values, fundamental_hz=1e3, periods=5) == pytest.approx(-30.46, abs=0.05)


def test_short_record_fails():
    time = uneven_time(3)
    with pytest.raises(MeasurementError, match="4 periods need 80 us"):
        thd.thd_dbc(time, sine(time), periods=4)


def test_coarse_record_fails():
    time = uneven_time(8, points_per_period=12)
    with pytest.raises(MeasurementError, match="at least 88 are needed"):
        thd.thd_dbc(time, sine(time), periods=4)


def test_flat_record_fails():
    time = uneven_time(8)
    with pytest.raises(MeasurementError, match="no fundamental"):
        thd.thd_dbc(time, np.full_like(time, 0.9))


def test_ngspice_transient(cases, capsys):
    assert thd.main([str(cases / "tran_sine.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    figure = [line for line in lines if " = " in line]
    assert len(figure) == 1 and figure[0].startswith("thd_dbc = ")
    assert float(figure[0].split("=")[1]) < -80


def test_command_line_options(write_table, capsys):
    time = uneven_time(8)
    path = write_table(["time", "v(z)"], time, sine(time, {3: 0.02}))
    assert thd.main([str(path), "--column", "v(z)", "--periods", "6", "--harmonics", "5"]) == 0
    name, value = capsys.readouterr().out.splitlines()[-1].split(" = ")
    assert name == "thd_dbc" and float(value) == pytest.approx(20 * np.log10(0.02), abs=0.01)
