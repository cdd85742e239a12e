import math
from pathlib import Path

import numpy as np
import pytest

from test_gain import run_module
from test_polarity import write_polarity
from viomix.sensitivity import add_capacitor, changes, scale_size, table

CORE = Path(__file__).parent / "cases" / "sensitivity_core.spice"
QUAD = Path(__file__).parent / "cases" / "sensitivity_quad.spice"
WINDOW = {"start": 50e-9, "stop": 250e-9}


def write_case(folder, even, odd):
    """A case folder laid out as signoff sim leaves it, plus and minus runs."""
    for name, sign in (("plus", 1), ("minus", -1)):
        run = folder / name / "spec" / "twotone" / "tt"
        run.mkdir(parents=True)
        write_polarity(run / "twotone.txt", sign, even=even, odd=odd)
    return folder


def test_capacitor_goes_inside_the_subcircuit(tmp_path):
    out = add_capacitor(CORE, "lobp-outn", 2e-15, tmp_path / "copy.spice")

    lines = out.read_text().splitlines()
    assert lines[-2] == "csensitivity lobp outn 2e-15"
    assert lines[-1] == ".ends core"


def test_single_net_goes_to_vss(tmp_path):
    out = add_capacitor(CORE, "outp", 1e-15, tmp_path / "copy.spice")

    assert "csensitivity outp vss 1e-15" in out.read_text()


@pytest.mark.parametrize("case", ["lobn", "outp-lobn", "outp outn", ""])
def test_unknown_or_garbled_case_is_refused(tmp_path, case):
    with pytest.raises(ValueError):
        add_capacitor(CORE, case, 1e-15, tmp_path / "copy.spice")


def test_change_per_ff_of_known_parts(tmp_path):
    base = write_case(tmp_path / "base", even=(60e-6, 0.4), odd=(20e-6, 1.5))
    # the even part moves by 10 uV at right angles and the odd part by 4 uV opposite, over 2 fF
    even = 60e-6 * np.exp(0.4j) + 10e-6 * np.exp((0.4 + np.pi / 2) * 1j)
    odd = 16e-6 * np.exp(1.5j)
    case = write_case(tmp_path / "case", even=(abs(even), float(np.angle(even))),
                      odd=(abs(odd), float(np.angle(odd))))

    rows = table(base, [("lobp", case)], 2e-15, **WINDOW)

    assert rows[0][:3] == ("base", pytest.approx(60.0, rel=1e-6), pytest.approx(20.0, rel=1e-6))
    name, even_uv, odd_uv, even_change, odd_change = rows[1]
    assert name == "lobp"
    assert even_change == pytest.approx(5.0, rel=1e-4)
    assert odd_change == pytest.approx(2.0, rel=1e-4)


def test_case_without_minus_run_fails(tmp_path):
    base = write_case(tmp_path / "base", even=(60e-6, 0.4), odd=(20e-6, 1.5))
    case = write_case(tmp_path / "case", even=(60e-6, 0.4), odd=(20e-6, 1.5))
    for path in (case / "minus").rglob("twotone.txt"):
        path.unlink()

    with pytest.raises(ValueError, match="0 two-tone runs"):
        table(base, [("lobp", case)], 1e-15, **WINDOW)


def test_command_refuses_a_case_without_folder(tmp_path):
    base = write_case(tmp_path / "base", even=(60e-6, 0.4), odd=(20e-6, 1.5))

    result = run_module("viomix.sensitivity", "table", base, "lobp", "--start", "50n", "--stop", "250n")

    assert result.returncode == 1
    assert "CASE=FOLDER" in result.stderr


# SIZE STEPS

def test_size_step_on_every_device_of_a_group(tmp_path):
    out = scale_size(QUAD, "outp,lobp,ep", "le", 1.01, tmp_path / "copy.spice", default=0.96e-6)

    lines = out.read_text().splitlines()
    assert "x1 outp lobp ep vss npn13g2 nx=1 le=9.696e-07" in lines
    assert "x2 outp lobp ep vss npn13g2 nx=1 le=9.696e-07" in lines
    assert "x5 outp lobp en vss npn13g2 nx=1" in lines


def test_size_step_by_device_name(tmp_path):
    out = scale_size(QUAD, "xload_xm1", "w", 0.995, tmp_path / "copy.spice")

    assert "xload_xm1 outp vbl vdd vdd sg13_hv_pmos w=0.0003184 l=1u ng=32" in out.read_text()


def test_size_step_of_no_device_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no device matches"):
        scale_size(QUAD, "outn,lobn,en", "le", 1.01, tmp_path / "copy.spice")


def test_size_step_without_parameter_or_default_is_refused(tmp_path):
    with pytest.raises(ValueError, match="x1 has no le"):
        scale_size(QUAD, "outp,lobp,ep", "le", 1.01, tmp_path / "copy.spice")


@pytest.mark.parametrize("turn", [math.pi / 2, -math.pi / 2])
def test_changes_per_unit_and_phase(tmp_path, turn):
    base = write_case(tmp_path / "base", even=(60e-6, 0.4), odd=(20e-6, 1.5))
    # the plus phasor moves by 6 uV at a quarter turn from the even part
    plus = 60e-6 * np.exp(0.4j) + 20e-6 * np.exp(1.5j) + 6e-6 * np.exp((0.4 + turn) * 1j)
    case = tmp_path / "case" / "plus" / "spec" / "twotone" / "tt"
    case.mkdir(parents=True)
    write_polarity(case / "twotone.txt", 1, even=(abs(plus), float(np.angle(plus))), odd=(0.0, 0.0))

    rows = changes(base, [("quad", tmp_path / "case")], 2, **WINDOW)

    assert rows[0][0] == "quad"
    assert rows[0][1] == pytest.approx(3.0, rel=1e-4)
    assert rows[0][2] == pytest.approx(math.degrees(turn), abs=0.01)
