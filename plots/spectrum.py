# Output spectrum plot, generator of doc/plots/spectrum.png

import matplotlib.pyplot as plt
import numpy as np

import common
from measure.thd import distortion_dbc, harmonic_levels, resample

PLOT = "spectrum"
BENCH = "plot_spectrum"
CORNERS = [common.TYPICAL, "ss_085C_1v62"]
FUNDAMENTAL_HZ = 50e3
PERIODS = 4
SAMPLES_PER_PERIOD = 1024
SHOWN_HZ = 1e6
FLOOR_DBC = -160


def spectrum_dbc(time, values):
    """Coherent FFT of the last whole periods, in dB against the fundamental."""
    span = PERIODS / FUNDAMENTAL_HZ
    count = PERIODS * SAMPLES_PER_PERIOD
    grid = time[-1] - span + span * np.arange(count) / count
    amplitude = np.abs(np.fft.rfft(resample(time, values, grid))) * 2 / count
    frequency = np.arange(len(amplitude)) / span
    return frequency, 20 * np.log10(np.maximum(amplitude / amplitude[PERIODS], 1e-300))


def body():
    runs = common.simulate(PLOT, BENCH, CORNERS)
    fig, panels = plt.subplots(len(CORNERS), 1, sharex=True, figsize=common.IMAGE_SIZE_IN)

    for (corner, folder), axes in zip(runs.items(), panels):
        wave = common.read(PLOT, folder / "spectrum.txt", ["v(out)"])
        time, values = wave.scale, wave.column("v(out)")

        # Print THD as the thd testbench measures it, with the second and third harmonics
        levels = harmonic_levels(time, values, FUNDAMENTAL_HZ, PERIODS, 10, SAMPLES_PER_PERIOD)
        thd = distortion_dbc(levels)
        common.figure(PLOT, "fundamental_mv", levels[0] * 1e3, "mV peak", corner)
        common.figure(PLOT, "hd2_dbc", 20 * np.log10(levels[1] / levels[0]), "dBc", corner)
        common.figure(PLOT, "hd3_dbc", 20 * np.log10(levels[2] / levels[0]), "dBc", corner)
        common.figure(PLOT, "thd_dbc", thd, "dBc", corner)

        # Draw every bin up to the shown span, leaving out DC
        frequency, level = spectrum_dbc(time, values)
        shown = (frequency > 0) & (frequency <= SHOWN_HZ)
        clipped = np.maximum(level[shown], FLOOR_DBC)
        axes.vlines(frequency[shown] / 1e3, FLOOR_DBC, clipped, color=common.COLORS[corner], linewidth=1.5)
        axes.plot(frequency[shown] / 1e3, clipped, "o", color=common.COLORS[corner], markersize=2.5,
                  label=f"{corner}, THD {thd:.1f} dBc (harmonics 2 to 10)")
        axes.set_ylim(FLOOR_DBC, 10)
        axes.set_yticks(range(FLOOR_DBC, 1, 40))
        axes.set_ylabel("Level (dBc)")
        axes.legend(loc="upper right")

    panels[0].set_title("Output spectrum, 50 kHz sine from 2.5 to 22.5 uA, coherent FFT of 4 periods")
    panels[-1].set_xlabel("Frequency (kHz)")
    panels[-1].set_xlim(0, SHOWN_HZ / 1e3)
    fig.tight_layout(rect=(0, common.CAPTION_SPACE, 1, 1))
    common.save(PLOT, fig, common.caption(BENCH, CORNERS, "Bins below -160 dBc are drawn at -160 dBc."))


if __name__ == "__main__":
    common.main(PLOT, body)
