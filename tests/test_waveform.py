import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from viomix.waveform import read_wrdata, tone

CASES = Path(__file__).parent / "cases"

STEP = 10e-12
TIME = 200e-9 + STEP * np.arange(10001)  # 200 to 300 ns
HEADER = " time            v(ifp)          v(ifn)          v(rfp)          v(rfn)         \n"


def write(path, text):
    path.write_text(text)
    return path


def rows(count=4, step=1e-9):
    return "".join(f" {index * step:.8e}  {0.9:.8e}  {0.8:.8e}  {0.6:.8e}  {0.6:.8e} \n"
                   for index in range(count))


# READER

def test_reads_ngspice_case_by_name():
    data = read_wrdata(CASES / "sines.txt")

    assert list(data) == ["time", "v(rfp)", "v(lop)", "v(ifn)", "v(rfn)", "v(ifp)"]
    assert data.column("time")[0] == pytest.approx(200e-9, rel=1e-9)
    assert data.column("time")[-1] == pytest.approx(300e-9, rel=1e-9)
    assert len(data.column("time")) == 201
    assert data.column("lop") is data["v(lop)"]
    assert data.column("V(IFP)") is data["v(ifp)"]


def test_reads_columns_in_header_order(tmp_path):
    path = write(tmp_path / "run.txt", HEADER + rows())

    data = read_wrdata(path)

    assert data["v(ifp)"] == pytest.approx([0.9] * 4)
    assert data["v(ifn)"] == pytest.approx([0.8] * 4)
    assert data["time"] == pytest.approx([0, 1e-9, 2e-9, 3e-9])


def test_missing_column_is_named(tmp_path):
    data = read_wrdata(write(tmp_path / "run.txt", HEADER + rows()))

    with pytest.raises(ValueError, match=r"run\.txt: no column 'outp'"):
        data.column("outp")


@pytest.mark.parametrize("text, reason", [
    ("", "file is empty"),
    ("\n  \n", "file is empty"),
    (HEADER, "no data rows"),
    (rows(), "not a header of vector names"),
    (" time v(ifp) time v(ifn)\n 0 1 0 2\n 1e-9 1 1e-9 2\n", "'time' appears twice"),
    (" v(ifp) v(ifn)\n 1 2\n 1 2\n", "no time column"),
    (HEADER + rows(2) + " 2.0e-9 0.9 0.8 0.6\n", "line 4 has 4 fields but the header names 5"),
    (HEADER + rows(2) + " 2.0e-9 0.9 0.8 0.6 0.6 0.1\n", "line 4 has 6 fields"),
    (HEADER + rows(2) + " 2.0e-9 0.9 0,8 0.6 0.6\n", "line 4: '0,8' is not a number"),
    (HEADER + " 0 1 1 1 1\n 1e-9 1 1 1 1\n 1e-9 1 1 1 1\n", "line 4: time does not increase"),
    (HEADER + " 0 1 1 1 1\n 2e-9 1 1 1 1\n 1e-9 1 1 1 1\n", "line 4: time does not increase"),
    (HEADER + " 0 1 1 1 1\n 1e-9 1 1 1 1\n 2e-9 1 1 1 1\n 3.5e-9 1 1 1 1\n 4e-9 1 1 1 1\n",
     "line 5: time step .* differs from the mean step"),
    (HEADER + " 0 1 1 1 1\n", "fewer than two samples"),
])
def test_garbled_file_is_refused(tmp_path, text, reason):
    path = write(tmp_path / "run.txt", text)

    with pytest.raises(ValueError, match=reason) as caught:
        read_wrdata(path)
    assert str(caught.value).startswith(str(path))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ValueError, match=r"absent\.txt: file not found"):
        read_wrdata(tmp_path / "absent.txt")


def test_directory_is_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read the file"):
        read_wrdata(tmp_path)


# KNOWN TONES

def test_tone_gives_peak_amplitude_and_phase():
    signal = 0.3 * np.cos(2 * np.pi * 10e6 * TIME + math.radians(40))

    result = tone(TIME, signal, 10e6, 200e-9, 300e-9)

    assert abs(result) == pytest.approx(0.3, rel=1e-9)
    assert math.degrees(cmath.phase(result)) == pytest.approx(40, abs=1e-6)


def test_tone_of_sine_lags_cosine_by_quarter_period():
    result = tone(TIME, 0.02 * np.sin(2 * np.pi * 2.15e9 * TIME), 2.15e9, 200e-9, 300e-9)

    assert result == pytest.approx(-0.02j, abs=1e-12)


