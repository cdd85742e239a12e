import cmath
import json
import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import viomix.model as model
from viomix.model import CODES, Build, Stimulus, build, figures, gain, plusargs, run, run_figures, simulate
from viomix.twotone import available_dbm
from viomix.waveform import read_wrdata, tone

ROOT = Path(__file__).resolve().parents[1]
START, STOP = 50e-9, 250e-9
FAR = 1e12  # Hz, a pole whose discrete alpha is exactly 1

# Every nonlinear and leakage term off, so each test turns on only what it measures.
LINEAR = {
    "step": 1e-10, "source_to_pin": 0.95, "source_to_gate": 0.45,
    "gm1": 0.011, "gm3": 0.0, "gm5": 0.0, "emitter_loss": 0.9, "conversion": 0.6,
    "conversion_phase": 0.0,
    "im2_cm": 0.0, "leakage_input": 0.0, "delay_input": 0.0,
    "leakage_output_0": 0.0, "leakage_output_1": 0.0, "leakage_output_2": 0.0,
    "leakage_output_3": 0.0,
    "delay_output_0": 0.0, "delay_output_1": 0.0, "delay_output_2": 0.0, "delay_output_3": 0.0,
    "resistance_0": 1500.0, "resistance_1": 950.0, "resistance_2": 600.0, "resistance_3": 380.0,
    "pole_0": FAR, "pole_1": FAR, "pole_2": FAR, "pole_3": FAR,
    "limit3": 0.0, "limit5": 0.0, "limit_max": 10.0,
    "window_i_0": 0.0, "window_i_1": 0.0, "window_i_2": 0.0, "window_i_3": 0.0,
    "window_q_0": 0.0, "window_q_1": 0.0, "window_q_2": 0.0, "window_q_3": 0.0,
    "cm_output": 0.95, "cm_transimpedance": 200.0, "cm_low": 0.0,
    "noise_density": 0.0, "noise_seed": 1,
}

# The -25 dBm two-tone with every term on. The code 1 to 3 poles follow the resistance at
# the same output capacitance.
REALISTIC = dict(LINEAR, gm3=-0.01, im2_cm=0.02, leakage_input=0.002, delay_input=1e-11,
                 leakage_output_0=0.003, leakage_output_1=-0.001, delay_output_0=-2e-11,
                 window_i_0=0.5, window_q_0=-0.8,
                 pole_0=37.5e6, pole_1=59.2e6, pole_2=93.8e6, pole_3=148.0e6,
                 limit3=-0.05, limit_max=0.6, cm_low=0.3)
TWO_TONE = Stimulus(f1=15e6, f2=20e6, emf1=50.3e-3, emf2=50.3e-3)


def one_tone(frequency=10e6, emf=10e-3, att_n="111", stop=STOP):
    return Stimulus(f1=frequency, f2=0.0, emf1=emf, emf2=0.0, att_n=att_n, stop=stop)


def emf_gain(parameters, resistance="resistance_0"):
    """Linear gain from the source EMF to the differential output, volts per volt."""
    p = parameters
    return p["source_to_gate"] * p["emitter_loss"] * p["gm1"] * p["conversion"] * p[resistance]


def pin_gain_db(parameters, resistance="resistance_0"):
    return 20 * math.log10(emf_gain(parameters, resistance) / parameters["source_to_pin"])


def output_tone(path, frequency, start=START, stop=STOP):
    data = read_wrdata(path)
    return tone(data.column("time"), data.column("ifp") - data.column("ifn"), frequency, start, stop)


def differential(path):
    data = read_wrdata(path)
    return data.column("ifp") - data.column("ifn")


def built(simulator, folder):
    try:
        return build(simulator, folder)
    except ValueError as error:
        pytest.fail(f"{simulator} build: {error}")


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    return built("icarus", tmp_path_factory.mktemp("icarus"))


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    return built("verilator", tmp_path_factory.mktemp("verilator"))


# KNOWN ANSWERS

def test_linear_gain(icarus):
    path = run(icarus, LINEAR, one_tone(), "linear.txt")

    assert gain(path, 10e6, START, STOP) == pytest.approx(pin_gain_db(LINEAR), abs=0.01)
    data = read_wrdata(path)
    at_input = tone(data.column("time"), data.column("rfp") - data.column("rfn"), 10e6, START, STOP)
    assert abs(cmath.phase(output_tone(path, 10e6) / at_input)) < math.radians(1)
    assert run_figures(path) == {"code_legal": 1, "rows": 2501}


