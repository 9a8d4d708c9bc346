"""SKIPT behavioural model."""

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from measure.command import MeasurementError
from measure.linefit import transfer_figures

FULL_SCALE_A = 25e-6
FULL_SCALE_V = 0.75


class ModelError(MeasurementError):
    """A parameter file or a figure that the model cannot use."""


@dataclass(frozen=True)
class Parameters:
    # Feedback resistor, detector and load
    rf_ohm: float
    cd_f: float
    rsh_ohm: float
    cload_f: float
    rload_ohm: float

    # X node: X devices with bypassed source resistors inside the closed follower
    rx_ohm: float
    bypass_hz: float
    degeneration: float
    follower_hz: float
    follower_q: float

    # Z node
    rt_ohm: float
    cp_f: float
    rz_ohm: float
    cz_f: float

    # Buffer with its load
    buffer_gain: float
    buffer_hz: float
    buffer_q: float

    # Static transfer, OUT less the reference, in powers of the photocurrent over full scale
    offset_v: float
    static_v: tuple

    # Input noise, one-sided
    noise_white_a: float
    noise_corner_hz: float

    # Operating point of the small-signal parameters
    photocurrent_a: float


NAMES = [field.name for field in fields(Parameters)]


def load_parameters(path) -> Parameters:
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} does not exist")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"parameter file {path} is not valid JSON: {error}") from None
    if not isinstance(record, dict):
        raise ModelError(f"parameter file {path} holds a {type(record).__name__}, not an object of parameters")

    # Check every key and value
    missing = [name for name in NAMES if name not in record]
    if missing:
        raise ModelError(f"parameter file {path} lacks {', '.join(missing)}")
    values = {}
    for name in NAMES:
        if name == "static_v":
            if not isinstance(record[name], list) or not record[name]:
                raise ModelError(f"parameter static_v in {path} is {record[name]!r}, not a list of numbers")
            values[name] = tuple(_number(f"static_v[{index}]", value, path) for index, value in enumerate(record[name]))
        else:
            values[name] = _number(name, record[name], path)
    return Parameters(**values)


def _number(name, value, path) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {name} in {path} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} in {path} is {value}, not a finite number")
    return float(value)


def save_parameters(parameters: Parameters, path, extra=None) -> None:
    record = {name: getattr(parameters, name) for name in NAMES}
    record["static_v"] = list(parameters.static_v)
    record.update(extra or {})
    Path(path).write_text(json.dumps(record, indent=2) + "\n")


def _omega(hz):
    return 2 * np.pi * hz


# Small-signal parts of the loop

def x_impedance(p: Parameters, s):
    """Zx, seen into the X terminal.

    rx is divided by the closed follower's second-order response. Above the bypass corner the
    source resistors of the X devices are shorted, so their transconductance rises by the
    degeneration factor and Zx falls by the same factor.
    """
    bypass = (1 + s / (p.degeneration * _omega(p.bypass_hz))) / (1 + s / _omega(p.bypass_hz))
    follower_w = _omega(p.follower_hz)
    follower = 1 + s / (p.follower_q * follower_w) + (s / follower_w) ** 2
    return p.rx_ohm * bypass * follower


def transimpedance(p: Parameters, s):
    """Zt, from the X-terminal current to Z: its resistance, its parasitic capacitance, Rz in series with Cz."""
    return 1 / (1 / p.rt_ohm + s * p.cp_f + s * p.cz_f / (1 + s * p.rz_ohm * p.cz_f))


def buffer_response(p: Parameters, s):
    """H, from Z to OUT with the load."""
    w0 = _omega(p.buffer_hz)
    return p.buffer_gain / (1 + s / (p.buffer_q * w0) + (s / w0) ** 2)


def detector_admittance(p: Parameters, s):
    return 1 / p.rsh_ohm + s * p.cd_f


def loop_gain(p: Parameters, s):
    zx = x_impedance(p, s)
    return transimpedance(p, s) * buffer_response(p, s) / (p.rf_ohm + zx * (1 + detector_admittance(p, s) * p.rf_ohm))


def closed_loop(p: Parameters, s):
    """Vout/Iph, in ohms."""
    t = loop_gain(p, s)
    return p.rf_ohm * t / (1 + t)


