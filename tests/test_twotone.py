import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import printed_figures as figures
from test_gain import run_module, write_wrdata
from viomix.twotone import available_dbm, intercepts, products

STEP = 5e-12
TIME = 50e-9 + STEP * np.arange(40001)  # 50 to 250 ns
WINDOW = {"start": 50e-9, "stop": 250e-9}
WINDOW_ARGUMENTS = ["--start", "50n", "--stop", "250n"]

LO, F1, F2 = 2.14e9, 2.155e9, 2.16e9
EMF = 25.15e-3  # peak per side, -25.0 dBm per tone from 100 Ohm differential

QUAD_DECK = Path(__file__).parent / "cases" / "twotone_quad.sp"
QUAD_SHARES = {"ep": {"x418": 0.25, "x419": 0.25, "x406": 0.5},
               "en": {"x410": 0.5, "x414": 0.125, "x415": 0.375}}


def cosine(amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * TIME + phase)


def write_run(path, first=0.2, second=0.2, a2=0.005, a3=-0.05, common_mode=0.95, emf=EMF, extra=()):
    """Output y = x + a2 x^2 + a3 x^3 of baseband tones first and second at 15 and 20 MHz."""
    x = cosine(first, F1 - LO, 0.3) + cosine(second, F2 - LO, 1.1)
    y = x + a2 * x ** 2 + a3 * x ** 3
    source = cosine(emf, F1) + cosine(emf, F2)
    chip = 0.98 * source + 0.002 * cosine(1, 10e6)
    columns = {"time": TIME, "v(ifp)": common_mode + y / 2, "v(ifn)": common_mode - y / 2,
               "v(rfp)": chip, "v(rfn)": -chip, "v(rfsp)": source, "v(rfsn)": -source}
    columns.update(extra)
    return write_wrdata(path, columns)


def quad_columns(ep=(1000e-6, 300e-6), en=(1000e-6, 450e-6), lobp=1.3, lobn=1.1, drop=()):
    """Quad columns of the case deck: a side carries mean - swing cos(2 pi 10 MHz t), shared unequally."""
    columns = {"v(xdut.lobp)": np.full_like(TIME, lobp), "v(xdut.lobn)": np.full_like(TIME, lobn)}
    for side, (mean, swing) in (("ep", ep), ("en", en)):
        current = mean - cosine(swing, 10e6)
        for device, share in QUAD_SHARES[side].items():
            columns[f"@q.xdut.xcore.{device}.qnpn13g2[ie]"] = -share * current
    for name in drop:
        del columns[name]
    return columns