def test_conversion_phase_turns_the_output(icarus):
    reference = output_tone(run(icarus, LINEAR, one_tone(), "phase_0.txt"), 10e6)
    for phase in (math.pi / 2, -2.0, math.pi):
        parameters = dict(LINEAR, conversion_phase=phase)
        turned = output_tone(run(icarus, parameters, one_tone(), "phase.txt"), 10e6)
        assert abs(turned) == pytest.approx(abs(reference), rel=1e-6)
        assert cmath.phase(turned / reference) == pytest.approx(
            math.remainder(-phase, 2 * math.pi), abs=math.radians(0.5))


def test_pole_loses_3_db_at_its_frequency(icarus):
    parameters = dict(LINEAR, pole_0=40e6)
    path = run(icarus, parameters, one_tone(40e6), "pole.txt")

    assert gain(path, 40e6, START, STOP) - pin_gain_db(LINEAR) == pytest.approx(-3.01, abs=0.1)


def test_each_code_has_its_own_resistance(icarus):
    for att_n, code in CODES.items():
        path = run(icarus, LINEAR, one_tone(att_n=att_n), f"code_{att_n}.txt")

        expected = pin_gain_db(LINEAR, f"resistance_{code}")
        assert gain(path, 10e6, START, STOP) == pytest.approx(expected, abs=0.01), att_n
        assert run_figures(path)["code_legal"] == 1


def test_deck_order_is_reversed():
    # the cmfb bench steps ATT1_N ATT2_N ATT3_N through 111, 011, 001 and 000
    assert [CODES[deck[::-1]] for deck in ("111", "011", "001", "000")] == [0, 1, 2, 3]


def test_im3_from_gm3(icarus):
    parameters = dict(LINEAR, gm3=-0.01)
    path = run(icarus, parameters, TWO_TONE, "im3.txt")
    gate = parameters["source_to_gate"] * TWO_TONE.emf1

    # IM3 at 2 f1 - f2 = 10 MHz against the 15 MHz tone, sign included
    ratio = output_tone(path, 10e6) / output_tone(path, 15e6)
    hand = 0.75 * parameters["gm3"] * gate ** 2 / parameters["gm1"]
    assert abs(ratio - hand) < 0.0116 * abs(hand)  # 0.1 dB

    # the gate amplitude at which 3/4 |gm3| A^2 equals gm1, referred to the source EMF
    intercept = math.sqrt(4 * parameters["gm1"] / (3 * abs(parameters["gm3"])))
    hand_iip3 = available_dbm(intercept / parameters["source_to_gate"])
    assert figures(path, START, STOP)["iip3_dbm"] == pytest.approx(hand_iip3, abs=0.1)


def test_im2_from_pair_and_leakage(icarus):
    parameters = dict(LINEAR, im2_cm=0.02, leakage_input=0.002, leakage_output_0=0.003,
                      delay_input=1e-11, delay_output_0=2e-11, pole_0=40e6)
    gate = parameters["source_to_gate"] * TWO_TONE.emf1
    pole = 1 / (1 + 1j * 5e6 / parameters["pole_0"])

    # p holds 2 A^2 cos(2 pi 5 MHz t) for two tones of gate amplitude A, so i_cm = im2_cm p / 2
    # carries im2_cm A^2 at 5 MHz, and each delay adds j 2 pi 5 MHz delay to the leakage
    cm_current = parameters["im2_cm"] * gate ** 2
    leakage = (parameters["leakage_input"] + parameters["leakage_output_0"]
               + 2j * math.pi * 5e6 * (parameters["delay_input"] + parameters["delay_output_0"]))
    hand = parameters["resistance_0"] * leakage * cm_current * pole

    path = run(icarus, parameters, TWO_TONE, "im2.txt")
    assert abs(output_tone(path, 5e6) - hand) < 0.01 * abs(hand)
    result = figures(path, START, STOP)
    assert result["im2_cm_uv"] == pytest.approx(1e6 * parameters["cm_transimpedance"] * cm_current,
                                                rel=1e-3)

    flipped = dict(parameters, leakage_input=-0.002, leakage_output_0=-0.003,
                   delay_input=-1e-11, delay_output_0=-2e-11)
    path = run(icarus, flipped, TWO_TONE, "im2_flipped.txt")
    assert abs(output_tone(path, 5e6) + hand) < 0.01 * abs(hand)


