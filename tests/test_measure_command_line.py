"""Command-line behaviour shared by every measurement script."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import table_text
from measure import linefit, noise, settle, thd

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"\s*[A-Za-z_]\w*\s*=")


def thd_table():
    time = np.linspace(0, 100e-6, 1001)
    return table_text(["time", "v(out)"], time, 0.9 + 0.3 * np.sin(2 * np.pi * 50e3 * time))


def linefit_table():
    current = np.linspace(0, 26e-6, 53)
    return table_text(["i-sweep", "v(out)", "v(ref)"], current, 0.5 + 30e3 * current, np.full_like(current, 0.5))


def noise_table():
    frequency = 10 ** np.linspace(0, 6, 61)
    return table_text(["frequency", "inoise_spectrum"], frequency, np.full_like(frequency, 1e-12))


def settle_table():
    time = np.linspace(0, 20e-6, 2001)
    return table_text(["time", "v(out)"], time, 1.1 - 0.6 * np.exp(-np.clip(time - 2e-6, 0, None) / 0.4e-6))


SCRIPTS = {
    "thd": (thd, thd_table, [], "thd_dbc"),
    "linefit": (linefit, linefit_table, [], "inl_pct dark_mv min_slope_kohm"),
    "noise": (noise, noise_table, [], "in_rms_na"),
    "settle": (settle, settle_table, ["--edge", "2e-6"], "t_us"),
}


def rows(text):
    return text.splitlines(keepends=True)


def cut_row(text):
    lines = rows(text)
    middle = len(lines) // 2
    lines[middle] = lines[middle].split()[0] + "\n"
    return "".join(lines)


def replace_field(text, value):
    lines = rows(text)
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[1] = value
    lines[middle] = " ".join(fields) + "\n"
    return "".join(lines)


def rename_column(text):
    lines = rows(text)
    lines[0] = lines[0].replace(lines[0].split()[1], "v(other)", 1)
    return "".join(lines)


def reverse_scale(text):
    lines = rows(text)
    middle = len(lines) // 2
    first, second = lines[middle].split(), lines[middle + 1].split()
    first[0], second[0] = second[0], first[0]
    lines[middle], lines[middle + 1] = " ".join(first) + "\n", " ".join(second) + "\n"
    return "".join(lines)


GARBLES = {
    "empty": (lambda text: "", "empty file"),
    "header-only": (lambda text: rows(text)[0], "0 points"),
    "truncated": (lambda text: "".join(rows(text)[: len(rows(text)) // 2]) + rows(text)[-1][:9], "fields, the header has"),
    "no-header": (lambda text: "".join(rows(text)[1:]), "not a header"),
    "text": (lambda text: replace_field(text, "0.5.1"), "is not a number: '0.5.1'"),
    "nan": (lambda text: replace_field(text, "nan"), "is nan"),
    "short-row": (cut_row, "has 1 fields, the header has"),
    "missing-column": (rename_column, "no column"),
    "backwards": (reverse_scale, "does not increase"),
}


def assert_failed(code, captured, message):
    assert code == 1
    assert not any(FIGURE.match(line) for line in captured.out.splitlines())
    assert captured.err.count("\n") == 1 and captured.err.startswith("error: ")
    assert message in captured.err


@pytest.mark.parametrize("script", SCRIPTS)
def test_good_table_prints_its_figures(script, tmp_path, capsys):
    module, table, options, names = SCRIPTS[script]
    path = tmp_path / "wave.txt"
    path.write_text(table())
    assert module.main([str(path), *options]) == 0
    captured = capsys.readouterr()
    figures = [line.split(" = ")[0] for line in captured.out.splitlines() if FIGURE.match(line)]
    assert figures == names.split()
    assert captured.err == ""


@pytest.mark.parametrize("garble", GARBLES)
@pytest.mark.parametrize("script", SCRIPTS)
def test_garbled_table_fails(script, garble, tmp_path, capsys):
    module, table, options, _ = SCRIPTS[script]
    change, message = GARBLES[garble]
    path = tmp_path / "wave.txt"
    path.write_text(change(table()))
    assert_failed(module.main([str(path), *options]), capsys.readouterr(), message)


@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_file_fails(script, tmp_path, capsys):
    module, _, options, _ = SCRIPTS[script]
    assert_failed(module.main([str(tmp_path / "absent.txt"), *options]), capsys.readouterr(), "no such file")


@pytest.mark.parametrize("script", SCRIPTS)
def test_run_as_module(script, tmp_path):
    _, table, options, names = SCRIPTS[script]
    good = tmp_path / "good.txt"
    good.write_text(table())
    done = subprocess.run([sys.executable, "-m", f"measure.{script}", str(good), *options], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines() if FIGURE.match(line)] == names.split()

    bad = tmp_path / "bad.txt"
    bad.write_text(replace_field(table(), "nan"))
    done = subprocess.run([sys.executable, "-m", f"measure.{script}", str(bad), *options], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert not any(FIGURE.match(line) for line in done.stdout.splitlines())
    assert done.stderr.startswith(f"error: {script}: ") and done.stderr.count("\n") == 1
