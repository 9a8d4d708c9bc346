"""Tests of the waveform table reader."""

import subprocess
import sys

import numpy as np
import pytest

from measure import wavefile
from measure.wavefile import WaveFileError

GOOD = " time            v(out)          v(ref)         \n" + "".join(
    f"{step * 1e-9: .8e} {0.5 + step * 0.01: .8e} {0.5: .8e} \n" for step in range(5)
)


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def replace_line(text, number, line):
    lines = text.splitlines(keepends=True)
    lines[number] = line
    return "".join(lines)


def test_reads_names_scale_and_columns(tmp_path):
    wave = wavefile.read(write(tmp_path, GOOD), ["v(out)", "V(REF)"])
    assert wave.names == ("time", "v(out)", "v(ref)")
    assert wave.scale_name == "time"
    assert len(wave) == 5
    assert wave.scale == pytest.approx([0, 1e-9, 2e-9, 3e-9, 4e-9])
    assert wave.column("v(out)") == pytest.approx([0.5, 0.51, 0.52, 0.53, 0.54])


def test_reads_ngspice_sweep(cases):
    wave = wavefile.read(cases / "dc_sweep.txt", ["v(out)", "v(ref)"])
    assert wave.scale_name == "i-sweep"
    assert len(wave) == 27
    assert wave.scale[-1] == pytest.approx(26e-6)
    assert wave.column("v(out)")[-1] == pytest.approx(0.5 + 26e-6 * 30e3)


def test_reads_ngspice_noise(cases):
    wave = wavefile.read(cases / "noise_rf.txt", ["inoise_spectrum"])
    assert wave.scale[0] == pytest.approx(1.0)
    assert wave.scale[-1] == pytest.approx(1e6)
    assert np.all(wave.column("inoise_spectrum") == pytest.approx(7.43327342e-13))


@pytest.mark.parametrize(
    "text, columns, message",
    [
        ("", [], "empty file"),
        ("\n  \n", [], "empty file"),
        ("".join(GOOD.splitlines(keepends=True)[1:]), [], "not a header"),
        (GOOD, ["v(in)"], r"no column 'v\(in\)' \(columns: time, v\(out\), v\(ref\)\)"),
        (replace_line(GOOD, 3, f"{2e-9: .8e} 0.5x {0.5: .8e}\n"), [], r"line 4, v\(out\) is not a number: '0.5x'"),
        (replace_line(GOOD, 3, f"{2e-9: .8e} nan {0.5: .8e}\n"), [], r"line 4, v\(out\) is nan"),
        (replace_line(GOOD, 3, f"{2e-9: .8e} {0.5: .8e} -inf\n"), [], r"line 4, v\(ref\) is -inf"),
        (replace_line(GOOD, 3, f"{2e-9: .8e} {0.5: .8e}\n"), [], "line 4 has 2 fields, the header has 3"),
        (replace_line(GOOD, 3, f"{2e-9: .8e} {0.5: .8e} 0.5 0.5\n"), [], "line 4 has 4 fields, the header has 3"),
        (replace_line(GOOD, 3, f"{0.5e-9: .8e} {0.5: .8e} {0.5: .8e}\n"), [], "time does not increase at line 4"),
        (replace_line(GOOD, 3, f"{1e-9: .8e} {0.5: .8e} {0.5: .8e}\n"), [], "time does not increase at line 4"),
        (GOOD.splitlines(keepends=True)[0], [], "0 points, at least 2 needed"),
    ],
    ids=["empty", "blank", "no-header", "no-column", "text", "nan", "inf", "short-row", "long-row", "backwards",
         "repeated", "header-only"],
)
def test_garbled_table_fails(tmp_path, text, columns, message):
    with pytest.raises(WaveFileError, match=message):
        wavefile.read(write(tmp_path, text), columns)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveFileError, match="no such file"):
        wavefile.read(tmp_path / "absent.txt")


def test_too_few_points_fails(tmp_path):
    with pytest.raises(WaveFileError, match="5 points, at least 6 needed"):
        wavefile.read(write(tmp_path, GOOD), min_points=6)


def test_duplicate_column_is_refused(tmp_path):
    text = GOOD.replace("v(ref)", "v(out)")
    wave = wavefile.read(write(tmp_path, text))
    with pytest.raises(WaveFileError, match="appears 2 times"):
        wave.column("v(out)")


def test_command_line_exit_codes(tmp_path, cases):
    root = cases.parent.parent
    good = subprocess.run([sys.executable, "-m", "measure.wavefile", str(cases / "tran_step.txt")],
                          cwd=root, capture_output=True, text=True)
    assert good.returncode == 0
    assert "516 points of time, v(slow)" in good.stdout

    garbled = write(tmp_path, replace_line(GOOD, 2, f"{1e-9: .8e} abc {0.5: .8e}\n"))
    bad = subprocess.run([sys.executable, "-m", "measure.wavefile", str(garbled)], cwd=root, capture_output=True,
                         text=True)
    assert bad.returncode == 1
    assert bad.stdout == ""
    assert bad.stderr.count("\n") == 1
    assert bad.stderr.startswith("error: ") and "line 3, v(out) is not a number" in bad.stderr
