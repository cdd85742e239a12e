import pytest

from viomix import model_seeds


def test_rows_and_worst_seed_rule():
    transistors = {1: 40.0, 2: 36.0, 3: 44.0}
    model = {1: 40.5, 2: 37.5, 3: 42.0}
    rows, figures, misses = model_seeds.compare(transistors, model, [2, 3])
    figures = dict(figures)
    assert rows[1] == (2, 36.0, 37.5, 1.5)
    assert misses == [2, 3]
    assert figures["iip2_worst_model_dbm"] == 37.5
    assert figures["worst_model_above_transistors_db"] == pytest.approx(1.5)
    assert figures["largest_difference_db"] == pytest.approx(2.0)
    assert figures["check_misses"] == 2


def test_worst_seeds_taken_in_either_order():
    one = {1: 36.0, 2: 45.0}
    other = {1: 45.0, 2: 35.0}
    assert dict(model_seeds.compare(one, other, [1, 2])[1])["worst_model_above_transistors_db"] == -1.0
    assert dict(model_seeds.compare(other, one, [1, 2])[1])["worst_model_above_transistors_db"] == 1.0


def test_only_check_seeds_can_miss():
    rows, figures, misses = model_seeds.compare({1: 30.0, 2: 40.0}, {1: 35.0, 2: 40.2}, [2])
    assert misses == []
    assert dict(figures)["largest_difference_db"] == pytest.approx(0.2)


@pytest.mark.parametrize("model, check", [({1: 40.0}, [1]), ({1: 40.0, 2: 41.0}, [3])])
def test_seeds_must_agree(model, check):
    with pytest.raises(ValueError):
        model_seeds.compare({1: 40.0, 2: 41.0}, model, check)


def test_missing_log_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(ValueError, match="command.log"):
        model_seeds.model_iip2(tmp_path, "tt", 1)
