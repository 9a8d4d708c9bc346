# Input noise density plot, generator of doc/plots/noise.png

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FormatStrFormatter, LogLocator

import common
from measure.noise import integrated_rms

PLOT = "noise"
BENCH = "plot_noise"
CORNERS = [common.TYPICAL, "ss_n20C_1v62", "ss_085C_1v62"]
QUOTED = {"10hz": 10, "1khz": 1e3, "10khz": 10e3, "100khz": 100e3, "1mhz": 1e6}


def body():
    runs = common.simulate(PLOT, BENCH, CORNERS)
    fig, axes = plt.subplots(figsize=common.IMAGE_SIZE_IN)

    for corner, folder in runs.items():
        wave = common.read(PLOT, folder / "noise.txt", ["inoise_spectrum"])
        frequency, density = wave.scale, wave.column("inoise_spectrum")
        if frequency[0] > 10 * (1 + 1e-6) or frequency[-1] < 1e6 * (1 - 1e-6):
            raise common.PlotError(f"{folder}: noise runs from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")

        # Print the density at the quoted frequencies and the integrated noise
        log_density = np.log10(density)
        for label, hertz in QUOTED.items():
            value = 10 ** common.value_at(np.log10(frequency), log_density, np.log10(hertz))
            common.figure(PLOT, f"density_pa_at_{label}", value * 1e12, "pA/rtHz", corner)
        rms = integrated_rms(frequency, density, (10.0, 100e3))
        common.figure(PLOT, "in_rms_na_10hz_100khz", rms * 1e9, "nA rms", corner)

        axes.loglog(frequency, density * 1e12, color=common.COLORS[corner],
                    label=f"{corner}, {rms * 1e9:.2f} nA rms from 10 Hz to 100 kHz")

    axes.set_xlim(10, 1e6)
    axes.set_ylim(1, 100)
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_locator(LogLocator(subs=(2, 5)))
    axes.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (pA/rtHz)")
    axes.set_title("Input-referred noise density, dark, 20 pF detector")
    axes.grid(True, which="minor", alpha=0.1)
    axes.legend(loc="upper right")
    fig.tight_layout(rect=(0, common.CAPTION_SPACE, 1, 1))
    common.save(PLOT, fig, common.caption(BENCH, CORNERS, "Dark."))


if __name__ == "__main__":
    common.main(PLOT, body)