def test_output_leakage_follows_the_code(icarus):
    parameters = dict(LINEAR, im2_cm=0.02, leakage_output_0=0.004, leakage_output_1=-0.002)
    cm_current = parameters["im2_cm"] * (parameters["source_to_gate"] * TWO_TONE.emf1) ** 2

    top = output_tone(run(icarus, parameters, TWO_TONE, "leak_0.txt"), 5e6)
    lower = output_tone(run(icarus, parameters, replace(TWO_TONE, att_n="110"), "leak_1.txt"), 5e6)
    assert top == pytest.approx(1500.0 * 0.004 * cm_current, rel=0.01)
    assert lower == pytest.approx(950.0 * -0.002 * cm_current, rel=0.01)


def linear_reference(icarus):
    """tone1^3 conj(tone2)^2 of the linear output tones of the two-tone."""
    path = run(icarus, LINEAR, TWO_TONE, "reference.txt")
    return output_tone(path, 15e6) ** 3 * output_tone(path, 20e6).conjugate() ** 2


def test_window_term_sets_the_fifth_order_product(icarus):
    # The 3 f1 - 2 f2 product of Re(window z |z|^4) is window a1^3 conj(a2)^2 of the linear
    # output tones, so turning the window by 90 degrees turns the product by 90 degrees.
    reference = linear_reference(icarus)
    for name, window, expected in (("in_phase", (0.8, 0.0), 0.8), ("quadrature", (0.0, 0.8), 0.8j),
                                   ("negative", (0.0, -0.8), -0.8j)):
        parameters = dict(LINEAR, window_i_0=window[0], window_q_0=window[1])
        path = run(icarus, parameters, TWO_TONE, f"window_{name}.txt")
        assert output_tone(path, 5e6) / reference == pytest.approx(expected, abs=0.01), name


def test_static_fifth_order_product(icarus):
    reference = linear_reference(icarus)
    path = run(icarus, dict(LINEAR, limit5=0.8), TWO_TONE, "limit5.txt")
    assert output_tone(path, 5e6) / reference == pytest.approx(0.625 * 0.8, abs=0.01)


def test_output_limit_compresses_a_large_tone(icarus):
    level = 0.5  # V peak, differential, before the limit
    parameters = dict(LINEAR, limit3=-0.4)
    stimulus = one_tone(emf=level / emf_gain(parameters))
    path = run(icarus, parameters, stimulus, "limit.txt")

    compression = 20 * math.log10(1 + 0.75 * parameters["limit3"] * level ** 2)
    assert gain(path, 10e6, START, STOP) - pin_gain_db(parameters) == pytest.approx(compression,
                                                                                   abs=0.001)


def test_output_held_beyond_limit_max_and_cm_low(icarus):
    level = 0.5
    parameters = dict(LINEAR, limit3=-0.4, limit_max=0.3, cm_low=0.85)
    path = run(icarus, parameters, one_tone(emf=level / emf_gain(parameters)), "held.txt")
    data = read_wrdata(path)

    # each side swings 0.1446 V about 0.95 V, so its low half-wave is held at cm_low
    held = parameters["limit_max"] + parameters["limit3"] * parameters["limit_max"] ** 3
    assert np.max(data.column("ifp")) == pytest.approx(0.95 + held / 2, abs=1e-12)
    assert np.min(data.column("ifp")) == pytest.approx(0.85, abs=1e-12)
    assert np.min(data.column("ifn")) == pytest.approx(0.85, abs=1e-12)


def test_illegal_code(icarus):
    path = run(icarus, REALISTIC, replace(TWO_TONE, att_n="101"), "illegal.txt")
    data = read_wrdata(path)

    assert run_figures(path)["code_legal"] == 0
    assert not np.any(data.column("ifp")) and not np.any(data.column("ifn"))


# NOISE

def output_density(path, low, high):
    """RMS one-sided density of the differential output over a band, V/sqrt(Hz)."""
    data = read_wrdata(path)
    step = data.column("time")[1] - data.column("time")[0]
    signal = differential(path)
    signal = signal - np.mean(signal)
    spectrum = np.fft.rfft(signal)
    density = 2 * np.abs(spectrum) ** 2 * step / len(signal)
    frequency = np.fft.rfftfreq(len(signal), step)
    band = (frequency >= low) & (frequency <= high)
    return math.sqrt(np.mean(density[band]))


def test_noise_density(icarus):
    parameters = dict(LINEAR, noise_density=1e-9)
    path = run(icarus, parameters, one_tone(emf=0.0, stop=20e-6), "noise.txt")

    # 320 bins of 50 kHz, so the estimate scatters by about 3%
    expected = parameters["noise_density"] * emf_gain(parameters)
    assert output_density(path, 2e6, 18e6) == pytest.approx(expected, rel=0.1)


