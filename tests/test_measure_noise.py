"""Tests of the noise integration."""

import numpy as np
import pytest

from measure import noise
from measure.command import MeasurementError


def decades(start=1.0, stop=1e6, per_decade=10):
    count = round(np.log10(stop / start) * per_decade)
    return start * 10 ** (np.arange(count + 1) / per_decade)


def test_flat_density():
    frequency = decades()
    rms = noise.integrated_rms(frequency, np.full_like(frequency, 0.74e-12))
    assert rms == pytest.approx(0.74e-12 * np.sqrt(100e3 - 10), rel=1e-9)


def test_flicker_density():
    frequency = decades()
    corner = 1e-22
    rms = noise.integrated_rms(frequency, np.sqrt(corner / frequency))
    assert rms == pytest.approx(np.sqrt(corner * np.log(1e4)), rel=1e-9)


@pytest.mark.parametrize("per_decade", [10, 20, 50])
def test_flat_plus_flicker(per_decade):
    frequency = decades(per_decade=per_decade)
    white, corner = 1e-12, 3e-20
    rms = noise.integrated_rms(frequency, np.sqrt(white**2 + corner / frequency))
    expected = np.sqrt(white**2 * (100e3 - 10) + corner * np.log(1e4))
    assert rms == pytest.approx(expected, rel=5e-4)


def test_band_edges_between_points():
    frequency = decades(per_decade=7)
    corner = 1e-15
    rms = noise.integrated_rms(frequency, np.sqrt(corner) / frequency, band=(33.0, 4.4e3))
    assert rms == pytest.approx(np.sqrt(corner * (1 / 33.0 - 1 / 4.4e3)), rel=1e-9)


def test_narrower_band_reads_less():
    frequency = decades()
    density = np.full_like(frequency, 1e-12)
    assert noise.integrated_rms(frequency, density, band=(100.0, 10e3)) == pytest.approx(1e-12 * np.sqrt(9900))


@pytest.mark.parametrize("start, stop", [(20.0, 1e6), (1.0, 50e3)])
def test_band_not_covered_fails(start, stop):
    frequency = decades(start, stop)
    with pytest.raises(MeasurementError, match="the band is 10 to 100000 Hz"):
        noise.integrated_rms(frequency, np.full_like(frequency, 1e-12))


def test_negative_density_fails():
    frequency = decades()
    density = np.full_like(frequency, 1e-12)
    density[20] = -1e-12
    with pytest.raises(MeasurementError, match="negative density"):
        noise.integrated_rms(frequency, density)


def test_ngspice_resistor_noise(cases, capsys):
    assert noise.main([str(cases / "noise_rf.txt")]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert len(lines) == 1 and lines[0].startswith("in_rms_na = ")

    # Thermal noise of 30 kOhm at 27 C over 10 Hz to 100 kHz
    boltzmann = 1.380649e-23
    expected = np.sqrt(4 * boltzmann * 300.15 / 30e3 * (100e3 - 10)) * 1e9
    assert float(lines[0].split(" = ")[1]) == pytest.approx(expected, rel=1e-5)
    assert expected == pytest.approx(0.235, abs=0.001)


def test_command_line_band(write_table, capsys):
    frequency = decades()
    path = write_table(["frequency", "inoise_spectrum"], frequency, np.full_like(frequency, 2e-12))
    assert noise.main([str(path), "--band", "1", "1e6"]) == 0
    name, value = capsys.readouterr().out.splitlines()[-1].split(" = ")
    assert name == "in_rms_na" and float(value) == pytest.approx(2e-3 * np.sqrt(1e6 - 1), rel=1e-5)


def test_command_line_name_and_scale(write_table, capsys):
    frequency = decades()
    path = write_table(["frequency", "relative"], frequency, np.full_like(frequency, 3e-8))
    assert noise.main([str(path), "--column", "relative", "--name", "dac_noise_ppm", "--scale", "1e6"]) == 0
    name, value = capsys.readouterr().out.splitlines()[-1].split(" = ")
    assert name == "dac_noise_ppm" and float(value) == pytest.approx(3e-2 * np.sqrt(100e3 - 10), rel=1e-5)


@pytest.mark.parametrize("arguments", [["--name", "dac noise"], ["--name", "9lives"], ["--scale", "0"], ["--scale=-1e9"]])
def test_bad_name_or_scale_fails(write_table, capsys, arguments):
    frequency = decades()
    path = write_table(["frequency", "inoise_spectrum"], frequency, np.full_like(frequency, 2e-12))
    assert noise.main([str(path), *arguments]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out and captured.err.startswith("error: noise:")
