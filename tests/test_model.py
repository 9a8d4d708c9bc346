"""Tests of the behavioural model."""

import dataclasses
import math

import numpy as np
import pytest

from model import skipt_model as model
from model.bench import BenchError, fixture_values, spice_number
from model.skipt_model import ModelError


@pytest.fixture
def parameters(cases):
    return model.load_parameters(cases / "model_parameters.json")


# A single pole is 3 dB down a little below its own frequency
THREE_DB = math.sqrt(10 ** 0.3 - 1)


def ideal_loop(parameters, **changes):
    """Parameters with Zx = 0 and a unit buffer, so that only Zt and Rf shape the loop."""
    base = dict(rx_ohm=0.0, buffer_gain=1.0, buffer_hz=1e15, buffer_q=0.5, cz_f=0.0)
    return dataclasses.replace(parameters, **(base | changes))


# Loop and closed-loop response

def test_single_pole_zt_gives_its_closed_loop_pole(parameters):
    rt, cp = 1e12, 1e-12
    p = ideal_loop(parameters, rt_ohm=rt, cp_f=cp)
    parallel = p.rf_ohm * rt / (p.rf_ohm + rt)
    expected = THREE_DB / (2 * math.pi * parallel * cp)
    bandwidth, peaking = model.model_bandwidth(p)
    print(f"single pole: {bandwidth / 1e6:.4f} MHz against {expected / 1e6:.4f} MHz")
    assert bandwidth == pytest.approx(expected, rel=1e-3)
    assert peaking == pytest.approx(0, abs=1e-4)


def test_zero_zx_gives_the_ideal_rf_response(parameters):
    p = ideal_loop(parameters, rt_ohm=1e15, cp_f=1e-24)
    frequency = np.logspace(0, 7, 71)
    response = model.closed_loop(p, 2j * np.pi * frequency)
    print(f"ideal: largest error {np.max(np.abs(response / p.rf_ohm - 1)):.3g}")
    assert np.allclose(response, p.rf_ohm, rtol=1e-6)


def test_detector_shunt_needs_zx(parameters):
    p = ideal_loop(parameters, rt_ohm=1e15, cp_f=1e-24)
    low = model.closed_loop(dataclasses.replace(p, cd_f=1e-9), 2j * np.pi * 1e6)
    assert low == pytest.approx(p.rf_ohm, rel=1e-6)


def test_bandwidth_of_a_single_pole():
    frequency = model.frequency_grid()
    response = 1 / (1 + 1j * frequency / 2.5e6)
    assert model.bandwidth(frequency, response) == pytest.approx(2.5e6 * THREE_DB, rel=1e-4)


def test_bandwidth_refuses_a_flat_response():
    frequency = model.frequency_grid(1e3, 1e6)
    with pytest.raises(ModelError, match="within 3 dB"):
        model.bandwidth(frequency, np.ones_like(frequency))


def test_phase_margin_of_an_integrator():
    frequency = model.frequency_grid(1, 1e9)
    margin, crossover = model.phase_margin(frequency, 1e6 / (1j * frequency))
    assert margin == pytest.approx(90, abs=1e-6)
    assert crossover == pytest.approx(1e6, rel=1e-3)


def test_phase_margin_with_a_pole_at_crossover():
    frequency = model.frequency_grid(1, 1e9)
    pole = 2e6
    loop = math.sqrt(2) * pole / (1j * frequency * (1 + 1j * frequency / pole))
    margin, crossover = model.phase_margin(frequency, loop)
    print(f"two poles: margin {margin:.3f} deg at {crossover / 1e6:.4f} MHz")
    assert margin == pytest.approx(45, abs=0.05)
    assert crossover == pytest.approx(pole, rel=1e-3)


def test_case_parameters_give_a_stable_loop(parameters):
    margin, _ = model.model_phase_margin(parameters)
    bandwidth, _ = model.model_bandwidth(parameters)
    print(f"case: {bandwidth / 1e6:.3f} MHz, {margin:.1f} deg")
    assert 30 < margin < 90
    assert 1e6 < bandwidth < 10e6


# Static transfer

def test_known_polynomial_gives_its_thd(parameters):
    linear, square = 0.75, 0.02
    p = dataclasses.replace(parameters, offset_v=0.001, static_v=(linear, square))
    center, amplitude = 12.5e-6, 10e-6
    x_center, x_amplitude = center / model.FULL_SCALE_A, amplitude / model.FULL_SCALE_A
    fundamental = (linear + 2 * square * x_center) * x_amplitude
    second = square * x_amplitude**2 / 2
    expected = 20 * math.log10(second / fundamental)
    thd = model.thd_dbc(p, center, amplitude)
    print(f"quadratic: {thd:.4f} dBc against {expected:.4f} dBc")
    assert thd == pytest.approx(expected, abs=1e-6)


def test_cube_gives_its_third_harmonic(parameters):
    p = dataclasses.replace(parameters, offset_v=0.0, static_v=(0.75, 0.0, 0.01))
    amplitude = 0.4 * model.FULL_SCALE_A
    x = 0.4
    fundamental = 0.75 * x + 0.75 * 0.01 * x**3
    third = 0.25 * 0.01 * x**3
    assert model.thd_dbc(p, 0.0, amplitude) == pytest.approx(20 * math.log10(third / fundamental), abs=1e-6)


