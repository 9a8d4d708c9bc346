"""Tests of the plot scripts' response and step measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "plots"))

import common  # noqa: E402
import step  # noqa: E402
from measure.command import MeasurementError  # noqa: E402


def second_order_db(frequency, natural_hz, damping, passband_db=89.54):
    s = 1j * frequency / natural_hz
    return passband_db + 20 * np.log10(np.abs(1 / (s**2 + 2 * damping * s + 1)))


def test_butterworth_response():
    frequency = 10 ** np.linspace(3, 8, 1001)
    found = common.response_figures(frequency, second_order_db(frequency, 3e6, 1 / np.sqrt(2)))
    assert found["passband_db"] == pytest.approx(89.54, abs=1e-4)
    assert found["bandwidth_hz"] == pytest.approx(3e6, rel=2e-3)
    assert found["peaking_db"] == pytest.approx(0.0, abs=1e-4)


def test_peaking_of_underdamped_response():
    frequency = 10 ** np.linspace(3, 8, 2001)
    damping = 0.3
    found = common.response_figures(frequency, second_order_db(frequency, 3e6, damping))
    expected_db = -20 * np.log10(2 * damping * np.sqrt(1 - damping**2))
    assert found["peaking_db"] == pytest.approx(expected_db, abs=0.02)
    assert found["peak_hz"] == pytest.approx(3e6 * np.sqrt(1 - 2 * damping**2), rel=0.01)


def test_response_without_a_fall_fails():
    frequency = 10 ** np.linspace(3, 8, 101)
    with pytest.raises(MeasurementError):
        common.response_figures(frequency, np.full_like(frequency, 89.5))


def test_first_order_edge():
    time = np.linspace(0, 20e-6, 20001)
    edge, tau = 2e-6, 50e-9
    signal = np.where(time < edge, 0.0, 0.75 * (1 - np.exp(-(time - edge) / tau)))
    found = step.edge_figures(time, signal, edge, 0.0, 0.75, 18e-6)
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["transition_ns"] == pytest.approx(tau * np.log(9) * 1e9, rel=1e-3)
    assert found["settle_us"] == pytest.approx(tau * np.log(1e3) * 1e6, rel=1e-2)


def test_falling_edge_undershoot():
    time = np.linspace(0, 20e-6, 20001)
    edge = 2e-6
    signal = np.interp(time, [0, edge, edge + 10e-9, edge + 100e-9, edge + 110e-9, 20e-6],
                       [0.75, 0.75, -0.15, -0.15, 0.0, 0.0])
    found = step.edge_figures(time, signal, edge, 0.75, 0.0, 18e-6)
    assert found["overshoot_pct"] == pytest.approx(20.0, rel=1e-6)
    assert found["transition_ns"] == pytest.approx(0.8 / 1.2 * 10, rel=1e-3)
