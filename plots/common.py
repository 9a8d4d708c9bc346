# Datasheet plot helpers

import io
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402
from PIL.PngImagePlugin import PngInfo  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import wavefile  # noqa: E402
from measure.command import MeasurementError  # noqa: E402

CONFIG = "signoff/plots/skipt_plots.toml"
TYPICAL = "tt_027C_1v80"
CORNERS = ["tt_027C_1v80", "ss_n20C_1v62", "ss_085C_1v62", "ff_n20C_1v98", "ff_085C_1v98"]
COLORS = {
    "tt_027C_1v80": "black",
    "ss_n20C_1v62": "tab:blue",
    "ss_085C_1v62": "tab:red",
    "ff_n20C_1v98": "tab:green",
    "ff_085C_1v98": "tab:purple",
}
IMAGE_DIR = ROOT / "doc" / "plots"
IMAGE_SIZE_IN = (8.0, 5.0)
IMAGE_DPI = 100
IMAGE_LIMIT_BYTES = 80_000
CAPTION_SPACE = 0.09
FIGURES: list[str] = []

plt.rcParams.update({"font.size": 10, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 8})


class PlotError(Exception):
    """A run or a file that the plot needs is missing."""


def progress(plot: str, message: str) -> None:
    print(f"{plot}: {message}", flush=True)


def figure(plot: str, name: str, value: float, unit: str, corner: str) -> None:
    """Print one key figure with the corner that made it, and keep it for the run's figure list."""
    line = f"{name} = {value:.4g} {unit} at {corner}"
    FIGURES.append(line)
    progress(plot, line)


def simulate(plot: str, bench: str, corners: list[str]) -> dict[str, Path]:
    """Run one plot testbench on the extracted core and return each corner's run folder."""
    out = Path("build") / "plots" / plot

    # Clear the last run so that a stale table can never stand in for a missing one
    if (ROOT / out).exists():
        shutil.rmtree(ROOT / out)

    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0", "-j", "2",
               "--out", str(out)]
    progress(plot, "running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    for line in result.stdout.splitlines():
        progress(plot, f"  {line}")
    if result.returncode != 0:
        raise PlotError(f"signoff sim exited with {result.returncode}")

    # Check that every corner ran
    runs = {}
    for corner in corners:
        folder = ROOT / out / "spec" / bench / corner
        if not (folder / "run.log").is_file():
            raise PlotError(f"{folder}: no run log, so {bench} did not run at {corner}")
        runs[corner] = folder
    return runs


def read(plot: str, path: Path, columns=(), min_points: int = 3) -> wavefile.Waveform:
    wave = wavefile.read(path, columns, min_points)
    progress(plot, f"read {len(wave)} points of {', '.join(wave.names[1:])} from {path.relative_to(ROOT)}")
    return wave


def value_at(x: np.ndarray, y: np.ndarray, where: float) -> float:
    """Linear interpolation of y at x = where, refusing to extrapolate."""
    if not x[0] <= where <= x[-1]:
        raise MeasurementError(f"{where:.6g} lies outside the record, {x[0]:.6g} to {x[-1]:.6g}")
    return float(np.interp(where, x, y))


def response_figures(frequency: np.ndarray, gain_db: np.ndarray, passband_hz: float = 10e3) -> dict:
    """Passband, -3 dB bandwidth, peaking and the peak's frequency of a closed-loop response in dB.

    The peak is searched over the whole record, so a resonance above the -3 dB point counts too.
    """
    log_frequency = np.log10(frequency)
    passband = value_at(log_frequency, gain_db, np.log10(passband_hz))

    # Take the first fall through the -3 dB level, as the ac testbench does
    target = passband - 3
    start = int(np.searchsorted(frequency, passband_hz))
    below = np.nonzero(gain_db[start:] < target)[0]
    if len(below) == 0:
        raise MeasurementError(f"the response never falls 3 dB below {passband:.2f} dB by {frequency[-1]:.6g} Hz")
    index = start + int(below[0])
    fraction = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
    corner_hz = 10 ** (log_frequency[index - 1] + fraction * (log_frequency[index] - log_frequency[index - 1]))

    peak = int(np.argmax(gain_db))
    return {
        "passband_db": passband,
        "bandwidth_hz": float(corner_hz),
        "peaking_db": float(max(gain_db[peak] - passband, 0.0)),
        "peak_hz": float(frequency[peak]),
    }


def save(plot: str, fig, caption: str) -> Path:
    """Write the figure with its caption as a small palette PNG."""
    fig.text(0.01, 0.01, caption, fontsize=8, ha="left", va="bottom", color="0.25", linespacing=1.4)
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=IMAGE_DPI)
    plt.close(fig)

    # Reduce to a palette, which keeps a line plot well under the size limit
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    path = IMAGE_DIR / f"{plot}.png"
    IMAGE_DIR.mkdir(parents=True, exist_ok=True)
    metadata = PngInfo()
    metadata.add_text("Software", f"plots/{plot}.py")
    metadata.add_text("Description", f"Generated by plots/{plot}.py (make plots) from the extracted core")
    image.save(path, optimize=True, pnginfo=metadata)

    size = path.stat().st_size
    if size > IMAGE_LIMIT_BYTES:
        raise PlotError(f"{path.relative_to(ROOT)} is {size} bytes, over the {IMAGE_LIMIT_BYTES} byte limit")
    progress(plot, f"wrote {path.relative_to(ROOT)}, {image.width} by {image.height} pixels, {size} bytes")

    # Keep the key figures beside the runs that made them
    figures = ROOT / "build" / "plots" / plot / "figures.txt"
    figures.write_text("".join(f"{line}\n" for line in FIGURES))
    progress(plot, f"wrote {len(FIGURES)} key figures to {figures.relative_to(ROOT)}")
    return path


def caption(bench: str, corners: list[str], detail: str) -> str:
    """Two caption lines, naming the corners, the extracted core and the command."""
    return (f"Extracted core (wiring capacitance) at {', '.join(corners)}. {detail}\n"
            f"signoff sim {CONFIG} {bench} --samples 0")


def main(plot: str, body) -> None:
    """Run a plot's body and exit non-zero on any missing run, file or figure."""
    try:
        body()
    except (PlotError, wavefile.WaveFileError, MeasurementError) as error:
        print(f"error: {plot}: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    progress(plot, "done")
