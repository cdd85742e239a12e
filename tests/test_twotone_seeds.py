import math

import pytest

from test_gain import run_module
from test_polarity import write_polarity
from test_twotone import write_quad_run, write_run
from viomix.twotone_seeds import collect, collect_polarities, sample_folders, worst

WINDOW = {"start": 50e-9, "stop": 250e-9}


def make_run(folder, im2_terms):
    """One sample folder a seed, seed k with a2 = im2_terms[k - 1]."""
    for seed, a2 in enumerate(im2_terms, start=1):
        (folder / f"tt_sample_{seed}").mkdir(parents=True)
        write_run(folder / f"tt_sample_{seed}" / "twotone.txt", a2=a2, a3=0)
    return folder


def test_worst_seed_is_the_largest_im2(tmp_path):
    folder = make_run(tmp_path / "twotone", [0.005, 0.02, 0.01])

    rows = collect(folder, "tt", 3, **WINDOW)
    figures = dict(worst(rows))

    # a2 0.2^2 over 0.2 V tones at -25 dBm: -25 + 20 log(0.2 / (0.04 a2))
    assert rows[1]["iip2_dbm"] == pytest.approx(35.0, abs=0.01)
    assert rows[2]["iip2_dbm"] == pytest.approx(22.96, abs=0.01)
    assert figures["iip2_worst_dbm"] == pytest.approx(22.96, abs=0.01)
    assert figures["im2_worst_uv"] == pytest.approx(800.0, rel=1e-6)
    assert figures["im2_rms_uv"] == pytest.approx(((200 ** 2 + 800 ** 2 + 400 ** 2) / 3) ** 0.5, rel=1e-6)
    assert "nominal" not in rows


def test_nominal_folder_is_kept_apart(tmp_path):
    folder = make_run(tmp_path / "twotone", [0.01, 0.01])
    (folder / "tt").mkdir()
    write_run(folder / "tt" / "twotone.txt", a2=0.1, a3=0)

    rows = collect(folder, "tt", 2, **WINDOW)

    assert rows["nominal"]["im2_uv"] == pytest.approx(4000.0, rel=1e-6)
    assert dict(worst(rows))["im2_worst_uv"] == pytest.approx(400.0, rel=1e-6)


def make_quad_run(folder, quad_runs):
    """One sample folder a seed with its run.sp, seed k with the quad settings quad_runs[k - 1]."""
    for seed, quad in enumerate(quad_runs, start=1):
        write_quad_run(folder / f"tt_sample_{seed}", **quad)
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_quad_worst_over_seeds(tmp_path, order):
    runs = [{"en": (1000e-6, 600e-6), "lobp": 1.2}, {"ep": (900e-6, 200e-6), "lobp": 1.4}][::order]
    folder = make_quad_run(tmp_path / "twotone", runs)

    rows = collect(folder, "tt", 2, **WINDOW, deck_name="run.sp")
    figures = dict(worst(rows))

    # 1000 less 600 uA on en of one seed; the other seed's highest base is 1.4 V over the same outputs
    assert figures["quad_ie_min_ua"] == pytest.approx(400.0, rel=1e-6)
    assert figures["quad_vbc_max_v"] == pytest.approx(1.4 - rows[1]["output_min_v"], abs=1e-9)


def test_quad_figures_wait_for_deck_name(tmp_path):
    folder = make_quad_run(tmp_path / "twotone", [{}, {}])

    figures = dict(worst(collect(folder, "tt", 2, **WINDOW)))

    assert "quad_ie_min_ua" not in figures


def test_missing_run_deck_is_refused(tmp_path):
    folder = make_quad_run(tmp_path / "twotone", [{}, {}])
    (folder / "tt_sample_2" / "run.sp").unlink()

    with pytest.raises(ValueError, match=r"tt_sample_2/run\.sp: no such netlist"):
        collect(folder, "tt", 2, **WINDOW, deck_name="run.sp")


def test_missing_seed_is_refused(tmp_path):
    folder = make_run(tmp_path / "twotone", [0.01, 0.01, 0.01])

    with pytest.raises(ValueError, match="no tt sample for seed 4, 5"):
        collect(folder, "tt", 5, **WINDOW)


def test_missing_wave_is_refused(tmp_path):
    folder = make_run(tmp_path / "twotone", [0.01, 0.01])
    (folder / "tt_sample_2" / "twotone.txt").unlink()

    with pytest.raises(ValueError, match=r"tt_sample_2/twotone\.txt: file not found"):
        collect(folder, "tt", 2, **WINDOW)


def test_cli_prints_table_and_worst(tmp_path):
    folder = make_run(tmp_path / "twotone", [0.005, 0.02])

    result = run_module("viomix.twotone_seeds", folder, "--samples", "2", "--start", "50n", "--stop", "250n")

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "| Seed | iip2_dbm | iip3_dbm | im2_uv | output_min_v |"
    assert lines[2].startswith("| 1 | 35.00 |")
    worst_line = [line for line in lines if line.startswith("iip2_worst_dbm = ")]
    assert len(worst_line) == 1
    assert float(worst_line[0].split(" = ")[1]) == pytest.approx(22.96, abs=0.01)