def test_tone_ignores_dc_and_other_whole_tones():
    signal = (0.95 + 0.1 * np.cos(2 * np.pi * 10e6 * TIME)
              + 0.5 * np.cos(2 * np.pi * 20e6 * TIME + 1)
              + 0.5 * np.cos(2 * np.pi * 2.14e9 * TIME)
              + 0.5 * np.cos(2 * np.pi * 2.15e9 * TIME))

    assert tone(TIME, signal, 10e6, 200e-9, 300e-9) == pytest.approx(0.1, abs=1e-9)
    assert tone(TIME, signal, 2.15e9, 200e-9, 300e-9) == pytest.approx(0.5, abs=1e-9)


def test_tone_reads_only_its_window():
    amplitude = np.where(TIME < 250e-9, 1.0, 2.0)
    signal = amplitude * np.cos(2 * np.pi * 100e6 * TIME)

    assert abs(tone(TIME, signal, 100e6, 200e-9, 250e-9)) == pytest.approx(1.0, rel=1e-9)
    assert abs(tone(TIME, signal, 100e6, 250e-9, 300e-9)) == pytest.approx(2.0, rel=1e-9)
    assert abs(tone(TIME, signal, 100e6, 240e-9, 260e-9)) == pytest.approx(1.5, rel=1e-9)


def test_tone_accepts_window_within_tolerance():
    signal = 0.95 + 0.1 * np.cos(2 * np.pi * 10e6 * TIME)

    # half a percent short of one period costs about 0.5% of amplitude, and
    # about 10% more if the DC level were left in
    result = tone(TIME, signal, 10e6, 200e-9, 299.5e-9)

    assert abs(result) == pytest.approx(0.1, rel=1e-2)


def test_tone_rounds_edges_to_grid():
    signal = 0.1 * np.cos(2 * np.pi * 2e9 * TIME)

    result = tone(TIME, signal, 2e9, 200.004e-9, 250.004e-9)

    assert abs(result) == pytest.approx(0.1, rel=1e-9)


# REFUSED WINDOWS

@pytest.mark.parametrize("frequency, start, stop, reason", [
    (10e6, 200e-9, 295e-9, r"window covers 0\.9500 periods"),
    (10e6, 200e-9, 298e-9, r"window covers 0\.9800 periods"),
    (2.15e9, 200e-9, 299.8e-9, r"window covers 214\.5700 periods"),
    (10e6, 200e-9, 250e-9, r"window covers 0\.5000 periods"),
    (11e9, 200e-9, 200e-9 + 20 / 11e9, r"window on the grid \(182 samples\) covers 20\.0200 periods"),
    (10e6, 200e-9, 300.5e-9, "outside the data"),
    (10e6, 100e-9, 200e-9, "outside the data"),
    (10e6, 250e-9, 350e-9, "outside the data"),
    (10e6, 300e-9, 200e-9, "not after its start"),
    (13e9, 200e-9, 300e-9, r"7\.69 samples per period"),
    (0.0, 200e-9, 300e-9, "not a positive number"),
])
def test_incoherent_or_bad_window_is_refused(frequency, start, stop, reason):
    signal = np.cos(2 * np.pi * 10e6 * TIME)

    with pytest.raises(ValueError, match=reason):
        tone(TIME, signal, frequency, start, stop)


def test_eight_samples_per_period_are_enough():
    signal = np.cos(2 * np.pi * 12.5e9 * TIME)

    assert abs(tone(TIME, signal, 12.5e9, 200e-9, 300e-9)) == pytest.approx(1.0, rel=1e-9)


def test_nan_is_refused():
    signal = np.cos(2 * np.pi * 10e6 * TIME)
    signal[5000] = np.nan

    with pytest.raises(ValueError, match="not a finite number at time 2.5e-07"):
        tone(TIME, signal, 10e6, 200e-9, 300e-9)


def test_uneven_time_is_refused():
    time = TIME.copy()
    time[100] += 0.5 * STEP

    with pytest.raises(ValueError, match="sample 100: time step"):
        tone(time, np.cos(2 * np.pi * 10e6 * time), 10e6, 200e-9, 300e-9)


def test_length_mismatch_is_refused():
    with pytest.raises(ValueError, match="time has 10001 samples but the signal has 10000"):
        tone(TIME, np.zeros(10000), 10e6, 200e-9, 300e-9)
