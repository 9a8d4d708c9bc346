# Measurement scripts

These scripts turn the waveforms that a testbench writes into the figures that sign-off judges. Each runs after its deck as `python3 -m measure.NAME FILE [options]`, reads one table from the run folder (for example `$SIGNOFF_DIR/thd.txt`) and prints its figures as `name = value`. Progress lines start with the script's name and a colon, so they are never read as figures. Any failure prints one line starting with `error:` on stderr, exits with 1 and prints no figure. Each script can also be imported, and its function returns the figure.

The only dependency is numpy.

## Input tables

The deck writes the table with `wrdata` after `set wr_singlescale` and `set wr_vecnames`. The first row holds the vector names, and the first column is the scale (time, frequency or the swept source, which ngspice calls `i-sweep` or `v-sweep`). Column names are matched without regard to case. measure/wavefile.py rejects a missing or empty file, a missing header, a missing column, a field that is not a finite number, a row with the wrong number of fields, a scale that does not strictly increase, and too few points. `python3 -m measure.wavefile FILE --column NAME` checks a table by hand.

## Scripts

| script | scale | columns (option, default) | other options | figures |
|---|---|---|---|---|
| thd | time (s) | `--column v(out)` | `--fundamental 50e3` (Hz), `--periods 4`, `--harmonics 10`, `--samples-per-period 1024` | thd_dbc |
| linefit | photocurrent (A) | `--output v(out)`, `--reference v(ref)` | `--fit-range 0 25e-6` (A), `--full-scale 0.75` (V) | inl_pct, dark_mv, min_slope_kohm |
| noise | frequency (Hz) | `--column inoise_spectrum` (A/sqrt(Hz)) | `--band 10 100e3` (Hz) | in_rms_na |
| settle | time (s) | `--column v(out)` | `--edge` (s, required), `--window 0.1`, `--tolerance 1e-3`, `--min-step 0.01` (V) | t_us |
| spread | none, it reads the run logs of a bench's mismatch samples | `--figure` (required) | | FIGURE_samples, _mean, _sigma, _lowest, _highest, _mean_less_3sigma, _mean_plus_3sigma |

thd analyses the last `--periods` whole periods of the record. It resamples them onto an even grid with a cubic Hermite interpolant and takes harmonics 2 to `--harmonics` against the fundamental. The record must span those periods with at least 2 x harmonics + 2 points a period.

linefit fits the least-squares line to OUT less the reference over the fit range. inl_pct is the largest deviation from that line in percent of the full scale, dark_mv is OUT less the reference at zero photocurrent, and min_slope_kohm is the least slope between neighbouring points in the range. The sweep must start at or below zero and reach the top of the fit range.

noise integrates the square of the density over the band, treating each segment as a power law (a straight line in log-log). Flat and 1/f stretches are therefore exact on any point spacing.

settle takes the final value as the time average over the last `--window` share of the record and the initial value as the sample at or just before the edge. t_us runs from the edge to the last moment at which the signal lies outside `--tolerance` times the step around the final value. The run fails if the signal is still outside within the averaging window or the step is below `--min-step`.

spread reads FOLDER/CORNER_sample_N/run.log for every sample that `signoff sim --samples N` left, takes the one line `FIGURE = value` from each, and gives the sample sigma (n - 1). `make offset200` runs it on the 200-sample offset run. A log that prints the figure more or less than once, or not as a number, fails the run.

## Tests

tests/test_measure_*.py hold the tests, and tests/cases/ holds small tables that ngspice wrote from tests/cases/wrdata_cases.spice. Run them from the project root with `python3 -m pytest tests`.
