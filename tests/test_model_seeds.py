import math

import pytest

from test_polarity import write_polarity
from viomix import model_seeds
from viomix.twotone import intercepts

WINDOW = {"start": 50e-9, "stop": 250e-9}


def test_rows_and_worst_seed_rule():
    transistors = {1: 40.0, 2: 36.0, 3: 44.0, 4: 41.0}
    model = {1: 40.5, 2: 37.5, 3: 42.0, 4: 41.2}
    rows, figures, misses = model_seeds.compare(transistors, model, [1], [2, 3, 4])
    figures = dict(figures)
    assert rows[1] == (2, 36.0, 37.5, 1.5)
    assert misses == [2, 3]
    assert figures["iip2_worst_model_dbm"] == 37.5
    assert figures["worst_model_above_transistors_db"] == pytest.approx(1.5)
    assert figures["largest_check_difference_db"] == pytest.approx(2.0)
    assert figures["check_within"] == 1
    assert figures["fit_within"] == 1
    assert figures["check_seeds"] == 3


def test_worst_seeds_taken_in_either_order():
    one = {1: 36.0, 2: 45.0}
    other = {1: 45.0, 2: 35.0}
    assert dict(model_seeds.compare(one, other, [], [1, 2])[1])["worst_model_above_transistors_db"] == -1.0
    assert dict(model_seeds.compare(other, one, [], [1, 2])[1])["worst_model_above_transistors_db"] == 1.0


def test_fit_seeds_never_miss():
    rows, figures, misses = model_seeds.compare({1: 30.0, 2: 40.0}, {1: 35.0, 2: 40.2}, [1], [2])
    assert misses == []
    assert dict(figures)["fit_within"] == 0
    assert dict(figures)["largest_check_difference_db"] == pytest.approx(0.2)


@pytest.mark.parametrize("model, fit_seeds, check", [
    ({1: 40.0}, [], [1]),                 # a seed missing from the model
    ({1: 40.0, 2: 41.0}, [], [3]),        # a check seed in neither run
    ({1: 40.0, 2: 41.0}, [1], [1, 2]),    # a seed both fitted and checked
    ({1: 40.0, 2: 41.0}, [1], []),        # no check seed
])
def test_seeds_must_agree(model, fit_seeds, check):
    with pytest.raises(ValueError):
        model_seeds.compare({1: 40.0, 2: 41.0}, model, fit_seeds, check)


def test_seed_lists():
    assert model_seeds.seed_list("1-3,7") == [1, 2, 3, 7]
    for text in ("", "3-1", "one", "0-2"):
        with pytest.raises(ValueError):
            model_seeds.seed_list(text)


def test_missing_log_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(ValueError, match="command.log"):
        model_seeds.model_iip2(tmp_path, "tt", 1)


def test_model_log_needs_the_parts(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "command.log").write_text("iip2_dbm = 40.0\neven_uv = 50.0\n")
    with pytest.raises(ValueError, match="odd_uv"):
        model_seeds.model_iip2(tmp_path, "tt", 1)


def transistor_runs(folder, terms):
    """Seed k of both polarities, the minus runs under signoff's label for rfsign=-1."""
    for seed, (even, odd) in enumerate(terms, start=1):
        for sign, name in ((1, f"plus/tt_sample_{seed}"), (-1, f"minus/tt_rfsign_-1.0_sample_{seed}")):
            (folder / name).mkdir(parents=True)
            write_polarity(folder / name / "twotone.txt", sign, even=(even, 0.4), odd=(odd, 0.4))
    return folder / "plus", folder / "minus"


def test_transistors_taken_at_the_worse_polarity(tmp_path):
    # even and odd in phase: plus holds even + odd, minus even - odd
    plus, minus = transistor_runs(tmp_path, [(60e-6, 20e-6), (60e-6, -20e-6)])
    result, failed = model_seeds.transistor_iip2(plus, minus, "tt", "tt_rfsign_-1.0", 2, **WINDOW)
    assert failed == {}

    assert result[1]["even_uv"] == pytest.approx(60.0, rel=1e-3)
    assert result[1]["odd_uv"] == pytest.approx(20.0, rel=1e-3)
    # both seeds read 80 uV at their worse polarity, the plus run of seed 1 and the minus of seed 2
    assert result[1]["iip2_dbm"] == pytest.approx(result[2]["iip2_dbm"], abs=1e-4)
    better = dict(intercepts(plus / "tt_sample_2" / "twotone.txt", **WINDOW))["iip2_dbm"]
    assert better - result[2]["iip2_dbm"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_minus_runs_of_another_corner_are_refused(tmp_path):
    plus, minus = transistor_runs(tmp_path, [(60e-6, 20e-6)])
    with pytest.raises(ValueError, match="no ff sample"):
        model_seeds.transistor_iip2(plus, minus, "tt", "ff", 1, **WINDOW)


def test_failed_run_is_a_miss(tmp_path):
    plus, minus = transistor_runs(tmp_path, [(60e-6, 20e-6), (60e-6, 20e-6)])
    (minus / "tt_rfsign_-1.0_sample_2" / "twotone.txt").unlink()
    result, failed = model_seeds.transistor_iip2(plus, minus, "tt", "tt_rfsign_-1.0", 2, **WINDOW)
    assert list(result) == [1] and list(failed) == [2]

    transistors = {1: result[1]["iip2_dbm"]}
    rows, figures, misses = model_seeds.compare(transistors, {1: transistors[1], 2: 40.0}, [], [1, 2],
                                                failed=failed)
    assert misses == [2]
    assert dict(figures)["check_within"] == 1
    assert [row[0] for row in rows] == [1]
