# Frequency response plot, generator of doc/plots/response.png

import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

import common

PLOT = "response"
BENCH = "plot_response"
LEVELS = {"mid": ("12.5 uA", "-"), "dark": ("dark", "--")}


def body():
    runs = common.simulate(PLOT, BENCH, common.CORNERS)
    fig, axes = plt.subplots(figsize=common.IMAGE_SIZE_IN)

    for corner, folder in runs.items():
        for level, (label, style) in LEVELS.items():
            wave = common.read(PLOT, folder / f"response_{level}.txt", ["z_dbohm"])
            frequency, gain = wave.scale, wave.column("z_dbohm")
            axes.semilogx(frequency, gain, style, color=common.COLORS[corner], linewidth=1.2)

            # Print the passband, bandwidth and peaking
            found = common.response_figures(frequency, gain)
            common.figure(PLOT, f"passband_kohm_{level}", 10 ** (found["passband_db"] / 20) / 1e3, "kOhm", corner)
            common.figure(PLOT, f"bw_mhz_{level}", found["bandwidth_hz"] / 1e6, "MHz", corner)
            common.figure(PLOT, f"peaking_db_{level}", found["peaking_db"], "dB", corner)

    # Label corners by colour and photocurrents by line style
    handles = [Line2D([], [], color=common.COLORS[corner], label=corner) for corner in runs]
    handles += [Line2D([], [], color="0.4", linestyle=style, label=label) for label, style in LEVELS.values()]
    axes.legend(handles=handles, loc="lower left", ncol=2)
    axes.set_xlim(1e3, 100e6)
    axes.set_ylim(50, 95)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dB Ohm)")
    axes.set_title("Closed-loop transimpedance, 20 pF detector")
    axes.grid(True, which="minor", alpha=0.1)
    fig.tight_layout(rect=(0, common.CAPTION_SPACE, 1, 1))
    common.save(PLOT, fig, common.caption(BENCH, common.CORNERS, "12.5 uA and dark."))


if __name__ == "__main__":
    common.main(PLOT, body)
