"""Tests of the PPG record."""

import dataclasses
import math

import numpy as np
import pytest

from model import ppg
from model import skipt_model as model


@pytest.fixture
def parameters(cases):
    return model.load_parameters(cases / "model_parameters.json")


def test_photocurrent_steps_stay_within_full_scale():
    time = np.arange(6000) / 100.0
    ambient, pulse = ppg.photocurrent(time)
    levels = sorted(set(np.round(ambient / model.FULL_SCALE_A, 6)))
    print(f"ambient levels: {levels}")
    assert levels[0] == pytest.approx(0.1) and levels[-1] == pytest.approx(0.9)
    assert pulse.min() == pytest.approx(0, abs=1e-15)
    assert (ambient + pulse).max() <= model.FULL_SCALE_A * (1 + 1e-9)


def test_record_noise_carries_its_stated_power(parameters):
    noise, inband, aliased, _ = ppg.record_noise(parameters, 200_000, 100.0, seed=3)
    expected = math.sqrt(inband + aliased)
    print(f"noise: {np.std(noise) * 1e9:.4f} nA against {expected * 1e9:.4f} nA")
    assert np.std(noise) == pytest.approx(expected, rel=0.02)


def test_white_noise_folds_up_to_the_closed_loop(parameters):
    white = dataclasses.replace(parameters, noise_corner_hz=0.0)
    aliased, bandwidth = ppg.noise_powers(white, 100.0)
    # A closed loop near a single pole folds in about pi/2 times its bandwidth
    ratio = aliased / (white.noise_white_a**2 * bandwidth)
    print(f"aliased noise bandwidth: {ratio:.3f} times the -3 dB bandwidth")
    assert 1.2 < ratio < 2.0


def test_record_on_the_case_parameters(parameters):
    figures = ppg.simulate(parameters, seconds=10)
    print(figures)
    assert figures["samples"] == 1000
    assert 40 < figures["dynamic_range_db"] < 90
    assert 20 < figures["sndr_db"] < figures["dynamic_range_db"]


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert ppg.main([str(tmp_path / "absent.json")]) == 1
    assert "ppg: failed: parameter file" in capsys.readouterr().out
