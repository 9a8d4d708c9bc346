"""Tests of the mismatch-spread script."""

import pytest

from measure import spread
from measure.command import MeasurementError


def write_samples(folder, values, figure="out_mv"):
    for number, value in enumerate(values, start=1):
        run = folder / f"tt_027C_1v80_sample_{number}"
        run.mkdir()
        (run / "run.log").write_text(f"Circuit: SKIPT output offset\n{figure} = {value}\n")


def test_known_spread(tmp_path):
    write_samples(tmp_path, [1.0, 2.0, 3.0, 4.0, 5.0])
    found = spread.spread(list(spread.sample_figures(tmp_path, "out_mv").values()))
    assert found["samples"] == 5
    assert found["mean"] == pytest.approx(3.0)
    assert found["sigma"] == pytest.approx(2.5 ** 0.5)
    assert found["mean_plus_3sigma"] == pytest.approx(3.0 + 3 * 2.5 ** 0.5)
    assert (found["lowest"], found["highest"]) == (1.0, 5.0)


def test_nominal_run_is_left_out(tmp_path):
    write_samples(tmp_path, [-1.0, 1.0])
    (tmp_path / "tt_027C_1v80").mkdir()
    (tmp_path / "tt_027C_1v80" / "run.log").write_text("out_mv = 100\n")
    assert sorted(spread.sample_figures(tmp_path, "out_mv").values()) == [-1.0, 1.0]


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0], figure="idd_ua")
    with pytest.raises(MeasurementError, match="0 times"):
        spread.sample_figures(tmp_path, "out_mv")


def test_failed_value_fails(tmp_path):
    write_samples(tmp_path, [1.0, "failed"])
    with pytest.raises(MeasurementError, match="not a number"):
        spread.sample_figures(tmp_path, "out_mv")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no sample run logs"):
        spread.sample_figures(tmp_path, "out_mv")


def test_command_line(tmp_path, capsys):
    write_samples(tmp_path, [1.0, 2.0, 3.0])
    assert spread.main([str(tmp_path), "--figure", "out_mv"]) == 0
    assert "out_mv_mean = 2" in capsys.readouterr().out