def test_line_deviation_of_a_parabola(parameters):
    p = dataclasses.replace(parameters, offset_v=0.0, static_v=(0.75, 0.01))
    # The best-fit line to x^2 over 0 to 1 leaves 1/8 at the ends after least squares on a dense grid
    current = np.linspace(0, model.FULL_SCALE_A, 1001)
    x = current / model.FULL_SCALE_A
    slope, intercept = np.polyfit(x, x**2, 1)
    expected = 0.01 * np.max(np.abs(x**2 - slope * x - intercept)) / model.FULL_SCALE_V * 100
    assert model.line_deviation_pct(p) == pytest.approx(expected, rel=1e-9)


def test_straight_transfer_has_no_distortion(parameters):
    p = dataclasses.replace(parameters, static_v=(0.75,))
    assert model.line_deviation_pct(p) == pytest.approx(0, abs=1e-12)
    assert model.thd_dbc(p, 12.5e-6, 10e-6) < -250


# Noise

def test_known_white_density_gives_its_integrated_noise(parameters):
    p = dataclasses.replace(parameters, noise_white_a=3e-12, noise_corner_hz=0.0)
    rms = model.integrated_noise(p, 10, 100e3)
    print(f"white: {rms * 1e9:.4f} nA rms")
    assert rms == pytest.approx(3e-12 * math.sqrt(100e3 - 10), rel=1e-12)


def test_flicker_adds_its_logarithm(parameters):
    p = dataclasses.replace(parameters, noise_white_a=2e-12, noise_corner_hz=1e4)
    expected = 2e-12 * math.sqrt((100e3 - 10) + 1e4 * math.log(1e4))
    assert model.integrated_noise(p, 10, 100e3) == pytest.approx(expected, rel=1e-12)
    assert model.noise_density(p, 1e4) == pytest.approx(2 * (2e-12) ** 2, rel=1e-12)


# Parameter file

def test_parameter_file_round_trip(parameters, tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(parameters, path, {"corner": "tt_027C_1v80"})
    assert model.load_parameters(path) == parameters


def test_missing_parameter_file_names_the_file(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(ModelError, match="absent.json does not exist"):
        model.load_parameters(path)


def test_garbled_parameter_file_is_refused(cases):
    with pytest.raises(ModelError, match="not valid JSON"):
        model.load_parameters(cases / "model_garbled.json")


def test_missing_key_is_named(cases):
    with pytest.raises(ModelError, match="lacks rz_ohm"):
        model.load_parameters(cases / "model_missing_key.json")


def test_non_numeric_value_is_named(cases):
    with pytest.raises(ModelError, match=r"rx_ohm .* is '3.3k', not a number"):
        model.load_parameters(cases / "model_not_number.json")


@pytest.mark.parametrize("value", ["[]", "[1.0, \"x\"]", "NaN", "true"])
def test_bad_static_or_scalar_values_are_refused(cases, tmp_path, value):
    text = (cases / "model_parameters.json").read_text()
    key = "static_v" if value.startswith("[") else "offset_v"
    start = text.index(f'"{key}"')
    end = text.index("\n", start)
    path = tmp_path / "bad.json"
    path.write_text(text[:start] + f'"{key}": {value},' + text[end:])
    with pytest.raises(ModelError, match=key):
        model.load_parameters(path)


# Bench helpers

@pytest.mark.parametrize("text, value", [("20p", 20e-12), ("10meg", 10e6), ("1k", 1e3), ("2.5u", 2.5e-6), ("1e-3", 1e-3)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


def test_spice_number_refuses_words():
    with pytest.raises(BenchError):
        spice_number("big")


def test_fixture_values_are_read_from_the_deck():
    values = fixture_values()
    print(f"fixture: {values}")
    assert values == pytest.approx({"cdet": 20e-12, "rdet": 10e6, "cload": 10e-12, "rload": 20e3})


def test_fixture_without_the_detector_is_refused(tmp_path):
    path = tmp_path / "fixture.spice"
    path.write_text("Cload out refsrc 10p\nRload out refsrc 20k\n")
    with pytest.raises(BenchError, match="cdet, rdet"):
        fixture_values(path)


def test_fixture_detector_from_its_parameter(tmp_path):
    path = tmp_path / "fixture.spice"
    path.write_text(".param cdet=7.5p\nCdet in 0 {cdet}\nRdet in 0 10meg\nCload out refsrc 10p\nRload out refsrc 20k\n")
    assert fixture_values(path)["cdet"] == pytest.approx(7.5e-12)


def test_fixture_parameter_without_default_is_refused(tmp_path):
    path = tmp_path / "fixture.spice"
    path.write_text("Cdet in 0 {cdet}\nRdet in 0 10meg\nCload out refsrc 10p\nRload out refsrc 20k\n")
    with pytest.raises(BenchError, match="no .param"):
        fixture_values(path)
