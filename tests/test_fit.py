import math

import numpy as np
import pytest

from viomix import fit


# TABLES

def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  vd  i(vholdp)\n -0.1 -0.2 1e-3\n 0.1 0.2 -1e-3\n")
    table = fit.read_table(path)
    assert list(table["vd"]) == [-0.2, 0.2]
    assert table["i(vholdp)"][1] == -1e-3


@pytest.mark.parametrize("text", ["", " vd\n", " vd x\n 1 2\n 3\n", " vd\n nan\n", " vd\n 1 2\n",
                                  " vd\n one\n"])
def test_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        fit.read_table(path)


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        fit.read_table(tmp_path / "none.txt")


def test_missing_column_is_named():
    with pytest.raises(ValueError, match="real\\(gate\\)"):
        fit.complex_column({"real(pin)": np.zeros(1), "imag(pin)": np.zeros(1)}, "gate")


# TRANSCONDUCTOR

def test_transconductor_terms_from_a_known_polynomial():
    vd = np.linspace(-0.2, 0.2, 81)
    difference = -0.0117 * vd + 0.004 * vd ** 3 - 0.02 * vd ** 5 + 1e-6
    total = 2e-3 - 0.014 * vd ** 2 + 0.05 * vd ** 4
    terms = fit.transconductor(vd, (total + difference) / 2, (total - difference) / 2)
    assert terms["gm1"] == pytest.approx(-0.0117, rel=1e-6)
    assert terms["gm3"] == pytest.approx(0.004, rel=1e-4)
    assert terms["gm5"] == pytest.approx(-0.02, rel=1e-3)
    assert terms["im2_cm"] == pytest.approx(-0.014, rel=1e-6)


def test_transconductor_sign_follows_the_outputs():
    vd = np.linspace(-0.2, 0.2, 41)
    ip, iq = 1e-3 + 0.005 * vd, 1e-3 - 0.005 * vd
    assert fit.transconductor(vd, ip, iq)["gm1"] == pytest.approx(0.01)
    assert fit.transconductor(vd, iq, ip)["gm1"] == pytest.approx(-0.01)


def test_polynomial_needs_enough_points():
    with pytest.raises(ValueError, match="too few"):
        fit.odd_even_terms([0.1, 0.2, 0.3], [1, 2, 3])


# OUTPUT NETWORK

def test_single_pole_from_one_point():
    resistance, pole = 738.0, 37.9e6
    impedance = resistance / (1 + 1j * 10e6 / pole)
    fitted = fit.single_pole(10e6, impedance)
    assert fitted[0] == pytest.approx(resistance, rel=1e-9)
    assert fitted[1] == pytest.approx(pole, rel=1e-9)


@pytest.mark.parametrize("impedance", [700 + 50j, -700 - 50j, 700 + 0j])
def test_single_pole_refuses_what_is_no_low_pass(impedance):
    with pytest.raises(ValueError):
        fit.single_pole(10e6, impedance)


def test_output_limit_keeps_the_shape_and_drops_the_gain():
    linear = np.linspace(-1.5, 1.5, 61)
    scaled = 0.9 * linear
    output = scaled - 0.13 * scaled ** 3 - 0.08 * scaled ** 5
    limit = fit.output_limit(linear, output, span=1.0)
    assert limit["limit3"] == pytest.approx(-0.13, rel=1e-6)
    assert limit["limit5"] == pytest.approx(-0.08, rel=1e-5)
    assert limit["limit_max"] == pytest.approx(0.9, rel=1e-9)


def test_output_limit_refuses_a_falling_output():
    linear = np.linspace(-1, 1, 41)
    with pytest.raises(ValueError, match="does not rise"):
        fit.output_limit(linear, -linear, span=1.0)


# LO AND SWITCHING

def test_square_switch_converts_by_two_over_pi():
    period = 1 / 2.14e9
    time = np.arange(4096) * period / 4096
    square = np.sign(np.cos(2 * math.pi * time / period))
    c1 = fit.fundamental(time, square, period)
    assert abs(c1) == pytest.approx(2 / math.pi, rel=1e-4)
    assert np.angle(c1) == pytest.approx(0, abs=1e-3)
    delayed = np.sign(np.cos(2 * math.pi * (time / period - 0.25)))
    assert np.angle(fit.fundamental(time, delayed, period)) == pytest.approx(-math.pi / 2, abs=2e-3)


