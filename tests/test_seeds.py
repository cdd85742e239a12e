import os
import subprocess
import sys
from pathlib import Path

import pytest

from viomix.seeds import main, read_sample, read_samples, summary

CASES = Path(__file__).parent / "cases"
PYTHON = Path(__file__).parent.parent / "python"


def write_sample(folder, seed, gain, idd, output_cm, vcmref, corner="slow_cold"):
    path = folder / f"{corner}_sample_{seed}"
    path.mkdir(parents=True)
    (path / "post.log").write_text(f"gain_db = {gain:.4f}\n")
    (path / "run.log").write_text(
        "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\n"
        f"idd_a               =  {-idd / 1e3:.6e} from=  5.000000e-08 to=  1.500000e-07\n"
        f"output_cm_v         =  {output_cm:.6e} from=  5.000000e-08 to=  1.500000e-07\n"
        f"vcmref_v            =  {vcmref:.6e} from=  5.000000e-08 to=  1.500000e-07\n"
        f"idd_ma = {idd:.10e}\n")
    return path


def three_samples(folder):
    write_sample(folder, 1, 13.0, 3.5, 0.95, 0.97)
    write_sample(folder, 2, 13.2, 3.7, 0.99, 0.97)
    write_sample(folder, 3, 13.4, 3.6, 0.94, 0.97)
    return folder


# KNOWN ANSWERS

def test_real_ngspice_log():
    sample = read_sample(CASES / "seeds_sample")

    assert sample["idd_ma"] == pytest.approx(2.944754, abs=1e-6)
    assert sample["gain_db"] == pytest.approx(14.0496, abs=1e-6)
    assert sample["cm_offset_mv"] == pytest.approx(-46.72, abs=0.01)


def test_offset_is_output_less_vcmref(tmp_path):
    path = write_sample(tmp_path, 1, 13.0, 3.5, 0.95, 0.97)

    assert read_sample(path)["cm_offset_mv"] == pytest.approx(-20.0, abs=1e-3)


def test_mean_sigma_and_worst(tmp_path):
    figures = summary(read_samples(three_samples(tmp_path)))

    assert figures["gain_db"]["mean"] == pytest.approx(13.2, abs=1e-6)
    assert figures["gain_db"]["sigma"] == pytest.approx(0.2, abs=1e-6)
    assert figures["gain_db"]["worst"] == pytest.approx(13.0, abs=1e-6)
    assert figures["idd_ma"]["worst"] == pytest.approx(3.7, abs=1e-6)
    assert figures["cm_offset_mv"]["worst"] == pytest.approx(-30.0, abs=1e-3)


def test_seeds_in_numeric_order(tmp_path, capsys):
    for seed in range(1, 12):
        write_sample(tmp_path, seed, 12 + seed / 10, 3.5, 0.95, 0.97)

    assert main([str(tmp_path)]) == 0

    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:12]]
    assert [int(row[0]) for row in rows] == list(range(1, 12))
    assert float(rows[9][1]) == pytest.approx(13.0, abs=1e-3)


def test_module_runs_from_the_command_line(tmp_path):
    three_samples(tmp_path)

    done = subprocess.run([sys.executable, "-m", "viomix.seeds", str(tmp_path)], capture_output=True,
                          text=True, env=os.environ | {"PYTHONPATH": str(PYTHON)})

    assert done.returncode == 0, done.stderr
    last = {line.split()[0]: line.split()[1:] for line in done.stdout.splitlines()}
    assert last["sigma"][0] == "0.200"
    assert last["worst"] == ["13.000", "3.700", "-30.0"]


# BAD INPUT

def failure(capsys, folder):
    code = main([str(folder)])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.err.startswith("error: ")
    assert "mean" not in captured.out
    return captured.err


def test_garbled_gain_fails(tmp_path, capsys):
    path = write_sample(three_samples(tmp_path), 4, 13.0, 3.5, 0.95, 0.97)
    (path / "post.log").write_text("gain_db = 13.4x1\n")

    assert "not a number" in failure(capsys, tmp_path)


def test_missing_vcmref_fails(tmp_path, capsys):
    path = three_samples(tmp_path) / "slow_cold_sample_2" / "run.log"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "vcmref" not in line))

    assert "no figure vcmref_v" in failure(capsys, tmp_path)


def test_missing_post_log_fails(tmp_path, capsys):
    (three_samples(tmp_path) / "slow_cold_sample_3" / "post.log").unlink()

    assert "file not found" in failure(capsys, tmp_path)


def test_figure_printed_twice_fails(tmp_path, capsys):
    path = three_samples(tmp_path) / "slow_cold_sample_1" / "post.log"
    path.write_text("gain_db = 13.0\ngain_db = 13.1\n")

    assert "printed twice" in failure(capsys, tmp_path)


def test_gap_in_seeds_fails(tmp_path, capsys):
    write_sample(three_samples(tmp_path), 5, 13.0, 3.5, 0.95, 0.97)

    assert "gaps" in failure(capsys, tmp_path)


def test_one_sample_fails(tmp_path, capsys):
    write_sample(tmp_path, 1, 13.0, 3.5, 0.95, 0.97)

    assert "fewer than two" in failure(capsys, tmp_path)


def test_two_corners_fail(tmp_path, capsys):
    write_sample(three_samples(tmp_path), 1, 13.0, 3.5, 0.95, 0.97, corner="fast_hot")

    assert "more than one corner" in failure(capsys, tmp_path)


def test_missing_folder_fails(tmp_path, capsys):
    assert "folder not found" in failure(capsys, tmp_path / "conversion")
