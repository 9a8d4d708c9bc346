"""skipt_ctrl inside ngspice through d_cosim"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
VDD = 1.8
HALF_PERIOD = 50e-9
EDGE = 2e-9
SETUP = 35e-9
SAMPLE_BEFORE = 5e-9
OUTPUTS = (["sdo", "gain", "dacen"] + [f"therm{i}" for i in range(14, -1, -1)]
           + [f"bin{i}" for i in range(3, -1, -1)])

# Frames as (word, bits): a write, a second write, a short frame, and one that reads the error flag
FRAMES = [(0x03A5, 16), (0x015A, 16), (0x03A5 >> 1, 15), (0x0000, 16)]


def expected(frames):
    """Register, error flag and readback word after each frame, from the frame table."""
    register, error, results = 0, 0, []
    for word, bits in frames:
        readback = (error << 15) | register
        if bits == 16 and word >> 10 == 0:
            register, error = word, 0
        else:
            error = 1
        results.append((register, readback))
    return results


def output_bits(register):
    """Levels of sdo, gain, dacen, therm[14:0] and bin[3:0] after CSN rises."""
    code = register & 0xFF
    therm = [1 if code >> 4 > i else 0 for i in range(14, -1, -1)]
    binary = [(code >> i) & 1 for i in range(3, -1, -1)]
    return [0, (register >> 9) & 1, (register >> 8) & 1] + therm + binary


class Pins:
    """Piecewise-linear levels of the four input pins."""

    def __init__(self):
        self.points = {"rstn": [(0.0, 0.0)], "csn": [(0.0, VDD)], "sclk": [(0.0, 0.0)], "sdi": [(0.0, 0.0)]}

    def set(self, pin, time, level):
        last_time, last_level = self.points[pin][-1]
        if level != last_level:
            self.points[pin] += [(time, last_level), (time + EDGE, level)]


def deck(vvp, table):
    pins = Pins()
    samples, settled = [], []

    # Release reset with CSN high, then send each frame at 10 MHz
    time = 300e-9
    pins.set("rstn", time, VDD)
    time += 200e-9
    for index, (word, bits) in enumerate(FRAMES):
        pins.set("csn", time, 0.0)
        time += HALF_PERIOD
        for bit in range(bits):
            level = VDD if (word >> (bits - 1 - bit)) & 1 else 0.0
            pins.set("sdi", time - SETUP, level)
            samples.append((time - SAMPLE_BEFORE, index, bit))
            pins.set("sclk", time, VDD)
            time += HALF_PERIOD
            pins.set("sclk", time, 0.0)
            time += HALF_PERIOD
        pins.set("csn", time, VDD)
        settled.append(time + 100e-9)
        time += 400e-9

    lines = ["skipt_ctrl inside ngspice through d_cosim", f".param vdd={VDD}", "vdd vdd 0 {vdd}"]

    # Drive each pin through 200 Ohm into 20 fF
    for pin, points in pins.points.items():
        wave = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        lines += [f"v{pin} {pin}_source 0 pwl({wave})", f"r{pin} {pin}_source {pin} 200", f"c{pin} {pin} 0 20f"]

    # Bridge in, logic, bridge out. The input bridge has one threshold, because an input that
    # passes through x gives Icarus two rising edges for one SCLK edge.
    digital = " ".join("d_" + name for name in OUTPUTS)
    lines += [
        ".model pins_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p",
        "abridge_in [rstn csn sclk sdi] [d_rstn d_csn d_sclk d_sdi] pins_in",
        f'.model ctl d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"actl [d_rstn d_csn d_sclk d_sdi] [{digital}] ctl",
        ".model pins_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n",
        f"abridge_out [{digital}] [{' '.join(OUTPUTS)}] pins_out",
    ]
    lines += [f"c{name} {name} 0 5f" for name in OUTPUTS]

    # Measure every output after each frame and SDO before each rising SCLK edge
    lines += [".control", "set num_threads=1", f"tran 0.2n {time + 200e-9:.6g}"]
    for index, when in enumerate(settled):
        lines += [f"meas tran f{index}_{name} find v({name}) at={when:.6g}" for name in OUTPUTS]
    lines += [f"meas tran s{index}_{bit} find v(sdo) at={when:.6g}" for when, index, bit in samples]
    lines += [f"wrdata {table} v(rstn) v(csn) v(sclk) v(sdi) v(sdo) v(gain) v(dacen) v(therm0) v(bin0)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vvp", default=str(ROOT / "build/rtl/skipt_ctrl.vvp"))
    parser.add_argument("--out", default=str(ROOT / "build/logic/cosim"))
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if not Path(args.vvp).is_file():
        print(f"cosim: {args.vvp} is missing, run make rtl")
        return 1

    # Write and run the deck
    print(f"cosim: {len(FRAMES)} frames through {args.vvp}")
    (out / "cosim.spice").write_text(deck(args.vvp, out / "cosim.txt"))
    run = subprocess.run(["ngspice", "-b", str(out / "cosim.spice")], capture_output=True, text=True)
    (out / "cosim.log").write_text(run.stdout + run.stderr)
    values = {m.group(1): float(m.group(2))
              for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)}
    if run.returncode != 0:
        print(f"cosim: ngspice exited with {run.returncode}, see {out / 'cosim.log'}")
        return 1

    # Compare levels with the frame table
    output_errors = readback_errors = moved = 0
    previous = None
    for index, (register, readback) in enumerate(expected(FRAMES)):
        try:
            levels = [values[f"f{index}_{name}"] for name in OUTPUTS]
            sampled = [values[f"s{index}_{bit}"] for bit in range(FRAMES[index][1])]
        except KeyError as missing:
            print(f"cosim: measure {missing} failed, see {out / 'cosim.log'}")
            return 1
        bits = [1 if level > VDD / 2 else 0 for level in levels]
        output_errors += sum(got != want for got, want in zip(bits, output_bits(register)))
        output_errors += sum(0.05 * VDD < level < 0.95 * VDD for level in levels)
        word = int("".join("1" if level > VDD / 2 else "0" for level in sampled), 2)
        want = readback >> (16 - FRAMES[index][1])
        readback_errors += word != want
        if previous is not None:
            moved += sum(a != b for a, b in zip(bits, previous))
        previous = bits
        print(f"cosim: frame {index + 1}, read 0x{word:04x} (expected 0x{want:04x}), "
              f"gain {bits[1]} dacen {bits[2]} therm {''.join(map(str, bits[3:18]))} bin {''.join(map(str, bits[18:]))}")

    print(f"cosim_output_errors = {output_errors}")
    print(f"cosim_readback_errors = {readback_errors}")
    print(f"cosim_output_changes = {moved}")
    return 0 if output_errors == 0 and readback_errors == 0 and moved > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
