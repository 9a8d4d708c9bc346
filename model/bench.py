"""SKIPT model bench."""

import os
import re
import string
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure import wavefile
from measure.command import MeasurementError, run
from measure.noise import integrated_rms

from . import skipt_model as model
from .skipt_model import Parameters

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "bench" / "fixture.spice"
DECKS = ROOT / "bench" / "model"

# The gain network and the DAC are schematic until they are drawn into the core, and signoff's
# netlist for this command holds only the core, so the decks include their schematics directly.
GAIN = ROOT / "spice" / "skipt_gain.spice"
DAC = ROOT / "spice" / "skipt_dac.spice"

# Mid-scale photocurrent for every small-signal run. The ac testbench finds its lowest bandwidth
# at varying levels over the corners, so one fixed level keeps the two sides comparable.
PHOTOCURRENT_A = 12.5e-6

# Loop break: DC path from OUT to FB, AC ground at FB
BREAK_INDUCTANCE_H = 1e6
BREAK_CAPACITANCE_F = 1.0

# Fit bands. The loop band ends below the follower's resonance, where the excess phase of the
# gate nodes would pull the fit, and there the loop gain is under 0.1 at every corner.
LOOP_BAND_HZ = (30e3, 20e6)
NOISE_BAND_HZ = (10.0, 100e3)

# Order of the static polynomial, which follows the compression near full scale at ss_085C_1v62
STATIC_ORDER = 7

# A fit whose rms error in log(model/data) is larger than this is refused
FIT_LIMIT = 0.15

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(MeasurementError):
    """A failed simulation or fit."""


def progress(message: str) -> None:
    print(f"model: {message}", file=sys.stderr, flush=True)


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"cannot read {text!r} as a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def fixture_values(path=FIXTURE) -> dict:
    """Values of the fixture's detector and load elements."""
    wanted = {"cdet": ("in", "0"), "rdet": ("in", "0"), "cload": ("out", "refsrc"), "rload": ("out", "refsrc")}
    values = {}
    parameters = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()

        # Keep the defaults that an element can name in braces
        if words and words[0].lower() == ".param":
            for name, _, value in (word.partition("=") for word in words[1:]):
                parameters[name.lower()] = value
            continue

        if len(words) >= 4 and words[0].lower() in wanted:
            if tuple(word.lower() for word in words[1:3]) != wanted[words[0].lower()]:
                raise BenchError(f"{words[0]} in {path} is no longer between {' and '.join(wanted[words[0].lower()])}")
            value = words[3]
            if value.startswith("{") and value.endswith("}"):
                name = value[1:-1].strip().lower()
                if name not in parameters:
                    raise BenchError(f"{words[0]} in {path} names {value}, which no .param above it sets")
                value = parameters[name]
            values[words[0].lower()] = spice_number(value)
    missing = sorted(set(wanted) - set(values))
    if missing:
        raise BenchError(f"{path} has no {', '.join(missing)}")
    return values


def run_deck(name: str, folder: Path, fields: dict) -> None:
    """Write one deck from its template and run it, refusing any error."""
    deck = folder / f"{name}.spice"
    deck.write_text(string.Template((DECKS / f"{name}.spice").read_text()).substitute(fields))
    log = folder / f"{name}.log"
    start = time.monotonic()
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if status != 0 or errors:
        raise BenchError(f"ngspice on {deck} exited with {status}: {errors[0] if errors else 'see ' + str(log)}")
    progress(f"ran {name}.spice in {time.monotonic() - start:.1f} s")


def read_table(path: Path, columns) -> wavefile.Waveform:
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    return wavefile.read(path, columns, min_points=10)


def complex_column(wave, name):
    return wave.column(f"{name}_re") + 1j * wave.column(f"{name}_im")


def fit_log(residual, start, what):
    """Least squares on log(model/data), with the parameters on a log scale to keep them positive."""
    result = least_squares(residual, np.log(start), x_scale=1.0, max_nfev=20000)
    error = float(np.sqrt(np.mean(result.fun**2)))
    if not result.success or not np.all(np.isfinite(result.x)):
        raise BenchError(f"the {what} fit did not converge: {result.message}")
    if error > FIT_LIMIT:
        raise BenchError(f"the {what} fit leaves an rms log error of {error:.3f}, more than {FIT_LIMIT}")
    progress(f"fitted {what}, rms log error {error:.4f}")
    return np.exp(result.x), error


def log_error(fitted, measured):
    ratio = np.log(fitted / measured)
    return np.concatenate([ratio.real, ratio.imag])


