# Loop margins against detector capacitance, generator of doc/plots/margins.png

import csv

import matplotlib.pyplot as plt

import common

PLOT = "margins"
BENCH = "loop"
PICOFARADS = [10, 12.5, 15, 17.5, 20, 25, 30, 40, 50]
ROWS = {"pm": "transimpedance (pm)", "pm_follower": "follower (pm_follower)", "pm_buffer": "buffer (pm_buffer)"}
LIMIT_DEG = 55
FLOOR_DEG = 45


def simulate():
    """Run the loop testbench at every corner and detector capacitance, and read its margins."""
    values = ",".join(f"{value:g}p" for value in PICOFARADS)
    out, status = common.run_signoff(PLOT, BENCH, common.CORNERS, ["--at", f"cdet={values}"], cores=6)

    # A missed row exits non-zero, so only a missing table counts as a failed run
    table = out / "spec" / "values.csv"
    if not table.is_file():
        raise common.PlotError(f"signoff sim exited with {status} and left no {table}")
    margins = {}
    with open(table) as handle:
        for record in csv.DictReader(handle):
            if record["row"] in ROWS:
                corner, _, at = record["where"].partition(" cdet=")
                margins[(record["row"], corner, float(at.rstrip("p")))] = float(record["value"])

    # Check that every run printed its three margins
    for row in ROWS:
        for corner in common.CORNERS:
            for value in PICOFARADS:
                if (row, corner, value) not in margins:
                    raise common.PlotError(f"no {row} at {corner} with {value:g} pF in {table}")
    return margins


def span(values, floor, centre=20):
    """The unbroken stretch of sampled capacitances around the centre where every loop holds floor."""
    index = [picofarad for picofarad, _ in values].index(centre)
    held = [margin >= floor for _, margin in values]
    if not held[index]:
        raise common.PlotError(f"a loop is under {floor} deg at {centre} pF")
    low = high = index
    while low > 0 and held[low - 1]:
        low -= 1
    while high < len(values) - 1 and held[high + 1]:
        high += 1
    return values[low][0], values[high][0]


def body():
    margins = simulate()
    fig, axes = plt.subplots(1, 3, sharey=True, figsize=common.IMAGE_SIZE_IN)

    for axis, (row, title) in zip(axes, ROWS.items()):
        for corner in common.CORNERS:
            axis.plot(PICOFARADS, [margins[(row, corner, value)] for value in PICOFARADS], marker="o",
                      markersize=3, color=common.COLORS[corner], label=corner)
        axis.axhline(LIMIT_DEG, color="0.4", linestyle="--", linewidth=1)
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("Detector capacitance (pF)")
    axes[0].set_ylabel("Phase margin, lowest over 0 to 25 uA (deg)")
    axes[0].legend(loc="lower right", fontsize=7)

    # Print where every loop holds the limit and the floor at each corner
    for corner in common.CORNERS:
        lowest = [(value, min(margins[(row, corner, value)] for row in ROWS)) for value in PICOFARADS]
        for floor in (LIMIT_DEG, FLOOR_DEG):
            low, high = span(lowest, floor)
            common.figure(PLOT, f"detector_from_pf_at_{floor}deg", low, "pF", corner)
            common.figure(PLOT, f"detector_to_pf_at_{floor}deg", high, "pF", corner)

    fig.tight_layout(rect=(0, common.CAPTION_SPACE, 1, 1))
    detail = "10 pF and 20 kOhm load. The dashed line is 55 deg."
    caption = (f"Extracted core (wiring capacitance) at {', '.join(common.CORNERS)}. {detail}\n"
               f"signoff sim {common.CONFIG} {BENCH} --samples 0 --at cdet=10p,...,50p")
    common.save(PLOT, fig, caption)


if __name__ == "__main__":
    common.main(PLOT, body)
