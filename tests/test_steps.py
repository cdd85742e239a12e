import pytest

from test_gain import WINDOW, WINDOW_ARGUMENTS, figures, run_module, write_run
from viomix.steps import step_figures

DECREASING = [12.0, 8.1, 3.9, 0.2]
INCREASING = [0.2, 3.9, 8.1, 12.0]


def write_runs(folder, gains):
    return [write_run(folder / f"att{index}.txt", gain) for index, gain in enumerate(gains)]


@pytest.mark.parametrize("gains, steps", [
    (DECREASING, [3.9, 4.2, 3.7]),
    (INCREASING, [-3.7, -4.2, -3.9]),
])
def test_unequal_steps_in_both_orders(tmp_path, gains, steps):
    result = dict(step_figures(write_runs(tmp_path, gains), **WINDOW))

    assert list(result) == ["gain0_db", "gain1_db", "gain2_db", "gain3_db",
                            "step1_db", "step2_db", "step3_db"]
    assert [result[f"gain{index}_db"] for index in range(4)] == pytest.approx(gains, abs=0.01)
    assert [result[f"step{index}_db"] for index in range(1, 4)] == pytest.approx(steps, abs=0.01)


def test_cli_prints_gains_and_steps(tmp_path):
    paths = write_runs(tmp_path, DECREASING)

    result = run_module("viomix.steps", *paths, *WINDOW_ARGUMENTS)

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "gain0_db": pytest.approx(12.0, abs=0.01), "gain1_db": pytest.approx(8.1, abs=0.01),
        "gain2_db": pytest.approx(3.9, abs=0.01), "gain3_db": pytest.approx(0.2, abs=0.01),
        "step1_db": pytest.approx(3.9, abs=0.01), "step2_db": pytest.approx(4.2, abs=0.01),
        "step3_db": pytest.approx(3.7, abs=0.01),
    }


def test_cli_refuses_one_bad_file(tmp_path):
    paths = write_runs(tmp_path, DECREASING)
    paths[2].write_text(" time v(ifp) v(ifn) v(rfp) v(rfn)\n 0 1 1 1 1\n 1e-9 1 1 1 one\n")

    result = run_module("viomix.steps", *paths, *WINDOW_ARGUMENTS)

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == f"error: {paths[2]}: line 3: 'one' is not a number\n"


def test_cli_refuses_missing_file(tmp_path):
    paths = write_runs(tmp_path, DECREASING)
    paths[3].unlink()

    result = run_module("viomix.steps", *paths, *WINDOW_ARGUMENTS)

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == f"error: {paths[3]}: file not found\n"


def test_cli_refuses_three_files(tmp_path):
    paths = write_runs(tmp_path, DECREASING)[:3]

    result = run_module("viomix.steps", *paths, *WINDOW_ARGUMENTS)

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
