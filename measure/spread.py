"""Spread of a figure over mismatch samples."""

import argparse
import math
import re
import sys
from pathlib import Path

from .command import MeasurementError, progress, run


def sample_figures(folder, figure):
    """The figure from the run log of every sample folder below folder, by sample number."""
    folder = Path(folder)
    logs = sorted(folder.glob("*_sample_*/run.log"))
    if not logs:
        raise MeasurementError(f"no sample run logs under {folder}")
    pattern = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$")
    values = {}
    for log in logs:
        number = int(log.parent.name.rsplit("_sample_", 1)[1])
        found = [match.group(1) for match in map(pattern.match, log.read_text().splitlines()) if match]
        if len(found) != 1:
            raise MeasurementError(f"{log} prints {figure} {len(found)} times, not once")
        try:
            values[number] = float(found[0])
        except ValueError:
            raise MeasurementError(f"{log} prints {figure} = {found[0]}, which is not a number") from None
    return values


def spread(values) -> dict:
    """Count, mean, sample sigma, extremes and the mean less and plus three sigma."""
    if len(values) < 2:
        raise MeasurementError(f"{len(values)} samples give no sigma")
    count = len(values)
    mean = math.fsum(values) / count
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (count - 1))
    return {
        "samples": float(count),
        "mean": mean,
        "sigma": sigma,
        "lowest": min(values),
        "highest": max(values),
        "mean_less_3sigma": mean - 3 * sigma,
        "mean_plus_3sigma": mean + 3 * sigma,
    }


def measure(options) -> dict:
    values = sample_figures(options.folder, options.figure)
    progress("spread", f"{len(values)} samples of {options.figure} under {options.folder}")
    return {f"{options.figure}_{name}": value for name, value in spread(list(values.values())).items()}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m measure.spread", description="Spread of a figure over mismatch samples.")
    parser.add_argument("folder", help="a bench's folder of signoff sim, holding CORNER_sample_N/run.log")
    parser.add_argument("--figure", required=True, help="name the testbench prints as 'name = value'")
    return run("spread", measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
