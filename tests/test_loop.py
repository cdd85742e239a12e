import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from viomix.loop import loop_gain, main, margin, probe_margin, read_probe

CASES = Path(__file__).parent / "cases"
PYTHON = Path(__file__).parent.parent / "python"

# Component values of tests/cases/loop_twopole.cir
GM1, R1, C1 = 1e-3, 100e3, 15.9155e-12
GM2, R2, C2 = 1e-3, 10e3, 46e-15
CLOAD = 46e-15


def two_pole_answer(gain, pole1, pole2):
    """Unity-gain frequency and phase margin of gain / ((1 + jf/pole1) (1 + jf/pole2))."""
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))


def probe_table(frequency, loop, driver, load):
    """The four probe vectors of a loop whose driver is a Thevenin source of impedance driver.

    loop is the loop gain wanted and load the impedance of the load side, so the
    driver's open-circuit gain is loop (driver + load) / load. Signs follow the
    probe of benches/cmfb.sp, where the voltage source adds 1 V from the driver
    side to the load side and the current source pushes 1 A into the break.
    """
    gain = loop * (driver + load) / load
    ratio = driver / load
    load_voltage = -1 / (1 + gain + ratio)
    drive_voltage = load_voltage + 1
    node = 1 / (1 / load + (1 + gain) / driver)
    return {"drive_voltage": drive_voltage, "load_voltage": load_voltage,
            "drive_current": node / load - 1, "load_current": node / load}


def write_probe(path, frequency, table, names=None):
    names = names or list(table)
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    rows = []
    for index, value in enumerate(frequency):
        fields = [f"{value:.10e}"]
        for name in names:
            fields += [f"{table[name][index].real:.10e}", f"{table[name][index].imag:.10e}"]
        rows.append(" ".join(fields))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def two_pole_file(path, gain=1000.0, pole1=1e5, pole2=150e6, points=20):
    frequency = np.logspace(3, 10, 7 * points + 1)
    s = 2j * np.pi * frequency
    loop = gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    driver = 1e3 / (1 + s * 1e3 * 0.5e-12)
    load = 1 / (s * 0.8e-12)
    return write_probe(path, frequency, probe_table(frequency, loop, driver, load))


def run(capsys, *paths):
    code = main([str(path) for path in paths])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


# KNOWN ANSWERS

def test_ngspice_two_pole_case():
    unity, phase_margin = two_pole_answer(GM1 * R1 * GM2 * R2, 1 / (2 * math.pi * R1 * C1),
                                          1 / (2 * math.pi * R2 * (C2 + CLOAD)))

    result = probe_margin(CASES / "loop_twopole.txt")

    assert result.phase_margin_deg == pytest.approx(phase_margin, abs=0.5)
    assert result.unity_gain_hz == pytest.approx(unity, rel=0.01)
    assert result.dc_gain_db == pytest.approx(60, abs=0.1)


def test_voltage_injection_alone_misses_on_the_ngspice_case():
    frequency, probe = read_probe(CASES / "loop_twopole.txt")
    exact = margin(frequency, loop_gain(probe))

    voltage_only = margin(frequency, -probe["drive_voltage"] / probe["load_voltage"])

    assert abs(voltage_only.phase_margin_deg - exact.phase_margin_deg) > 2


def test_two_pole_with_finite_driver_and_load(tmp_path):
    unity, phase_margin = two_pole_answer(1000, 1e5, 150e6)
    path = two_pole_file(tmp_path / "loop_111.txt")

    result = probe_margin(path)

    assert phase_margin == pytest.approx(60.07, abs=0.01)
    assert result.phase_margin_deg == pytest.approx(phase_margin, abs=0.5)
    assert result.unity_gain_hz == pytest.approx(unity, rel=0.01)


def test_single_pole_has_about_ninety_degrees():
    frequency = np.logspace(2, 10, 161)
    gain = 100 / (1 + 1j * frequency / 1e6)

    result = margin(frequency, gain)

    unity = 1e6 * math.sqrt(100**2 - 1)
    assert result.phase_margin_deg == pytest.approx(180 - math.degrees(math.atan(unity / 1e6)), abs=0.5)
    assert result.unity_gain_hz == pytest.approx(unity, rel=0.01)
    assert result.dc_gain_db == pytest.approx(40, abs=0.01)


def test_phase_is_unwrapped_past_minus_180():
    frequency = np.logspace(2, 10, 161)
    gain = 1e4 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 2e6) ** 2)

    result = margin(frequency, gain)

    assert result.phase_margin_deg < 0


def test_least_margin_of_several_crossings():
    frequency = np.logspace(2, 10, 1601)
    resonance = 1 / (1 - (frequency / 1e9) ** 2 + 1j * frequency / 1e9 * 0.04)
    gain = 1000 / (1 + 1j * frequency / 1e5) * resonance

    result = margin(frequency, gain)

    assert result.unity_gain_hz > 5e8
    assert result.phase_margin_deg < 30