def test_lo_at_bases_rebuilds_the_trapezoid():
    period = 1 / 2.14e9
    transfer = {harmonic: 0.5 for harmonic in range(1, 400, 2)}
    time, base = fit.lo_at_bases(transfer, 0.3, 40e-12, period, samples=2048)
    source = fit.trapezoid(time, 0.3, 40e-12, period)
    assert np.max(np.abs(base - 0.5 * source)) < 0.01


def test_lo_at_bases_refuses_even_harmonics():
    with pytest.raises(ValueError, match="odd"):
        fit.lo_at_bases({2: 1.0}, 0.3, 40e-12, 1 / 2.14e9)


def test_switching_is_one_in_the_state_of_the_largest_lo():
    vlo = np.array([-0.3, 0.0, 0.3])
    function = fit.switching(vlo, [2e-5, 0, -2e-5], [-2e-5, 0, 2e-5])
    assert list(function) == [-1, 0, 1]
    reversed_order = fit.switching(vlo[::-1], [-2e-5, 0, 2e-5], [2e-5, 0, -2e-5])
    assert list(reversed_order) == [1, 0, -1]


def test_switching_needs_current_at_the_largest_lo():
    with pytest.raises(ValueError):
        fit.switching([0.0, 0.3], [1e-5, 0], [0, 0])


def test_weighted_mean_and_interpolation():
    values = fit.interpolator([0.4, 0.3], [2.0, 1.0])
    assert fit.weighted(values, np.array([0.3, 0.4]), np.array([1.0, 3.0])) == pytest.approx(1.75)
    assert fit.weighted(values, np.array([0.2, 0.5]), np.array([1.0, 1.0])) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        fit.weighted(values, np.array([0.3]), np.array([0.0]))


# NOISE

def test_noise_density_of_a_noiseless_circuit():
    source = math.sqrt(4 * fit.BOLTZMANN * 290 * 100)
    assert fit.noise_density(0.0) == pytest.approx(math.sqrt(2) * source)
    assert fit.noise_density(10 * math.log10(2)) == pytest.approx(2 * source)


# IM2 LEAKAGE AND WINDOW

def test_polarity_parts_split_even_and_odd():
    even, odd = 3e-6 + 1e-6j, -2e-6j
    assert fit.polarity_parts(even + odd, even - odd) == (pytest.approx(even), pytest.approx(odd))
    assert fit.polarity_parts(even - odd, even + odd)[1] == pytest.approx(-odd)


def test_leakage_terms_put_quadrature_in_the_delay():
    frequency = 5e6
    leakage, delay = fit.leakage_terms(-0.004 + 0.002j, frequency)
    assert leakage == -0.004
    assert delay == pytest.approx(0.002 / (2 * math.pi * frequency))
    assert fit.leakage_terms(-0.002j, frequency)[1] < 0


@pytest.mark.parametrize("ratio, frequency", [(complex("nan"), 5e6), (0.001, 0.0), (0.001, -5e6)])
def test_leakage_terms_refuse_bad_input(ratio, frequency):
    with pytest.raises(ValueError):
        fit.leakage_terms(ratio, frequency)


def test_current_leakage_is_difference_over_total():
    assert fit.current_leakage(2e-9 - 1e-9j, -1e-6) == pytest.approx(-2e-3 + 1e-3j)
    for total in (0, 1e-9, -0.5e-9):
        with pytest.raises(ValueError, match="common-mode"):
            fit.current_leakage(1e-9, total)


def test_window_fifth_holds_what_the_static_term_misses():
    tone1, tone2 = 0.2 * np.exp(-1.2j), 0.19 * np.exp(-1.4j)
    reference = tone1 ** 3 * np.conj(tone2) ** 2
    window = 0.3 - 0.7j
    odd = (0.625 * 0.4 + window) * reference
    assert fit.window_fifth(odd, tone1, tone2, 0.4) == (pytest.approx(0.3), pytest.approx(-0.7))

    # the tones enter unequally, so swapping them changes the answer
    assert fit.window_fifth(odd, tone2, tone1, 0.4) != pytest.approx((0.3, -0.7))
    with pytest.raises(ValueError):
        fit.window_fifth(odd, 0.0, tone2, 0.4)