def test_cli_prints_quad_columns_with_deck(tmp_path):
    folder = make_quad_run(tmp_path / "twotone", [{}, {"ep": (1000e-6, 700e-6)}])

    result = run_module("viomix.twotone_seeds", folder, "--samples", "2", "--start", "50n",
                        "--stop", "250n", "--deck", "run.sp")

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == ("| Seed | iip2_dbm | iip3_dbm | im2_uv | output_min_v | quad_ie_min_ua "
                        "| quad_vbc_max_v |")
    assert lines[2].split(" | ")[5] == "550.0"
    assert lines[3].split(" | ")[5] == "300.0"
    assert "quad_ie_min_ua = 300.0000" in lines


def test_cli_refuses_absent_folder(tmp_path):
    result = run_module("viomix.twotone_seeds", tmp_path / "none", "--start", "50n", "--stop", "250n")

    assert result.returncode == 1
    assert result.stdout == ""
    assert "no such run folder" in result.stderr


# BOTH POLARITIES

def make_polarity_runs(folder, label, sign, terms):
    """Seed k at one polarity with the even and odd 5 MHz terms terms[k - 1], in signoff's --at naming."""
    for seed, (even, odd) in enumerate(terms, start=1):
        run = folder / f"{label}_sample_{seed}"
        run.mkdir(parents=True)
        write_polarity(run / "twotone.txt", sign, even=(even, 0.4), odd=(odd, 0.4))
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_polarity_seeds_take_the_worse_polarity(tmp_path, order):
    # seed 1 adds its parts at the plus polarity, seed 2 cancels there and adds at minus
    terms = [(60e-6, 20e-6), (30e-6, -50e-6)][::order]
    plus = make_polarity_runs(tmp_path / "plus", "tt", 1, terms)
    minus = make_polarity_runs(tmp_path / "minus", "tt_rfsign_-1.0", -1, terms)

    rows = collect_polarities(plus, minus, "tt", 2, **WINDOW)
    figures = dict(worst(rows))

    by_even = {round(row["even_uv"]): row for row in rows.values()}
    assert by_even[60]["iip2_dbm"] == pytest.approx(-25 + 20 * math.log10(0.2 / 80e-6), abs=0.01)
    assert by_even[30]["iip2_dbm"] == pytest.approx(-25 + 20 * math.log10(0.2 / 80e-6), abs=0.01)
    assert by_even[30]["iip2_plus_dbm"] == pytest.approx(-25 + 20 * math.log10(0.2 / 20e-6), abs=0.01)
    assert figures["even_worst_uv"] == pytest.approx(60.0, rel=1e-6)
    assert figures["odd_worst_uv"] == pytest.approx(50.0, rel=1e-6)
    assert figures["iip2_worst_dbm"] == pytest.approx(-25 + 20 * math.log10(0.2 / 80e-6), abs=0.01)
    assert figures["iip2_plus_worst_dbm"] == pytest.approx(-25 + 20 * math.log10(0.2 / 80e-6), abs=0.01)
    assert figures["iip2_minus_worst_dbm"] == pytest.approx(-25 + 20 * math.log10(0.2 / 80e-6), abs=0.01)


def test_polarity_seed_missing_at_minus_is_refused(tmp_path):
    plus = make_polarity_runs(tmp_path / "plus", "tt", 1, [(60e-6, 20e-6)] * 3)
    minus = make_polarity_runs(tmp_path / "minus", "tt_rfsign_-1.0", -1, [(60e-6, 20e-6)] * 2)

    with pytest.raises(ValueError, match="no tt sample for seed 3"):
        collect_polarities(plus, minus, "tt", 3, **WINDOW)


def test_samples_of_two_runs_are_refused(tmp_path):
    folder = make_polarity_runs(tmp_path / "plus", "tt", 1, [(60e-6, 20e-6)])
    make_polarity_runs(folder, "tt_att1_0.0", 1, [(60e-6, 20e-6)])

    with pytest.raises(ValueError, match="samples of several runs at tt"):
        sample_folders(folder, "tt", 1)


def test_cli_prints_polarity_columns(tmp_path):
    plus = make_polarity_runs(tmp_path / "plus", "tt", 1, [(60e-6, 20e-6)])
    minus = make_polarity_runs(tmp_path / "minus", "tt_rfsign_-1.0", -1, [(60e-6, 20e-6)])

    result = run_module("viomix.twotone_seeds", plus, "--minus", minus, "--samples", "1",
                        "--start", "50n", "--stop", "250n")

    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("| Seed | iip2_plus_dbm | iip2_minus_dbm | iip2_dbm |")
    assert "odd_worst_uv = 20.0000" in result.stdout
