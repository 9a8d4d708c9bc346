"""Host side of the modes testbench: serial frames as pin waveforms, with what each must do."""

import argparse
import sys
from pathlib import Path

HALF_PERIOD = 50e-9
EDGE = 2e-9
SETUP = 35e-9
RESET_RELEASE = 1e-6
OUTPUTS = ["gain", "dacen"] + [f"t{i}" for i in range(15)] + [f"b{i}" for i in range(4)]

# Frames as (CSN falling edge in s, word, SCLK edges): the second gain, back to the first,
# the DAC at code 200, a short frame, and a frame that reads the error flag back
FRAMES = [
    (2e-6, 0x0200, 16),
    (34e-6, 0x0000, 16),
    (54e-6, 0x01C8, 16),
    (66e-6, 0x00E4, 15),
    (68e-6, 0x01C8, 16),
]


def expected(frames):
    """Register and readback word of each frame, from the serial protocol."""
    register, error, results = 0, 0, []
    for _, word, bits in frames:
        readback = (error << 15) | register
        if bits == 16 and word >> 10 == 0:
            register, error = word, 0
        else:
            error = 1
        results.append((register, readback))
    return results


def line_levels(register):
    """Levels of the control lines (gain, dacen, t0 to t14, b0 to b3) that a register sets."""
    code = register & 0xFF
    return ([(register >> 9) & 1, (register >> 8) & 1] + [int(code >> 4 > i) for i in range(15)]
            + [(code >> i) & 1 for i in range(4)])


class Pins:
    """Piecewise-linear levels of the four input pins, in units of the supply."""

    def __init__(self):
        self.points = {"rstn": [(0.0, 0)], "csn": [(0.0, 1)], "sclk": [(0.0, 0)], "sdi": [(0.0, 0)]}

    def set(self, pin, time, level):
        last_time, last_level = self.points[pin][-1]
        if level != last_level:
            self.points[pin] += [(time, last_level), (time + EDGE, level)]


def host(frames):
    """The pin waveforms and the times and values that the testbench checks."""
    pins = Pins()
    pins.set("rstn", RESET_RELEASE, 1)
    samples, applies = [], []
    for (start, word, bits), (register, readback) in zip(frames, expected(frames)):
        pins.set("csn", start, 0)
        time = start + HALF_PERIOD
        for bit in range(bits):
            pins.set("sdi", time - SETUP, (word >> (bits - 1 - bit)) & 1)
            samples.append((time, (readback >> (15 - bit)) & 1))
            pins.set("sclk", time, 1)
            time += HALF_PERIOD
            pins.set("sclk", time, 0)
            time += HALF_PERIOD
        pins.set("csn", time, 1)
        applies.append((time, line_levels(register)))
    return pins, samples, applies


def vector(name, values):
    """A compose line, folded to keep the deck readable."""
    text = " ".join(f"{value:.9g}" for value in values)
    lines, line = [], f"compose {name} values"
    for item in text.split():
        if len(line) + len(item) > 100:
            lines.append(line)
            line = "+"
        line += " " + item
    return lines + [line]


def deck(frames):
    pins, samples, applies = host(frames)
    lines = ["* SKIPT modes testbench host, written by bench/modes_host.py", "",
             "* Host pins through 200 Ohm into 20 fF, edges of 2 ns"]
    for pin, points in pins.points.items():
        pairs = [f"{t:.9g} {'{vdd}' if level else 0}" for t, level in points]
        lines.append(f"V{pin} {pin}_source 0 pwl(")
        lines += ["+ " + "  ".join(pairs[at:at + 6]) for at in range(0, len(pairs), 6)]
        lines += ["+ )", f"R{pin} {pin}_source {pin} 200", f"C{pin} {pin} 0 20f", ""]
    lines += [".control", "* Readback bits at the rising SCLK edges, control lines once each frame is applied"]
    lines += vector("sdo_times", [time for time, _ in samples])
    lines += vector("sdo_expected", [bit for _, bit in samples])
    lines += vector("apply_times", [time for time, _ in applies])
    lines += vector("lines_expected", [level for _, levels in applies for level in levels])
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).with_name("modes_host.spice")))
    args = parser.parse_args(argv)
    Path(args.out).write_text(deck(FRAMES))
    print(f"modes_host: wrote {len(FRAMES)} frames to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
