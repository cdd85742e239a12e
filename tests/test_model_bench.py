import math
from pathlib import Path

import numpy as np
import pytest

from viomix import model_bench

HEADER = """* tt sample 3
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerHBT.lib hbt_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=3 method=gear
"""
TIME = np.arange(0, 250e-9 + 1e-13, 0.1e-9)
PARAMETERS = {
    "source_to_gate": 0.45, "gm1": 0.011, "gm3": -0.004, "conversion": 0.6, "emitter_loss": 0.9,
    "im2_cm": -0.014, "limit5": -0.08,
    **{f"resistance_{index}": value for index, value in enumerate((740.0, 470.0, 300.0, 190.0))},
    **{f"pole_{index}": value for index, value in enumerate((38e6, 60e6, 94e6, 148e6))},
}


def wave(phasor, frequency):
    return np.real(phasor * np.exp(2j * math.pi * frequency * TIME))


class QuadRuns(model_bench.Runs):
    """model_quad's held output currents with a known leakage and fifth-order coefficient."""

    def __init__(self, folder, leakage, fifth, total=-30e-6):
        header = folder / "header.spice"
        header.write_text(HEADER)
        super().__init__(folder, header, folder / "cells.spice")
        self.leakage, self.fifth, self.total = leakage, fifth, total

    def run(self, deck, name, output, **parameters):
        assert deck == "model_quad"
        assert "_mismatch" not in Path(self.header).read_text()
        low, high = model_bench.QUAD_TONES
        tone1, tone2 = 3.5e-4 * np.exp(2.8j), 3.4e-4 * np.exp(2.7j)
        difference = (wave(tone1, low) + wave(tone2, high)
                      + wave(self.leakage * self.total, high - low)
                      + wave(self.fifth * tone1 ** 3 * np.conj(tone2) ** 2, 3 * low - 2 * high))
        total = wave(self.total, high - low) + 1e-3
        return {"time": TIME, "i(vholdp)": (total + difference) / 2,
                "i(vholdn)": (total - difference) / 2}


@pytest.mark.parametrize("leakage", [-2e-3 + 1e-3j, 3e-3 - 0.5e-3j])
def test_input_side_leakage_and_delay(tmp_path, leakage, monkeypatch):
    runs = QuadRuns(tmp_path, leakage, 2e9 - 5e9j)
    monkeypatch.setattr(model_bench, "Runs", lambda folder, header, netlist: with_header(runs, header))
    terms, fifth = model_bench.input_side(runs)
    frequency = model_bench.QUAD_TONES[1] - model_bench.QUAD_TONES[0]
    assert terms["leakage_input"] == pytest.approx(leakage.real, rel=1e-3)
    assert terms["delay_input"] == pytest.approx(leakage.imag / (2 * math.pi * frequency), rel=1e-3)
    assert fifth == pytest.approx(2e9 - 5e9j, rel=1e-3)


def test_input_side_needs_common_mode_current(tmp_path, monkeypatch):
    runs = QuadRuns(tmp_path, 1e-3, 0, total=0.0)
    monkeypatch.setattr(model_bench, "Runs", lambda folder, header, netlist: with_header(runs, header))
    with pytest.raises(ValueError, match="common-mode"):
        model_bench.input_side(runs)


def with_header(runs, header):
    runs.header = header
    return runs


def test_header_without_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = model_bench.without_mismatch(header, tmp_path / "run").read_text()
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in text
    assert ".lib /kit/cornerHBT.lib hbt_typ\n" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=3" in text and "_mismatch" not in text


class WindowRuns:
    """model_window's outputs with a known output-side leakage and window term at each code."""

    def __init__(self, leakage, window):
        self.leakage, self.window = leakage, window

    def run(self, deck, name, output, code, state, tone, common, common_dc, polarity):
        assert deck == "model_window" and common == common_dc
        index = model_bench.CODES.index(code)

        def impedance(frequency):
            return PARAMETERS[f"resistance_{index}"] / (1 + 1j * frequency / PARAMETERS[f"pole_{index}"])

        tones = [impedance(frequency) * -1j * polarity * tone for frequency in model_bench.TONES]
        even = impedance(5e6) * self.leakage[index] * common
        odd = (0.625 * PARAMETERS["limit5"] + self.window[index]) * tones[0] ** 3 * np.conj(tones[1]) ** 2
        output = (wave(tones[0], 15e6) + wave(tones[1], 20e6) + wave(even, 5e6)
                  + wave(odd, 5e6))
        return {"time": TIME, "v(ifp)": 0.95 + output / 2, "v(ifn)": 0.95 - output / 2}


def test_output_window_per_code():
    leakage = [2e-3 - 1e-3j, -1e-3, 0.5e-3j, 0.0]
    window = [-0.04 - 0.03j, 0.03 + 0.01j, 0.1, -0.2j]
    result = model_bench.output_window(WindowRuns(leakage, window), PARAMETERS, 0.0)
    for index in range(4):
        assert result[f"leakage_output_{index}"] == pytest.approx(leakage[index].real, abs=1e-6)
        assert result[f"delay_output_{index}"] == pytest.approx(
            leakage[index].imag / (2 * math.pi * 5e6), abs=1e-14)
        assert result[f"window_i_{index}"] == pytest.approx(window[index].real, abs=1e-3)
        assert result[f"window_q_{index}"] == pytest.approx(window[index].imag, abs=1e-3)


def test_two_tone_currents_of_a_known_stage():
    tone, common = model_bench.two_tone_currents(PARAMETERS, emf=0.05)
    gate = 0.45 * 0.05
    assert tone == pytest.approx(0.6 * 0.9 * (0.011 - 2.25 * 0.004 * gate ** 2) * gate)
    assert common == pytest.approx(-0.014 * gate ** 2)