# WORST CODE

@pytest.mark.parametrize("order", [("111", "000"), ("000", "111")])
def test_worst_code_in_either_order(tmp_path, capsys, order):
    poles = {"111": 100e6, "000": 400e6}
    paths = [two_pole_file(tmp_path / f"cmfb_loop_{code}.txt", pole2=poles[code]) for code in order]
    low = probe_margin(paths[order.index("111")])
    high = probe_margin(paths[order.index("000")])

    code, out, err = run(capsys, *paths)

    values = figures(out)
    assert code == 0 and not err
    assert low.phase_margin_deg < high.phase_margin_deg - 10
    assert values["phase_margin_deg"] == pytest.approx(low.phase_margin_deg, abs=0.01)
    assert values["unity_gain_hz"] == pytest.approx(low.unity_gain_hz, rel=1e-3)
    assert values["phase_margin_deg_000"] == pytest.approx(high.phase_margin_deg, abs=0.01)
    assert values["dc_loop_gain_db_111"] == pytest.approx(60, abs=0.1)


def test_module_runs_as_post_script(tmp_path):
    path = two_pole_file(tmp_path / "cmfb_loop_111.txt")

    done = subprocess.run([sys.executable, "-m", "viomix.loop", str(path)], capture_output=True,
                          text=True, env=os.environ | {"PYTHONPATH": str(PYTHON)})

    assert done.returncode == 0, done.stderr
    assert "phase_margin_deg = 60.0" in done.stdout or "phase_margin_deg = 60.1" in done.stdout


# BAD INPUT

def failure(capsys, *paths):
    code, out, err = run(capsys, *paths)
    assert code == 1
    assert err.startswith("error: ")
    assert "phase_margin_deg =" not in out
    return err


def test_missing_file_fails(tmp_path, capsys):
    good = two_pole_file(tmp_path / "cmfb_loop_111.txt")

    err = failure(capsys, good, tmp_path / "cmfb_loop_011.txt")

    assert "file not found" in err


def test_no_files_fails(capsys):
    failure(capsys)


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "cmfb_loop_111.txt"
    path.write_text("")

    assert "empty" in failure(capsys, path)


def test_header_alone_fails(tmp_path, capsys):
    path = two_pole_file(tmp_path / "cmfb_loop_111.txt")
    path.write_text(path.read_text().splitlines()[0] + "\n")

    assert "fewer than two data rows" in failure(capsys, path)


def test_garbled_number_fails(tmp_path, capsys):
    path = two_pole_file(tmp_path / "cmfb_loop_111.txt")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")

    assert "line 6" in failure(capsys, path)


def test_short_row_fails(tmp_path, capsys):
    path = two_pole_file(tmp_path / "cmfb_loop_111.txt")
    lines = path.read_text().splitlines()
    lines[9] = lines[9].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")

    assert "line 10 has 8 fields" in failure(capsys, path)


def test_missing_column_fails(tmp_path, capsys):
    frequency = np.logspace(3, 9, 61)
    table = {name: np.ones(61, dtype=complex) for name in ("drive_voltage", "load_voltage", "load_current")}
    path = write_probe(tmp_path / "cmfb_loop_111.txt", frequency, table)

    assert "no column drive_current" in failure(capsys, path)


def test_transient_file_fails(tmp_path, capsys):
    path = tmp_path / "cmfb_loop_111.txt"
    path.write_text(" time v(outp)\n 0 1.0\n 1e-9 1.1\n")

    assert "not frequency" in failure(capsys, path)


def test_gain_below_one_at_lowest_frequency_fails(tmp_path, capsys):
    path = two_pole_file(tmp_path / "cmfb_loop_111.txt", gain=0.5)

    assert "below 1" in failure(capsys, path)


def test_no_unity_crossing_fails(tmp_path, capsys):
    path = two_pole_file(tmp_path / "cmfb_loop_111.txt", gain=1e9, pole1=1e9, pole2=1e12)

    assert "does not cross 1" in failure(capsys, path)


def test_positive_feedback_fails(tmp_path, capsys):
    frequency = np.logspace(3, 10, 141)
    s = 2j * np.pi * frequency
    loop = -1000 / (1 + 1j * frequency / 1e5)
    table = probe_table(frequency, loop, 1e3 + 0 * s, 1 / (s * 0.8e-12))
    path = write_probe(tmp_path / "cmfb_loop_111.txt", frequency, table)

    assert "positive feedback" in failure(capsys, path)


def test_same_label_twice_fails(tmp_path, capsys):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = two_pole_file(tmp_path / "a" / "cmfb_loop_111.txt")
    second = two_pole_file(tmp_path / "b" / "cmfb_loop_111.txt")

    assert "same label" in failure(capsys, first, second)