def measure_parts(open_wave, fixture):
    """Zt, Zx and H from the opened loop with a unit current into IN."""
    frequency = open_wave.scale
    s = 2j * np.pi * frequency
    v_in = complex_column(open_wave, "in")
    v_z = complex_column(open_wave, "z")
    v_out = complex_column(open_wave, "out")
    v_fb = complex_column(open_wave, "fb")
    i_ground = complex_column(open_wave, "ground")

    # Take Rf's current from the current under FB, less the inductor's
    i_rf = i_ground - (v_out - v_fb) / (s * BREAK_INDUCTANCE_H)

    # Take the current out of the X terminal from the node equation at IN
    detector = 1 / fixture["rdet"] + s * fixture["cdet"]
    i_x = detector * v_in + i_rf - 1.0

    return frequency, v_z / i_x, -v_in / i_x, v_out / v_z


# Parameters that a partial fit does not use
PLACEHOLDER = {name: 1.0 for name in model.NAMES} | {"static_v": (1.0,)}


def fit_loop(frequency, zt, zx, h):
    """Fit Zt, Zx and H each over the loop band."""
    band = (frequency >= LOOP_BAND_HZ[0]) & (frequency <= LOOP_BAND_HZ[1])
    if np.count_nonzero(band) < 20:
        raise BenchError(f"the ac table has {np.count_nonzero(band)} points in the fit band")
    s = 2j * np.pi * frequency[band]
    low = np.argmin(np.abs(frequency - LOOP_BAND_HZ[0]))
    fitted, errors = {}, {}

    def fit_part(what, keys, start, function, measured):
        def residual(log_x):
            trial = Parameters(**PLACEHOLDER | dict(zip(keys, np.exp(log_x))))
            return log_error(function(trial, s), measured[band])

        values, error = fit_log(residual, start, what)
        fitted.update(zip(keys, values))
        errors[f"fit_{what.split()[0]}_log_error"] = error

    # Start each fit from the measured low-frequency values where they exist
    rt = abs(zt[0]) / np.cos(np.angle(zt[0]))
    cz = 1 / (2 * np.pi * frequency[low] * abs(zt[low]))
    fit_part("zt", ["rt_ohm", "cp_f", "rz_ohm", "cz_f"], [rt, 0.1 * cz, 1 / (2 * np.pi * 10e6 * cz), cz],
             model.transimpedance, zt)
    fit_part("zx", ["rx_ohm", "bypass_hz", "degeneration", "follower_hz", "follower_q"],
             [abs(zx[low]), 1e6, 2.0, 20e6, 0.7], model.x_impedance, zx)
    fit_part("h", ["buffer_gain", "buffer_hz", "buffer_q"], [abs(h[low]), 50e6, 0.7], model.buffer_response, h)
    return fitted, errors


def fit_static(dc_wave):
    """Offset, polynomial and Rf from the dc sweep."""
    scaled = dc_wave.scale / model.FULL_SCALE_A
    output = dc_wave.column("v(out)") - dc_wave.column("v(refsrc)")
    coefficients = np.polyfit(scaled, output, STATIC_ORDER)[::-1]
    residual = output - np.polyval(coefficients[::-1], scaled)
    progress(f"fitted the static transfer, largest residual {np.max(np.abs(residual)) * 1e6:.2f} uV")

    # Take Rf as the slope of its own voltage against its own current
    across = dc_wave.column("v(out)") - dc_wave.column("v(in)")
    through = -dc_wave.column("vrf#branch")
    rf = np.polyfit(through, across, 1)[0]
    if not 1e3 < rf < 1e6:
        raise BenchError(f"Rf came out as {rf:.6g} Ohm")
    return {"rf_ohm": rf, "offset_v": coefficients[0], "static_v": tuple(coefficients[1:])}


def fit_noise(noise_wave):
    """White and flicker parts of the input density over the noise band."""
    frequency = noise_wave.scale
    density = noise_wave.column("inoise_spectrum")
    band = (frequency >= NOISE_BAND_HZ[0]) & (frequency <= NOISE_BAND_HZ[1])
    if np.any(density[band] <= 0):
        raise BenchError("the input noise density is not positive over the band")

    def residual(log_x):
        white, corner = np.exp(log_x)
        return 0.5 * np.log(white**2 * (1 + corner / frequency[band]) / density[band] ** 2)

    (white, corner), _ = fit_log(residual, [density[band][-1], 1e3], "noise density")
    return {"noise_white_a": white, "noise_corner_hz": corner}, integrated_rms(frequency, density, NOISE_BAND_HZ)


