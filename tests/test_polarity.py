import math

import numpy as np
import pytest

from conftest import printed_figures as figures
from test_gain import run_module, write_wrdata
from test_twotone import EMF, F1, F2, LO, TIME, WINDOW_ARGUMENTS, cosine
from viomix.polarity import parts

WINDOW = {"start": 50e-9, "stop": 250e-9}
IM2 = F2 - F1


def write_polarity(path, sign, even=(60e-6, 0.4), odd=(20e-6, 1.5), tone=0.2):
    """Baseband tones of sign, plus an even 5 MHz term and an odd one that follows the sign."""
    x = sign * (cosine(tone, F1 - LO, 0.3) + cosine(tone, F2 - LO, 1.1))
    y = x + cosine(even[0], IM2, even[1]) + sign * cosine(odd[0], IM2, odd[1])
    source = sign * (cosine(EMF, F1) + cosine(EMF, F2))
    return write_wrdata(path, {"time": TIME, "v(ifp)": 0.95 + y / 2, "v(ifn)": 0.95 - y / 2,
                               "v(rfp)": 0.98 * source, "v(rfn)": -0.98 * source,
                               "v(rfsp)": source, "v(rfsn)": -source})


def run_pair(folder, **terms):
    return (write_polarity(folder / "plus.txt", 1, **terms),
            write_polarity(folder / "minus.txt", -1, **terms))


def test_parts_of_known_terms(tmp_path):
    result = dict(parts(*run_pair(tmp_path), **WINDOW))

    assert result["even_uv"] == pytest.approx(60.0, rel=1e-6)
    assert result["odd_uv"] == pytest.approx(20.0, rel=1e-6)
    assert result["even_phase_deg"] == pytest.approx(math.degrees(0.4), abs=1e-3)
    assert result["odd_phase_deg"] == pytest.approx(math.degrees(1.5), abs=1e-3)
    # |60 e^0.4j + 20 e^1.5j| and |60 e^0.4j - 20 e^1.5j|
    plus = abs(60 * np.exp(0.4j) + 20 * np.exp(1.5j))
    minus = abs(60 * np.exp(0.4j) - 20 * np.exp(1.5j))
    assert result["im2_plus_uv"] == pytest.approx(plus, rel=1e-6)
    assert result["im2_minus_uv"] == pytest.approx(minus, rel=1e-6)


@pytest.mark.parametrize("odd_phase, worse", [(0.4, 1.0), (0.4 + math.pi, -1.0)])
def test_iip2_is_the_worse_polarity(tmp_path, odd_phase, worse):
    result = dict(parts(*run_pair(tmp_path, even=(60e-6, 0.4), odd=(20e-6, odd_phase)), **WINDOW))

    # in phase the parts add to 80 uV at one polarity and leave 40 uV at the other
    high = -25 + 20 * math.log10(0.2 / 80e-6)
    low = -25 + 20 * math.log10(0.2 / 40e-6)
    assert result["iip2_dbm"] == pytest.approx(high, abs=0.01)
    assert result["worse_polarity"] == worse
    assert max(result["iip2_plus_dbm"], result["iip2_minus_dbm"]) == pytest.approx(low, abs=0.01)


def test_swapped_files_swap_the_odd_sign_only(tmp_path):
    plus, minus = run_pair(tmp_path)

    straight = dict(parts(plus, minus, **WINDOW))
    swapped = dict(parts(minus, plus, **WINDOW))

    assert swapped["even_uv"] == pytest.approx(straight["even_uv"], rel=1e-9)
    assert swapped["odd_phase_deg"] == pytest.approx(straight["odd_phase_deg"] - 180, abs=1e-3)
    assert swapped["worse_polarity"] == -straight["worse_polarity"]


def test_command_prints_figures(tmp_path):
    plus, minus = run_pair(tmp_path)

    result = run_module("viomix.polarity", plus, minus, *WINDOW_ARGUMENTS)

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["odd_uv"] == pytest.approx(20.0, rel=1e-4)


def test_missing_run_fails(tmp_path):
    plus, _ = run_pair(tmp_path)

    result = run_module("viomix.polarity", plus, tmp_path / "absent.txt", *WINDOW_ARGUMENTS)

    assert result.returncode == 1
    assert "absent.txt" in result.stderr


def test_run_without_outputs_fails(tmp_path):
    plus, minus = run_pair(tmp_path)
    text = minus.read_text().replace("v(ifn)", "v(xyz)")
    minus.write_text(text)

    with pytest.raises(ValueError, match="ifn"):
        parts(plus, minus, **WINDOW)