def test_noise_seed(icarus):
    parameters = dict(LINEAR, noise_density=1e-9)
    stimulus = one_tone(emf=0.0, stop=1e-6)
    first = differential(run(icarus, parameters, stimulus, "seed_1a.txt"))
    again = differential(run(icarus, parameters, stimulus, "seed_1b.txt"))
    other = differential(run(icarus, dict(parameters, noise_seed=2), stimulus, "seed_2.txt"))

    assert np.array_equal(first, again)
    assert np.corrcoef(first, other)[0, 1] < 0.1


# GARBLED INPUT

def test_missing_parameter_refused():
    parameters = dict(LINEAR)
    del parameters["gm3"]
    with pytest.raises(ValueError, match="missing parameter gm3"):
        plusargs(parameters)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.011", None, True])
def test_bad_parameter_refused(value):
    with pytest.raises(ValueError, match="gm1"):
        plusargs(dict(LINEAR, gm1=value))


def test_extra_parameter_refused():
    with pytest.raises(ValueError, match="unknown parameter gm2"):
        plusargs(dict(LINEAR, gm2=0.0))


@pytest.mark.parametrize("seed", [1.5, -1, 2 ** 32])
def test_bad_seed_refused(seed):
    with pytest.raises(ValueError, match="noise_seed"):
        plusargs(dict(LINEAR, noise_seed=seed))


def test_model_stops_on_missing_plusarg(icarus):
    arguments = [argument for argument in plusargs(LINEAR) if not argument.startswith("+gm3=")]
    with pytest.raises(ValueError, match=r"no plusarg \+gm3"):
        simulate(icarus, [*arguments, *one_tone().plusargs()], "missing.txt")


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module viomix_model_tb;\n  real x\nendmodule\n")
    monkeypatch.setattr(model, "SOURCES", (broken,))
    with pytest.raises(ValueError, match="icarus build failed"):
        build("icarus", tmp_path / "work")


def fake_simulator(folder, rows):
    """A build whose run prints rows = 2 and writes the given rows, or no file for None."""
    script = folder / "fake.py"
    script.write_text(
        "import sys\n"
        "output = [a[len('+output='):] for a in sys.argv if a.startswith('+output=')][0]\n"
        f"rows = {rows!r}\n"
        "if rows is not None:\n"
        "    with open(output, 'w') as file:\n"
        "        file.write('time v(ifp) v(ifn) v(rfp) v(rfn) v(rfsp) v(rfsn)\\n' + rows)\n"
        "print('rows = 2')\n")
    return Build("icarus", folder, [sys.executable, str(script)], 0.0)


def test_run_without_file_fails(tmp_path):
    with pytest.raises(ValueError, match="wrote no"):
        simulate(fake_simulator(tmp_path, None), [])


def test_non_finite_output_fails(tmp_path):
    rows = "0 0.9 0.9 0 0 0 0\n1e-10 nan 0.9 0 0 0 0\n"
    with pytest.raises(ValueError, match="not finite"):
        simulate(fake_simulator(tmp_path, rows), [])


def run_command_line(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "viomix.model", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_command_line(tmp_path):
    parameters = tmp_path / "parameters.json"
    parameters.write_text(json.dumps(REALISTIC))
    result = run_command_line(parameters, "--folder", tmp_path / "work", "--window", "50n", "250n")

    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["code_legal"]) == 1
    assert -10 < float(printed["iip3_dbm"]) < 20


@pytest.mark.parametrize("change", ["missing", "nan"])
def test_command_line_refuses_bad_parameters(tmp_path, change):
    parameters = dict(REALISTIC)
    if change == "missing":
        del parameters["pole_2"]
    else:
        parameters["pole_2"] = math.nan
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    result = run_command_line(path, "--folder", tmp_path / "work")

    assert result.returncode != 0
    assert result.stderr.startswith("error: ") and "pole_2" in result.stderr


# ICARUS AGAINST VERILATOR

def test_icarus_and_verilator_agree(icarus, verilator):
    results = {}
    for built_model in (icarus, verilator):
        path = run(built_model, REALISTIC, TWO_TONE, "agreement.txt")
        results[built_model.simulator] = figures(path, START, STOP)

    for name in ("iip3_dbm", "iip2_dbm", "gain_db"):
        assert results["verilator"][name] == pytest.approx(results["icarus"][name], abs=0.01), name


def test_icarus_and_verilator_draw_the_same_noise(icarus, verilator):
    parameters = dict(REALISTIC, noise_density=1e-9, noise_seed=7)
    outputs = [differential(run(built_model, parameters, TWO_TONE, "agreement_noise.txt"))
               for built_model in (icarus, verilator)]

    np.testing.assert_allclose(outputs[1], outputs[0], rtol=0, atol=1e-12)