def bench_figures(folder: Path, header: Path, netlist: Path, start: float) -> dict:
    """Simulate, fit and compare at the corner that signoff set."""
    fixture = fixture_values()
    fields = {"fixture": FIXTURE, "header": header.resolve(), "netlist": netlist.resolve(), "gain": GAIN, "dac": DAC,
              "photocurrent": f"{PHOTOCURRENT_A:.6g}", "inductance": f"{BREAK_INDUCTANCE_H:.6g}",
              "capacitance": f"{BREAK_CAPACITANCE_F:.6g}"}

    # Simulate the closed amplifier and take Rf from it
    run_deck("closed", folder, fields)
    dc_wave = read_table(folder / "closed_dc.txt", ["v(out)", "v(in)", "v(refsrc)", "vrf#branch"])
    noise_wave = read_table(folder / "closed_noise.txt", ["inoise_spectrum"])
    closed_wave = read_table(folder / "closed_ac.txt", ["out_re", "out_im"])
    fitted = {"cd_f": fixture["cdet"], "rsh_ohm": fixture["rdet"], "cload_f": fixture["cload"],
              "rload_ohm": fixture["rload"], "photocurrent_a": PHOTOCURRENT_A}
    fitted.update(fit_static(dc_wave))

    # Simulate the opened loop with a copy of that Rf on OUT
    run_deck("open", folder, fields | {"rf": f"{fitted['rf_ohm']:.6g}"})
    columns = [f"{net}_{part}" for net in ["in", "z", "out", "fb", "ground"] for part in ["re", "im"]]
    open_wave = read_table(folder / "open_ac.txt", columns)

    # Fit the small-signal parameters
    loop_fit, fit_errors = fit_loop(*measure_parts(open_wave, fixture))
    fitted.update(loop_fit)
    noise_fit, noise_simulated = fit_noise(noise_wave)
    fitted.update(noise_fit)
    parameters = Parameters(**fitted)

    # Write the parameters, then read them back as every user will
    path = folder / "model_parameters.json"
    model.save_parameters(parameters, path, {"corner": os.environ.get("SIGNOFF_CORNER", ""),
                                             "loop_band_hz": list(LOOP_BAND_HZ), **fit_errors})
    parameters = model.load_parameters(path)
    progress(f"wrote {path}")

    # Compare the bandwidths
    closed_response = complex_column(closed_wave, "out")
    transistor_bw = model.bandwidth(closed_wave.scale, closed_response)
    model_bw, model_peaking = model.model_bandwidth(parameters)
    margin, crossover = model.model_phase_margin(parameters)
    figures = {
        "model_bw_mhz": model_bw / 1e6,
        "transistor_bw_mhz": transistor_bw / 1e6,
        "bw_err_pct": abs(model_bw - transistor_bw) / transistor_bw * 100,
        "model_peaking_db": model_peaking,
        "transistor_peaking_db": model.peaking_db(closed_wave.scale, closed_response),
        "model_pm_deg": margin,
        "model_crossover_mhz": crossover / 1e6,
        "rf_kohm": parameters.rf_ohm / 1e3,
        "rx_ohm": parameters.rx_ohm,
        "bypass_mhz": parameters.bypass_hz / 1e6,
        "degeneration": parameters.degeneration,
        "follower_mhz": parameters.follower_hz / 1e6,
        "follower_q": parameters.follower_q,
        "rt_mohm": parameters.rt_ohm / 1e6,
        "cp_pf": parameters.cp_f * 1e12,
        "rz_kohm": parameters.rz_ohm / 1e3,
        "cz_pf": parameters.cz_f * 1e12,
        "buffer_gain": parameters.buffer_gain,
        "buffer_mhz": parameters.buffer_hz / 1e6,
        "buffer_q": parameters.buffer_q,
        "offset_mv": parameters.offset_v * 1e3,
        "gain_kohm": model.static_gain(parameters) / 1e3,
        "inl_pct": model.line_deviation_pct(parameters),
        "thd_dbc": model.thd_dbc(parameters, 12.5e-6, 10e-6),
        "noise_white_pa": parameters.noise_white_a * 1e12,
        "noise_corner_hz": parameters.noise_corner_hz,
        "noise_na": model.integrated_noise(parameters, *NOISE_BAND_HZ) * 1e9,
        "transistor_noise_na": noise_simulated * 1e9,
        **fit_errors,
        "bench_s": time.monotonic() - start,
    }
    return figures


def main() -> int:
    start = time.monotonic()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"error: model: {error.args[0]} is not set, so the bench must run under signoff", file=sys.stderr)
        return 1

    # A missing ngspice or an unwritable folder fails the bench like a failed fit
    def measure(_options):
        try:
            return bench_figures(folder, header, netlist, start)
        except OSError as error:
            raise BenchError(str(error)) from error

    return run("model", measure, None)


if __name__ == "__main__":
    sys.exit(main())