# Figures of a response

def frequency_grid(low=1e3, high=1e9, per_decade=200):
    return np.logspace(np.log10(low), np.log10(high), int(round(per_decade * np.log10(high / low))) + 1)


def bandwidth(frequency, response, passband_hz=10e3):
    """-3 dB frequency below the passband gain at passband_hz, as the ac testbench takes it."""
    frequency = np.asarray(frequency, dtype=float)
    gain = 20 * np.log10(np.abs(response))
    if not frequency[0] <= passband_hz <= frequency[-1]:
        raise ModelError(f"the response does not reach the passband point {passband_hz:.6g} Hz")
    passband = np.interp(np.log10(passband_hz), np.log10(frequency), gain)
    target = passband - 3
    below = np.nonzero((gain < target) & (frequency > passband_hz))[0]
    if len(below) == 0:
        raise ModelError(f"the response stays within 3 dB of its passband up to {frequency[-1]:.6g} Hz")
    k = below[0]
    share = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return float(10 ** (np.log10(frequency[k - 1]) + share * np.log10(frequency[k] / frequency[k - 1])))


def peaking_db(frequency, response, passband_hz=10e3):
    gain = 20 * np.log10(np.abs(response))
    passband = np.interp(np.log10(passband_hz), np.log10(frequency), gain)
    return float(max(0.0, gain.max() - passband))


def phase_margin(frequency, loop):
    """Lowest margin over every unity-gain crossing, with the phase wrapped as the loop testbench does."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    margins = []
    for k in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        wrapped = angle - 360 * np.floor((angle + 180) / 360)
        crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
        margins.append((180 - abs(wrapped), float(crossing)))
    if not margins:
        raise ModelError("the loop gain never crosses unity")
    return min(margins)


def model_bandwidth(p: Parameters):
    frequency = frequency_grid()
    response = closed_loop(p, 2j * np.pi * frequency)
    return bandwidth(frequency, response), peaking_db(frequency, response)


def model_phase_margin(p: Parameters):
    frequency = frequency_grid(1, 1e9)
    return phase_margin(frequency, loop_gain(p, 2j * np.pi * frequency))


# Static transfer

def static_output(p: Parameters, current):
    """OUT less the reference for a photocurrent, in volts."""
    scaled = np.asarray(current, dtype=float) / FULL_SCALE_A
    output = np.full_like(scaled, p.offset_v)
    for power, coefficient in enumerate(p.static_v, start=1):
        output = output + coefficient * scaled**power
    return output


def static_gain(p: Parameters):
    """Slope of the static transfer at zero photocurrent, in ohms."""
    return p.static_v[0] / FULL_SCALE_A


def line_deviation_pct(p: Parameters, low=0.0, high=FULL_SCALE_A, points=1001):
    """Largest deviation from the best-fit line, in percent of the full-scale output."""
    current = np.linspace(low, high, points)
    return transfer_figures(current, static_output(p, current), 0.0, (low, high), FULL_SCALE_V)["inl_pct"]


def thd_dbc(p: Parameters, center_a, amplitude_a, harmonics=5, points=256):
    """THD of OUT for a sine of photocurrent through the static transfer."""
    phase = 2 * np.pi * np.arange(points) / points
    output = static_output(p, center_a + amplitude_a * np.sin(phase))
    spectrum = np.abs(np.fft.rfft(output)) * 2 / points
    fundamental = spectrum[1]
    distortion = np.sqrt(np.sum(spectrum[2:harmonics + 1] ** 2))
    if fundamental <= 0:
        raise ModelError("the static transfer gives no fundamental")
    if distortion == 0:
        return -math.inf
    return float(20 * np.log10(distortion / fundamental))


# Input noise

def noise_density(p: Parameters, frequency):
    """Input-referred power density, white plus flicker, in A^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    return p.noise_white_a**2 * (1 + p.noise_corner_hz / frequency)


def integrated_noise(p: Parameters, low=10.0, high=100e3):
    """RMS input noise over the band, in amperes."""
    if not 0 < low < high:
        raise ModelError(f"noise band {low:.6g} to {high:.6g} Hz is empty")
    return float(p.noise_white_a * math.sqrt((high - low) + p.noise_corner_hz * math.log(high / low)))
