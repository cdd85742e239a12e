import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import printed_figures as figures

from viomix.gain import gain_db, spice_number

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

LO = 2.14e9
RF = 2.15e9
IF = 10e6
STEP = 20e-12
TIME = 200e-9 + STEP * np.arange(5001)  # 200 to 300 ns
WINDOW = {"rf_frequency": RF, "if_frequency": IF, "start": 200e-9, "stop": 300e-9}
WINDOW_ARGUMENTS = ["--rf", "2.15g", "--if", "10meg", "--start", "200n", "--stop", "300n"]


# SYNTHETIC RUNS

def cosine(amplitude, frequency, degrees=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * TIME + math.radians(degrees))


def write_wrdata(path, columns):
    names = list(columns)
    header = "".join(f" {name:<15}" for name in names)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="% .8e", delimiter=" ", header=header, comments="")
    return path


def write_run(path, gain, common_mode=60e-3):
    """A mixer run whose differential IF tone is exactly gain dB above its differential RF tone.

    Both sides carry common-mode tones at the measured frequencies, and each
    differential signal carries tones at the other measured frequency and the LO.
    """
    rf = 10e-3
    input_differential = cosine(rf, RF, 25) + cosine(4e-3, LO, 60) + cosine(30e-3, IF, 5)
    input_common = 0.6 + cosine(20e-3, RF, -70) + cosine(3e-3, LO)
    output_differential = (cosine(rf * 10 ** (gain / 20), IF, 110) + cosine(15e-3, 2 * IF, 10)
                           + cosine(5e-3, RF, 80) + cosine(4e-3, LO, 33))
    output_common = 0.95 + cosine(common_mode, IF, -20) + cosine(8e-3, LO)
    return write_wrdata(path, {
        "time": TIME,
        "v(ifp)": output_common + output_differential / 2,
        "v(ifn)": output_common - output_differential / 2,
        "v(rfp)": input_common + input_differential / 2,
        "v(rfn)": input_common - input_differential / 2,
    })


def run_module(module, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


# KNOWN ANSWERS

def test_gain_of_synthetic_run(tmp_path):
    path = write_run(tmp_path / "run.txt", 12.0)

    assert gain_db(path, **WINDOW) == pytest.approx(12.0, abs=0.01)


def test_gain_below_unity(tmp_path):
    path = write_run(tmp_path / "run.txt", -20.0)

    assert gain_db(path, **WINDOW) == pytest.approx(-20.0, abs=0.01)


def test_swapped_pairs_give_magnitude(tmp_path):
    path = write_run(tmp_path / "run.txt", 12.0)

    swapped_output = gain_db(path, **WINDOW, output_pair=("ifn", "ifp"))
    swapped_input = gain_db(path, **WINDOW, input_pair=("v(rfn)", "v(rfp)"))

    assert swapped_output == pytest.approx(12.0, abs=0.01)
    assert swapped_input == pytest.approx(12.0, abs=0.01)


def test_common_mode_does_not_count(tmp_path):
    quiet = write_run(tmp_path / "quiet.txt", 12.0, common_mode=0.0)
    loud = write_run(tmp_path / "loud.txt", 12.0, common_mode=0.3)

    # ifp + ifn would read the 0.3 V common mode as about 24 dB of gain
    assert gain_db(quiet, **WINDOW) == pytest.approx(12.0, abs=0.01)
    assert gain_db(loud, **WINDOW) == pytest.approx(12.0, abs=0.01)


def test_single_ended_output_reads_half(tmp_path):
    path = write_run(tmp_path / "run.txt", 12.0, common_mode=0.0)
    data = np.loadtxt(path, skiprows=1)
    data[:, 2] = 0.95
    single = write_wrdata(tmp_path / "single.txt", dict(zip(
        ["time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"], data.T)))

    assert gain_db(single, **WINDOW) == pytest.approx(12.0 - 20 * math.log10(2), abs=0.01)


def test_swapped_tones_give_other_figure(tmp_path):
    path = write_run(tmp_path / "run.txt", 12.0)
    swapped = dict(WINDOW, rf_frequency=IF, if_frequency=RF)

    # 5 mV of RF feed-through over 30 mV of IF at the input
    assert gain_db(path, **swapped) == pytest.approx(20 * math.log10(5 / 30), abs=0.01)


def test_ngspice_case():
    # 200 mV differential at 10 MHz over 50 mV differential at 200 MHz
    result = gain_db(CASES / "sines.txt", rf_frequency=200e6, if_frequency=10e6,
                     start=200e-9, stop=300e-9)

    assert result == pytest.approx(20 * math.log10(4), abs=0.01)


# FAILURES

def test_missing_column_is_refused(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", {"time": TIME, "v(ifp)": TIME, "v(ifn)": TIME,
                                               "v(rfp)": TIME})

    with pytest.raises(ValueError, match=r"run\.txt: no column 'rfn'"):
        gain_db(path, **WINDOW)


