import math
import sys

import numpy as np
import pytest

from viomix.plots import group_of, printed_figure, spectrum, whole_window

STEP = 1e-9


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n"
                                                      for row in rows))
    return path


def test_plot_helpers_leave_matplotlib_out():
    assert "matplotlib" not in sys.modules


# SPECTRUM

def test_spectrum_reads_tones_and_offset(tmp_path):
    time = STEP * np.arange(301)
    half = 0.1 * np.cos(2 * math.pi * 15e6 * time) + 0.005 * np.sin(2 * math.pi * 5e6 * time)
    path = write_table(tmp_path / "twotone.txt",
                       {"time": time, "v(ifp)": 0.9 + 0.001 + half, "v(ifn)": 0.9 - half})

    frequencies, amplitude = spectrum(path, 50e-9, 250e-9)

    assert frequencies[1] == pytest.approx(5e6)
    assert len(frequencies) == 101
    assert amplitude[0] == pytest.approx(0.001, rel=1e-6)
    assert amplitude[1] == pytest.approx(0.01, rel=1e-6)
    assert amplitude[3] == pytest.approx(0.2, rel=1e-6)
    others = np.delete(amplitude, [0, 1, 3])
    assert np.max(others) < 1e-12


def test_spectrum_of_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="file not found"):
        spectrum(tmp_path / "twotone.txt", 50e-9, 250e-9)


def test_spectrum_outside_the_data_fails(tmp_path):
    time = STEP * np.arange(101)
    path = write_table(tmp_path / "short.txt", {"time": time, "v(ifp)": time, "v(ifn)": time})
    with pytest.raises(ValueError, match="outside the data"):
        spectrum(path, 50e-9, 250e-9)


# GAIN WINDOW

def test_whole_window_holds_whole_periods_on_the_grid():
    frequency, window = whole_window(1.2589e6, 1e-10, 200e-9)
    assert window == pytest.approx(round(window / 1e-10) * 1e-10)
    assert frequency * window == pytest.approx(1)
    assert frequency == pytest.approx(1.2589e6, rel=1e-4)
    assert whole_window(10e6, 1e-10, 200e-9) == pytest.approx((10e6, 200e-9))


# NOISE GROUPS

@pytest.mark.parametrize("instance, cell, group", [
    ("xcore.xgm.xm1", "sg13_lv_nmos", "gm_pair"),
    ("xcore.xgm_xm2", "sg13_lv_nmos", "gm_pair"),
    ("xcore.xboost_xm1", "sg13_hv_pmos", "boost_sources"),
    ("xcore.xquad.xq1a", "npn13g2", "switch_quad"),
    ("xcore.x406", "npn13g2", "switch_quad"),
    ("xcore.xload_xm3", "sg13_hv_pmos", "active_load"),
    ("xcore.x17", "rppd", "gain_network"),
    ("xcore.x41", "cap_cmim", "output_caps"),
    ("xcore.xcaps_xm1", "sg13_hv_nmos", "output_caps"),
    ("xcore.rfloat3", None, "floating_ties"),
    ("xrf.xr1", "rppd", "rf_input"),
    ("xcmfb.xm14", "sg13_hv_pmos", "cmfb_amp"),
    ("xbias.xq1a", "npn13g2", "bias_gen"),
])
def test_groups_by_instance_path(instance, cell, group):
    assert group_of(instance, cell) == group


def test_device_of_no_block_fails():
    with pytest.raises(ValueError, match="no block"):
        group_of("xcore.x900", "sg13_lv_pmos")
    with pytest.raises(ValueError, match="no block"):
        group_of("rfilter", None)


# PRINTED FIGURES

def test_printed_figure_reads_the_last_value(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model_gain_db = 13.9\nnote\ntransistor_gain_db = 14.0353\nmodel_gain_db = 14.0064\n")
    assert printed_figure(log, "model_gain_db") == pytest.approx(14.0064)
    assert printed_figure(log, "transistor_gain_db") == pytest.approx(14.0353)


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model_gain_db = 14.0064\n")
    with pytest.raises(ValueError, match="no line transistor_gain_db"):
        printed_figure(log, "transistor_gain_db")
    with pytest.raises(ValueError, match="file not found"):
        printed_figure(tmp_path / "post.log", "nf_dsb_db")
