# Bandwidth against detector capacitance plot, generator of doc/plots/capacitance.png

import re

import matplotlib.pyplot as plt
import numpy as np

import common

PLOT = "capacitance"
BENCH = "plot_capacitance"
CORNERS = [common.TYPICAL, "ff_085C_1v98"]
MIN_VALUES = 8
QUOTED_PF = {"bw_mhz": 20, "peaking_db": 50}


def body():
    runs = common.simulate(PLOT, BENCH, CORNERS)
    fig, (left, right) = plt.subplots(1, 2, figsize=common.IMAGE_SIZE_IN)

    for corner, folder in runs.items():
        # Find the capacitances from the file names
        tables = {}
        for path in folder.glob("capacitance_*pf.txt"):
            match = re.fullmatch(r"capacitance_([0-9.]+)pf\.txt", path.name)
            if match is None:
                raise common.PlotError(f"{path}: no capacitance in the file name")
            tables[float(match.group(1))] = path
        if len(tables) < MIN_VALUES:
            raise common.PlotError(f"{folder}: {len(tables)} capacitances, at least {MIN_VALUES} needed")

        # Measure each response
        picofarads = np.array(sorted(tables))
        bandwidth = np.empty(len(picofarads))
        peaking = np.empty(len(picofarads))
        peak_mhz = np.empty(len(picofarads))
        for index, picofarad in enumerate(picofarads):
            wave = common.read(PLOT, tables[picofarad], ["z_dbohm"])
            found = common.response_figures(wave.scale, wave.column("z_dbohm"))
            bandwidth[index] = found["bandwidth_hz"] / 1e6
            peaking[index] = found["peaking_db"]
            peak_mhz[index] = found["peak_hz"] / 1e6
            common.progress(PLOT, f"{corner} at {picofarad:g} pF: {bandwidth[index]:.3f} MHz, "
                                  f"{peaking[index]:.2f} dB peaking at {peak_mhz[index]:.3g} MHz")

        # Print the quoted points, which must have been simulated
        for name, values, unit in (("bw_mhz", bandwidth, "MHz"), ("peaking_db", peaking, "dB")):
            quoted = QUOTED_PF[name]
            if quoted not in tables:
                raise common.PlotError(f"{folder}: no run at {quoted} pF")
            common.figure(PLOT, f"{name}_at_{quoted}pf", float(values[picofarads == quoted][0]), unit, corner)
        worst = int(np.argmax(peaking))
        common.figure(PLOT, f"peaking_db_max_at_{picofarads[worst]:g}pf", float(peaking[worst]), "dB", corner)
        common.figure(PLOT, f"peak_mhz_at_{picofarads[worst]:g}pf", float(peak_mhz[worst]), "MHz", corner)

        left.plot(picofarads, bandwidth, "o-", color=common.COLORS[corner], markersize=4, label=corner)
        right.plot(picofarads, peaking, "o-", color=common.COLORS[corner], markersize=4, label=corner)

        # Ring the points whose peak lies beyond the -3 dB point, which is a resonance and not the passband
        beyond = peak_mhz > bandwidth
        right.plot(picofarads[beyond], peaking[beyond], "o", markersize=9, markerfacecolor="none",
                   color=common.COLORS[corner])
        for picofarad, value, frequency in zip(picofarads[beyond], peaking[beyond], peak_mhz[beyond]):
            right.annotate(f"{frequency:.0f} MHz", (picofarad, value), xytext=(7, 2), textcoords="offset points",
                           fontsize=8, color=common.COLORS[corner])

    left.set_xlabel("Detector capacitance (pF)")
    left.set_ylabel("-3 dB bandwidth (MHz)")
    left.set_ylim(bottom=0)
    left.set_title("Bandwidth")
    left.legend(loc="lower left")
    right.set_xlabel("Detector capacitance (pF)")
    right.set_ylabel("Peaking (dB)")
    right.set_ylim(bottom=0)
    right.set_title("Peaking (ringed: peak above the -3 dB point)", fontsize=10)
    right.legend(loc="upper right")
    for axes in (left, right):
        axes.set_xlim(0, 55)
    fig.tight_layout(rect=(0, common.CAPTION_SPACE, 1, 1))
    common.save(PLOT, fig, common.caption(BENCH, CORNERS, "12.5 uA, 10 pF and 20 kOhm load."))


if __name__ == "__main__":
    common.main(PLOT, body)
