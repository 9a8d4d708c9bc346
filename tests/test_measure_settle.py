"""Tests of the settling-time script."""

import numpy as np
import pytest

from measure import settle
from measure.command import MeasurementError

TAU = 0.4e-6
EDGE = 2e-6


def uneven_time(stop=20e-6, mean_step=10e-9, seed=3):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.3, 1.7, int(stop / mean_step * 1.2)) * mean_step)))
    time = time[time < stop]
    return np.concatenate((time, [stop]))


def exponential(time, start=0.5, end=1.1, tau=TAU, edge=EDGE):
    after = np.clip(time - edge, 0.0, None)
    return end + (start - end) * np.exp(-after / tau)


@pytest.mark.parametrize("start, end", [(0.5, 1.1), (1.1, 0.5), (0.5, 0.56)], ids=["rising", "falling", "small"])
def test_exponential(start, end):
    time = uneven_time()
    found = settle.settling(time, exponential(time, start, end), EDGE)
    assert found["t_us"] == pytest.approx(TAU * np.log(1000) * 1e6, rel=2e-3)
    assert found["initial"] == pytest.approx(start)
    assert found["final"] == pytest.approx(end, abs=1e-9)


def test_time_counts_from_the_edge():
    time = uneven_time()
    found = settle.settling(time, exponential(time, edge=5e-6), 5e-6)
    assert found["t_us"] == pytest.approx(6.9078 * TAU * 1e6, rel=2e-3)


def test_ringing_takes_the_last_exit():
    time = uneven_time()
    tau, ringing = 0.5e-6, 2e6

    def decay(after):
        return np.exp(-after / tau) * np.cos(2 * np.pi * ringing * after)

    def deviation(after):
        return np.abs(decay(after))

    values = 1.1 - 0.6 * np.where(time > EDGE, decay(time - EDGE), 1.0)

    # Find the last exit from the band on the exact waveform
    dense = np.linspace(0, 10 * tau, 2_000_001)
    outside = np.flatnonzero(deviation(dense) > 1e-3)
    low, high = dense[outside[-1]], dense[outside[-1] + 1]
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if deviation(middle) > 1e-3 else (low, middle)
    first_entry = dense[np.argmax(deviation(dense) <= 1e-3)]
    assert low > 10 * first_entry

    found = settle.settling(time, values, EDGE)
    assert found["t_us"] == pytest.approx(low * 1e6, abs=0.01)


@pytest.mark.parametrize("height, expected_us", [(3e-3, 8.05 - 2.0), (0.5e-3, 6.9078 * 0.4)], ids=["out", "in"])
def test_late_glitch(height, expected_us):
    time = uneven_time()
    glitch = np.where((time > 8e-6) & (time < 8.05e-6), height * 0.6, 0.0)
    found = settle.settling(time, exponential(time) + glitch, EDGE)
    assert found["t_us"] == pytest.approx(expected_us, abs=0.02)


def test_unsettled_record_fails():
    time = uneven_time()
    with pytest.raises(MeasurementError, match="in the averaging window"):
        settle.settling(time, exponential(time, tau=3e-6), EDGE)


def test_small_step_fails():
    time = uneven_time()
    values = exponential(time, 0.5, 0.5049)
    with pytest.raises(MeasurementError, match="step of 4.9 mV is below the 10 mV"):
        settle.settling(time, values, EDGE)
    assert settle.settling(time, values, EDGE, min_step=1e-3)["t_us"] == pytest.approx(6.9078 * 0.4, rel=2e-3)


def test_flat_record_fails():
    time = uneven_time()
    with pytest.raises(MeasurementError, match="step of 0 mV"):
        settle.settling(time, np.full_like(time, 0.5), EDGE)


@pytest.mark.parametrize("edge", [-1e-6, 19e-6, 25e-6])
def test_edge_outside_record_fails(edge):
    time = uneven_time()
    with pytest.raises(MeasurementError, match="lies outside"):
        settle.settling(time, exponential(time), edge)


def test_wider_tolerance_settles_sooner():
    time = uneven_time()
    found = settle.settling(time, exponential(time), EDGE, tolerance=1e-2)
    assert found["t_us"] == pytest.approx(TAU * np.log(100) * 1e6, rel=2e-3)


def test_ngspice_step(cases, capsys):
    assert settle.main([str(cases / "tran_step.txt"), "--column", "v(slow)", "--edge", "1e-6"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert len(lines) == 1 and lines[0].startswith("t_us = ")

    # 30 kOhm and 20 pF, plus half of the 10 ns ramp
    assert float(lines[0].split(" = ")[1]) == pytest.approx(0.6 * np.log(1000) + 0.005, abs=0.005)


def test_command_line_window(write_table, capsys):
    time = uneven_time()
    path = write_table(["time", "v(out)"], time, exponential(time))
    assert settle.main([str(path), "--edge", "2e-6", "--window", "0.2"]) == 0
    name, value = capsys.readouterr().out.splitlines()[-1].split(" = ")
    assert name == "t_us" and float(value) == pytest.approx(6.9078 * 0.4, rel=2e-3)