def write_quad_run(folder, **quad):
    """A run folder with the two-tone waves, the quad columns and the case deck as run.sp."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(QUAD_DECK, folder / "run.sp")
    return write_run(folder / "twotone.txt", extra=quad_columns(**quad)), folder / "run.sp"


def measured(path, **settings):
    return dict(intercepts(path, **WINDOW, **settings))


# KNOWN ANSWERS

def test_available_power():
    # 50.3 mV peak differential from 100 Ohm is -25 dBm; 1 V peak is +31 dBm
    assert available_dbm(2 * EMF) == pytest.approx(-25.0, abs=0.01)
    assert available_dbm(1.0) == pytest.approx(10 * math.log10(1 / 800 / 1e-3), abs=1e-9)


def test_product_frequencies():
    assert products(LO, F1, F2) == pytest.approx(
        {"tone1": 15e6, "tone2": 20e6, "im2": 5e6, "im3_low": 10e6, "im3_high": 25e6})


def test_polynomial_gives_hand_intercepts(tmp_path):
    result = measured(write_run(tmp_path / "run.txt"))

    # tones 0.2 + 9/4 a3 0.2^3 = 0.1991 V, IM2 a2 0.2^2 = 200 uV, IM3 3/4 |a3| 0.2^3 = 300 uV
    assert result["tone1_v"] == pytest.approx(0.1991, rel=1e-6)
    assert result["tone2_v"] == pytest.approx(0.1991, rel=1e-6)
    assert result["im2_uv"] == pytest.approx(200.0, rel=1e-6)
    assert result["im3_low_uv"] == pytest.approx(300.0, rel=1e-6)
    assert result["im3_high_uv"] == pytest.approx(300.0, rel=1e-6)
    assert result["im2_cm_uv"] == pytest.approx(0.0, abs=1e-3)
    assert result["pin_dbm"] == pytest.approx(-25.0, abs=0.01)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.1991 / (0.98 * 2 * EMF)), abs=1e-4)
    # -25 + 20 log(0.1991 / 200e-6) and -25 + 10 log(0.1991 / 300e-6)
    assert result["iip2_dbm"] == pytest.approx(34.96, abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(3.22, abs=0.01)
    # the lowest point of 0.95 - y/2 lies between the peak sum and a little below
    assert 0.95 - 0.2 - 0.01 < result["output_min_v"] < 0.95 - 0.2 + 0.01


def test_unequal_tones_name_each_product(tmp_path):
    result = measured(write_run(tmp_path / "run.txt", first=0.2, second=0.1, a3=-0.05))

    # IM3 at 2f1 - f2 is 3/4 |a3| A1^2 A2, at 2f2 - f1 it is 3/4 |a3| A1 A2^2
    assert result["im3_low_uv"] == pytest.approx(150.0, rel=1e-6)
    assert result["im3_high_uv"] == pytest.approx(75.0, rel=1e-6)
    assert result["im2_uv"] == pytest.approx(100.0, rel=1e-6)
    assert result["tone1_v"] == pytest.approx(0.2 - 0.05 * (0.75 * 0.008 + 1.5 * 0.2 * 0.01), rel=1e-6)
    assert result["tone2_v"] == pytest.approx(0.1 - 0.05 * (0.75 * 0.001 + 1.5 * 0.1 * 0.04), rel=1e-6)


def test_drive_moves_intercepts_by_order(tmp_path):
    low = measured(write_run(tmp_path / "low.txt", first=0.1, second=0.1, a3=0, emf=EMF / 2))
    high = measured(write_run(tmp_path / "high.txt", first=0.2, second=0.2, a3=0))

    # 6 dB more drive, 12 dB more IM2 and the same intercept
    assert high["pin_dbm"] - low["pin_dbm"] == pytest.approx(6.02, abs=0.01)
    assert high["im2_uv"] / low["im2_uv"] == pytest.approx(4.0, rel=1e-6)
    assert high["iip2_dbm"] == pytest.approx(low["iip2_dbm"], abs=0.01)


def test_common_mode_im2_is_apart(tmp_path):
    path = write_run(tmp_path / "run.txt", a2=0)
    data = np.loadtxt(path, skiprows=1)
    data[:, 1:3] += cosine(1e-3, 5e6)[:, None]
    path = write_wrdata(tmp_path / "cm.txt", dict(zip(
        ["time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(rfsp)", "v(rfsn)"], data.T)))

    result = measured(path)

    assert result["im2_cm_uv"] == pytest.approx(1000.0, rel=1e-6)
    assert result["im2_uv"] < 1e-3


def test_swapped_source_pair_is_refused(tmp_path):
    path = write_run(tmp_path / "run.txt")

    # the source read as rfsp - rfsp is silent
    with pytest.raises(ValueError, match=r"rfsp-rfsp at 2\.155e\+09 Hz: no tone"):
        measured(path, source_pair=("rfsp", "rfsp"))


# QUAD

def test_quad_currents_and_vbc_of_known_waves(tmp_path):
    path, deck = write_quad_run(tmp_path / "run")

    result = measured(path, deck=deck)

    # 1000 uA less 300 uA and 450 uA of swing; the highest base at 1.3 V over the lowest output
    assert result["quad_ie_ep_min_ua"] == pytest.approx(700.0, rel=1e-6)
    assert result["quad_ie_en_min_ua"] == pytest.approx(550.0, rel=1e-6)
    assert result["quad_ie_min_ua"] == pytest.approx(550.0, rel=1e-6)
    assert result["quad_vbc_max_v"] == pytest.approx(1.3 - result["output_min_v"], abs=1e-9)
    assert result["iip2_dbm"] == pytest.approx(34.96, abs=0.01)


def test_quad_figures_wait_for_the_deck(tmp_path):
    path, _ = write_quad_run(tmp_path / "run")

    assert not any(name.startswith("quad_") for name in measured(path))


@pytest.mark.parametrize("ep, en, lowest", [
    ((1000e-6, 300e-6), (900e-6, 450e-6), "en"),
    ((900e-6, 450e-6), (1000e-6, 300e-6), "ep"),
])
def test_quad_least_current_is_the_lower_side(tmp_path, ep, en, lowest):
    path, deck = write_quad_run(tmp_path / "run", ep=ep, en=en)

    result = measured(path, deck=deck)

    assert result[f"quad_ie_{lowest}_min_ua"] == pytest.approx(450.0, rel=1e-6)
    assert result["quad_ie_min_ua"] == pytest.approx(450.0, rel=1e-6)
    assert max(result["quad_ie_ep_min_ua"], result["quad_ie_en_min_ua"]) == pytest.approx(700.0, rel=1e-6)


@pytest.mark.parametrize("lobp, lobn", [(1.3, 1.1), (1.1, 1.3)])
def test_quad_vbc_takes_the_higher_base(tmp_path, lobp, lobn):
    path, deck = write_quad_run(tmp_path / "run", lobp=lobp, lobn=lobn)

    result = measured(path, deck=deck)

    assert result["quad_vbc_max_v"] == pytest.approx(1.3 - result["output_min_v"], abs=1e-9)


def test_quad_missing_current_column_is_refused(tmp_path):
    path, deck = write_quad_run(tmp_path / "run", drop=["@q.xdut.xcore.x414.qnpn13g2[ie]"])

    with pytest.raises(ValueError, match=r"no \[ie\] column for quad device xdut\.xcore\.x414"):
        measured(path, deck=deck)


def test_quad_missing_base_column_is_refused(tmp_path):
    path, deck = write_quad_run(tmp_path / "run", drop=["v(xdut.lobn)"])

    with pytest.raises(ValueError, match=r"no column 'xdut\.lobn'"):
        measured(path, deck=deck)


def test_quad_stray_current_column_is_refused(tmp_path):
    path, deck = write_quad_run(tmp_path / "run")
    data = np.loadtxt(path, skiprows=1)
    names = path.read_text().splitlines()[0].split()
    columns = dict(zip(names, data.T))
    columns["@q.xdut.xcore.x999.qnpn13g2[ie]"] = TIME
    write_wrdata(path, columns)

    with pytest.raises(ValueError, match=r"x999\.qnpn13g2\[ie\] belongs to no quad device"):
        measured(path, deck=deck)


def test_quad_side_without_devices_is_refused(tmp_path):
    path, deck = write_quad_run(tmp_path / "run")

    with pytest.raises(ValueError, match="no npn13g2 device has its emitter on xdut.xcore.vbp"):
        measured(path, deck=deck, emitters=("xdut.xcore.ep", "xdut.xcore.vbp"))


def test_quad_missing_deck_is_refused(tmp_path):
    path, _ = write_quad_run(tmp_path / "run")

    with pytest.raises(ValueError, match="no such netlist"):
        measured(path, deck=tmp_path / "none.sp")


# FAILURES

def test_missing_source_column_is_refused(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", {"time": TIME, "v(ifp)": TIME, "v(ifn)": TIME,
                                               "v(rfp)": TIME, "v(rfn)": TIME})

    with pytest.raises(ValueError, match=r"run\.txt: no column 'rfsp'"):
        measured(path)


def test_one_silent_source_tone_is_refused(tmp_path):
    path = write_run(tmp_path / "run.txt")
    data = np.loadtxt(path, skiprows=1)
    data[:, 5] = cosine(EMF, F2)
    data[:, 6] = -data[:, 5]
    path = write_wrdata(tmp_path / "one.txt", dict(zip(
        ["time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(rfsp)", "v(rfsn)"], data.T)))

    with pytest.raises(ValueError, match="source tones differ by more than 0.1 dB"):
        measured(path)


def test_incoherent_window_is_refused(tmp_path):
    path = write_run(tmp_path / "run.txt")

    with pytest.raises(ValueError, match=r"ifp-ifn at 1\.5e\+07 Hz: window covers 2\.9250"):
        intercepts(path, start=50e-9, stop=245e-9)


def test_tones_below_lo_are_refused(tmp_path):
    with pytest.raises(ValueError, match="must lie above the LO"):
        intercepts(tmp_path / "run.txt", **WINDOW, tones=(F2, F1))


# COMMAND LINE

def test_cli_prints_figures(tmp_path):
    path = write_run(tmp_path / "run.txt")

    result = run_module("viomix.twotone", path, *WINDOW_ARGUMENTS)

    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["tone1_v", "tone2_v", "im2_uv", "im2_cm_uv", "im3_low_uv",
                             "im3_high_uv", "pin_dbm", "gain_db", "iip2_dbm", "iip3_dbm",
                             "output_min_v"]
    assert printed["iip2_dbm"] == pytest.approx(34.96, abs=0.01)
    assert printed["iip3_dbm"] == pytest.approx(3.22, abs=0.01)


def test_cli_prints_quad_figures_with_deck(tmp_path):
    path, deck = write_quad_run(tmp_path / "run")

    result = run_module("viomix.twotone", path, *WINDOW_ARGUMENTS, "--deck", deck)

    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed)[-4:] == ["quad_ie_ep_min_ua", "quad_ie_en_min_ua", "quad_ie_min_ua",
                                  "quad_vbc_max_v"]
    assert printed["quad_ie_min_ua"] == pytest.approx(550.0, abs=1e-4)


@pytest.mark.parametrize("text, reason", [
    (None, "file not found"),
    ("", "file is empty"),
    (" time v(ifp) v(ifn) v(rfp) v(rfn) v(rfsp) v(rfsn)\n 0 1 1 1 1 1 1\n 1e-9 1 x 1 1 1 1\n",
     "line 3: 'x' is not a number"),
    (" time v(ifp) v(ifn) v(rfp) v(rfn) v(rfsp) v(rfsn)\n 0 1 1 1 1 1 1\n 1e-9 1 1 1 1 1\n",
     "line 3 has 6 fields"),
])
def test_cli_refuses_bad_file(tmp_path, text, reason):
    path = tmp_path / "run.txt"
    if text is not None:
        path.write_text(text)

    result = run_module("viomix.twotone", path, *WINDOW_ARGUMENTS)

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"error: {path}: ")
    assert reason in result.stderr


def test_cli_refuses_missing_window(tmp_path):
    result = run_module("viomix.twotone", write_run(tmp_path / "run.txt"), "--start", "50n")

    assert result.returncode == 1
    assert "required: --stop" in result.stderr
