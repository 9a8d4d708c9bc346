"""SKIPT PPG record through the model."""

import argparse
import math
import sys

import numpy as np

from . import skipt_model as model
from .skipt_model import ModelError

# Record
RATE_HZ = 100.0
SECONDS = 60.0
HEART_HZ = 1.2
PULSE_A = 2.5e-6
AMBIENT_STEPS = [0.1, 0.9, 0.3, 0.7, 0.1, 0.5]


def progress(message: str) -> None:
    print(f"ppg: {message}", file=sys.stderr, flush=True)


def photocurrent(time):
    """Ambient light in steps between 10 % and 90 % of full scale, with the pulse on top.

    The pulse has a second harmonic for the dicrotic notch and runs from zero to PULSE_A, so the
    brightest ambient step with the pulse reaches full scale.
    """
    step = np.minimum((time / SECONDS * len(AMBIENT_STEPS)).astype(int), len(AMBIENT_STEPS) - 1)
    ambient = np.asarray(AMBIENT_STEPS)[step] * model.FULL_SCALE_A
    phase = 2 * np.pi * HEART_HZ * time
    shape = np.sin(phase) + 0.3 * np.sin(2 * phase + 0.8)
    pulse = PULSE_A * (shape - shape.min()) / (shape.max() - shape.min())
    return ambient, pulse


def noise_powers(p: model.Parameters, rate_hz):
    """Input noise power below Nyquist and above it, weighted by the closed loop.

    The sampler has no anti-alias filter, so everything from Nyquist up to the closed loop's
    roll-off folds into the record as white noise.
    """
    nyquist = rate_hz / 2
    bandwidth, _ = model.model_bandwidth(p)
    frequency = np.logspace(np.log10(nyquist), np.log10(1000 * bandwidth), 4001)
    response = np.abs(model.closed_loop(p, 2j * np.pi * frequency) / model.closed_loop(p, 2j * np.pi * nyquist)) ** 2
    aliased = float(np.trapezoid(model.noise_density(p, frequency) * response, frequency))
    return aliased, bandwidth


def record_noise(p: model.Parameters, count, rate_hz, seed):
    """Input noise at each sample, in amperes.

    Below Nyquist the white and flicker density is shaped in the frequency domain, and the
    aliased power above Nyquist is added as white noise.
    """
    generator = np.random.default_rng(seed)
    frequency = np.fft.rfftfreq(count, 1 / rate_hz)
    spacing = frequency[1]
    density = np.zeros_like(frequency)
    density[1:-1] = model.noise_density(p, frequency[1:-1])
    spectrum = np.sqrt(density * spacing) * (generator.standard_normal(len(frequency))
                                             + 1j * generator.standard_normal(len(frequency))) * count / 2
    inband = np.fft.irfft(spectrum, n=count)
    aliased_power, bandwidth = noise_powers(p, rate_hz)
    aliased = math.sqrt(aliased_power) * generator.standard_normal(count)
    return inband + aliased, float(np.sum(density) * spacing), aliased_power, bandwidth


def simulate(p: model.Parameters, seconds=SECONDS, rate_hz=RATE_HZ, seed=1):
    """One record at the sampler, with its figures.

    Settling is left out, because it takes microseconds against a 10 ms sample period. So are
    the photocurrent's shot noise, the reference's noise, the converter's quantization and any
    rise of the input noise density above 100 kHz, where the noise fit ends.
    """
    count = int(round(seconds * rate_hz))
    time = np.arange(count) / rate_hz
    ambient, pulse = photocurrent(time)
    current = ambient + pulse
    if current.min() < 0 or current.max() > model.FULL_SCALE_A * (1 + 1e-9):
        raise ModelError(f"the photocurrent runs from {current.min():.4g} to {current.max():.4g} A, outside full scale")

    # Pass the record through the static transfer and add the noise at the output
    noise, inband_power, aliased_power, bandwidth = record_noise(p, count, rate_hz, seed)
    gain = model.static_gain(p)
    output = model.static_output(p, current + noise)

    # Split the error from the best straight line into noise and distortion
    slope, intercept = np.polyfit(current, output, 1)
    error = output - (slope * current + intercept)
    clean = model.static_output(p, current)
    distortion = clean - np.polyval(np.polyfit(current, clean, 1), current)
    signal = slope * (pulse - pulse.mean())

    # Take the dark noise at the sampler against a full-scale sine
    noise_rms = gain * math.sqrt(inband_power + aliased_power)
    full_scale_rms = model.FULL_SCALE_V / (2 * math.sqrt(2))
    return {
        "samples": count,
        "closed_loop_bw_mhz": bandwidth / 1e6,
        "noise_inband_na": math.sqrt(inband_power) * 1e9,
        "noise_aliased_na": math.sqrt(aliased_power) * 1e9,
        "noise_sampler_uv": noise_rms * 1e6,
        "noise_record_uv": float(np.std(error - distortion)) * 1e6,
        "distortion_uv": float(np.sqrt(np.mean(distortion**2))) * 1e6,
        "pulse_uv": float(np.sqrt(np.mean(signal**2))) * 1e6,
        "dynamic_range_db": 20 * math.log10(full_scale_rms / noise_rms),
        "sndr_db": 10 * math.log10(np.mean(signal**2) / np.mean(error**2)),
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m model.ppg", description="Run a PPG record through the model.")
    parser.add_argument("parameters", help="parameter file written by the model bench")
    parser.add_argument("--seconds", type=float, default=SECONDS)
    parser.add_argument("--rate", type=float, default=RATE_HZ, help="sample rate in Hz")
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(argv)

    try:
        parameters = model.load_parameters(options.parameters)
        progress(f"read {options.parameters}")
        figures = simulate(parameters, options.seconds, options.rate, options.seed)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ModelError(f"{name} came out as {value}")
    except ModelError as error:
        print(f"ppg: failed: {error}", flush=True)
        return 1

    progress(f"ran {options.seconds:g} s at {options.rate:g} samples a second, seed {options.seed}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
