# Transfer curve plot, generator of doc/plots/transfer.png

import matplotlib.pyplot as plt
import numpy as np

import common
from measure.linefit import transfer_figures

PLOT = "transfer"
BENCH = "plot_transfer"
FULL_SCALE_V = 0.75


def body():
    runs = common.simulate(PLOT, BENCH, common.CORNERS)
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=common.IMAGE_SIZE_IN, height_ratios=[3, 2])

    for corner, folder in runs.items():
        wave = common.read(PLOT, folder / "transfer.txt", ["v(out)", "v(refsrc)"])
        current = wave.scale
        signal = wave.column("v(out)") - wave.column("v(refsrc)")

        # Print the line-fit figures, as the dc testbench judges them
        found = transfer_figures(current, wave.column("v(out)"), wave.column("v(refsrc)"), (0.0, 25e-6),
                                 FULL_SCALE_V)
        common.figure(PLOT, "fit_slope_kohm", found["fit_slope_kohm"], "kOhm", corner)
        common.figure(PLOT, "dark_mv", found["dark_mv"], "mV", corner)
        common.figure(PLOT, "inl_pct", found["inl_pct"], "% of 0.75 V", corner)

        # Take the deviation from the best-fit line over full scale
        inside = current <= 25e-6 * (1 + 1e-6)
        slope, intercept = np.polyfit(current[inside], signal[inside], 1)
        deviation = 100 * (signal[inside] - (slope * current[inside] + intercept)) / FULL_SCALE_V
        bottom.plot(current[inside] * 1e6, deviation, color=common.COLORS[corner], label=corner)

        if corner == common.TYPICAL:
            top.plot(current * 1e6, signal, color=common.COLORS[corner],
                     label=f"{corner}, {found['fit_slope_kohm']:.2f} kOhm fit")

    top.set_ylabel("OUT - REF (V)")
    top.set_xlim(0, 25)
    top.set_ylim(0, 0.8)
    top.legend(loc="upper left")
    top.set_title("Transfer, 0 to 25 uA photocurrent")
    bottom.set_xlabel("Photocurrent (uA)")
    bottom.set_ylabel("Deviation (% of 0.75 V)")
    bottom.legend(loc="lower left", ncol=3, fontsize=7)
    fig.tight_layout(rect=(0, common.CAPTION_SPACE, 1, 1))
    common.save(PLOT, fig, common.caption(BENCH, common.CORNERS,
                                          "Curve at tt."))


if __name__ == "__main__":
    common.main(PLOT, body)
