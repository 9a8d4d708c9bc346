# Full-scale step plot, generator of doc/plots/step.png

import matplotlib.pyplot as plt
import numpy as np

import common

PLOT = "step"
BENCH = "plot_step"
CORNERS = [common.TYPICAL, "ss_085C_1v62", "ff_n20C_1v98"]
RISE_S = 2e-6
FALL_S = 10e-6
END_S = 18e-6
SETTLED_WINDOW_S = 1e-6
SHOWN_S = (-0.5e-6, 2.5e-6)
TOLERANCE = 1e-3


def level(time, signal, end):
    """Average over the window before `end`, where the output has settled."""
    window = (time >= end - SETTLED_WINDOW_S) & (time <= end)
    if np.count_nonzero(window) < 3:
        raise common.PlotError(f"too few points before {end * 1e6:g} us")
    return float(np.mean(signal[window]))


def edge_figures(time, signal, edge, before, after, next_edge):
    """Overshoot, 10 to 90 % time and settling time to 0.1 % of one edge."""
    step = after - before
    inside = (time >= edge) & (time <= next_edge)
    span_time, span_signal = time[inside], (signal[inside] - before) / step

    # Time the 10 and 90 % crossings
    crossings = []
    for fraction in (0.1, 0.9):
        index = int(np.argmax(span_signal >= fraction))
        if span_signal[index] < fraction or index == 0:
            raise common.PlotError(f"the edge at {edge * 1e6:g} us never crosses {fraction:.0%}")
        share = (fraction - span_signal[index - 1]) / (span_signal[index] - span_signal[index - 1])
        crossings.append(span_time[index - 1] + share * (span_time[index] - span_time[index - 1]))

    # Take the last time outside the settling band
    outside = np.nonzero(np.abs(span_signal - 1) > TOLERANCE)[0]
    settle = span_time[outside[-1]] - edge if len(outside) else 0.0
    return {
        "overshoot_pct": float(100 * max(np.max(span_signal) - 1, 0.0)),
        "transition_ns": float((crossings[1] - crossings[0]) * 1e9),
        "settle_us": float(settle * 1e6),
    }


def body():
    runs = common.simulate(PLOT, BENCH, CORNERS)
    fig, (left, right) = plt.subplots(1, 2, sharey=True, figsize=common.IMAGE_SIZE_IN)

    for corner, folder in runs.items():
        wave = common.read(PLOT, folder / "step.txt", ["v(out)", "v(refsrc)"])
        time = wave.scale
        signal = wave.column("v(out)") - wave.column("v(refsrc)")
        if time[-1] < END_S * (1 - 1e-6):
            raise common.PlotError(f"{folder}: the record ends at {time[-1] * 1e6:.6g} us")

        # Print each edge against the settled levels around it
        dark = level(time, signal, RISE_S)
        full = level(time, signal, FALL_S)
        back = level(time, signal, END_S)
        common.figure(PLOT, "step_v", full - dark, "V", corner)
        for name, edge, before, after, next_edge in (("rise", RISE_S, dark, full, FALL_S),
                                                     ("fall", FALL_S, full, back, END_S)):
            found = edge_figures(time, signal, edge, before, after, next_edge)
            common.figure(PLOT, f"overshoot_{name}_pct", found["overshoot_pct"], "%", corner)
            common.figure(PLOT, f"{name}_10_90_ns", found["transition_ns"], "ns", corner)
            common.figure(PLOT, f"settle_{name}_us", found["settle_us"], "us (0.1 %)", corner)

        for axes, edge in ((left, RISE_S), (right, FALL_S)):
            axes.plot((time - edge) * 1e6, signal, color=common.COLORS[corner], linewidth=1.2, label=corner)

    left.set_title("0 to 25 uA at 2 us")
    right.set_title("25 uA to dark at 10 us")
    left.set_ylabel("OUT - REF (V)")
    for axes in (left, right):
        axes.set_xlim(SHOWN_S[0] * 1e6, SHOWN_S[1] * 1e6)
        axes.set_xlabel("Time from the edge (us)")
    left.legend(loc="lower right")
    fig.tight_layout(rect=(0, common.CAPTION_SPACE, 1, 1))
    common.save(PLOT, fig, common.caption(BENCH, CORNERS, "10 ns edges, 20 pF detector."))


if __name__ == "__main__":
    common.main(PLOT, body)