def test_incoherent_window_is_refused(tmp_path):
    path = write_run(tmp_path / "run.txt", 12.0)

    with pytest.raises(ValueError, match=r"run\.txt: ifp-ifn at 1e\+07 Hz: window covers 0\.9500"):
        gain_db(path, **dict(WINDOW, stop=295e-9))


def test_silent_input_is_refused(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", {"time": TIME, "v(ifp)": cosine(0.1, IF),
                                               "v(ifn)": 0 * TIME, "v(rfp)": 0.6 + 0 * TIME,
                                               "v(rfn)": 0.6 + 0 * TIME})

    with pytest.raises(ValueError, match=r"rfp-rfn at 2\.15e\+09 Hz: no tone"):
        gain_db(path, **WINDOW)


# SPICE NUMBERS

@pytest.mark.parametrize("text, value", [
    ("10meg", 10e6), ("10MEG", 10e6), ("2.15g", 2.15e9), ("200n", 200e-9), ("1M", 1e-3),
    ("2p", 2e-12), ("3e-7", 3e-7), (".5u", 0.5e-6), ("-4", -4.0), ("1k", 1e3),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["10MHz", "abc", "", "1..2", "nan", "2.15 g"])
def test_bad_spice_number_is_refused(text):
    with pytest.raises(argparse.ArgumentTypeError, match="is not a number"):
        spice_number(text)


# COMMAND LINE

def test_cli_prints_gain(tmp_path):
    path = write_run(tmp_path / "run.txt", 12.0)

    result = run_module("viomix.gain", path, *WINDOW_ARGUMENTS)

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert figures(result.stdout)["gain_db"] == pytest.approx(12.0, abs=0.01)
    assert list(figures(result.stdout)) == ["gain_db"]


def test_cli_names_and_pairs():
    result = run_module("viomix.gain", CASES / "sines.txt", "--rf", "200meg", "--if", "10meg",
                        "--start", "200n", "--stop", "300n", "--name", "gain_case_db",
                        "--out", "ifn", "ifp", "--in", "v(rfp)", "v(rfn)")

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"gain_case_db": pytest.approx(20 * math.log10(4), abs=0.01)}


@pytest.mark.parametrize("text, reason", [
    (None, "file not found"),
    ("", "file is empty"),
    (" time v(ifp) v(ifn) v(rfp) v(rfn)\n 0 1 1 1 1\n 1e-9 1 x 1 1\n", "line 3: 'x' is not a number"),
    (" time v(ifp) v(ifn) v(rfp) v(rfn)\n 0 1 1 1 1\n 1e-9 1 1 1\n", "line 3 has 4 fields"),
    (" time v(ifp) v(ifn) v(rfp)\n 0 1 1 1\n 1e-9 1 1 1\n", "no column 'rfn'"),
])
def test_cli_refuses_bad_file(tmp_path, text, reason):
    path = tmp_path / "run.txt"
    if text is not None:
        path.write_text(text)

    result = run_module("viomix.gain", path, *WINDOW_ARGUMENTS)

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"error: {path}: ")
    assert reason in result.stderr


def test_cli_refuses_incoherent_window(tmp_path):
    path = write_run(tmp_path / "run.txt", 12.0)

    result = run_module("viomix.gain", path, "--rf", "2.15g", "--if", "10meg",
                        "--start", "200n", "--stop", "299.7n")

    assert result.returncode == 1
    assert result.stdout == ""
    assert "not a whole number" in result.stderr


@pytest.mark.parametrize("arguments, reason", [
    (["--rf", "2.15g", "--start", "200n", "--stop", "300n"], "required: --if"),
    (["--rf", "2.15GHz", "--if", "10meg", "--start", "200n", "--stop", "300n"], "is not a number"),
    (WINDOW_ARGUMENTS + ["--name", "gain db"], "is not a figure name"),
])
def test_cli_refuses_bad_arguments(tmp_path, arguments, reason):
    result = run_module("viomix.gain", tmp_path / "run.txt", *arguments)

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
    assert reason in result.stderr
