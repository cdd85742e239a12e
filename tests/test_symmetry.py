import re

import pytest

from viomix.symmetry import (PAIRS, coupling_differences, fold_floating, input_lo_differences, main,
                             pair_imbalances, read_capacitors)

CORE = "tests/cases/symmetry_core.spice"
MISSING = "tests/cases/symmetry_missing.spice"
GARBLED = "tests/cases/symmetry_garbled.spice"
FLOATING = "tests/cases/symmetry_floating.spice"
INPUT_LO = "tests/cases/symmetry_input_lo.spice"
TOP = "tests/cases/symmetry_top.spice"


def figures(capsys):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}


def swapped_copy(source, folder):
    """The same netlist with P and N exchanged on every paired net."""
    swap = {}
    for _, positive, negative in PAIRS:
        swap[positive], swap[negative] = negative, positive
    lines = []
    for line in open(source).read().splitlines():
        lines.append(" ".join(swap.get(word, word) for word in line.split(" ")))
    path = folder / "swapped.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_pair_totals_and_imbalance():
    rows = {name: (positive, negative, percent)
            for name, positive, negative, percent in pair_imbalances(read_capacitors(CORE, "mixer_core")[0])}

    # the other cell's 1 pF on outp stays out, and the continued line counts
    assert rows["out"][0] == pytest.approx(106e-15)
    assert rows["out"][1] == pytest.approx(105e-15)
    assert rows["out"][2] == pytest.approx(100 * 1 / 105.5)
    assert rows["e"][2] == pytest.approx(100 * 2 / 12)
    assert rows["lob"][2] == pytest.approx(100 * 2 / 27)
    assert rows["g"][2] == pytest.approx(0)
    assert rows["step3"][2] == pytest.approx(100 * 2 / 11)


def test_mirror_of_each_coupling():
    rows = coupling_differences(read_capacitors(CORE, "mixer_core")[0])
    by_nets = {frozenset(row[0]) | frozenset(row[2]): row for row in rows}

    # en-outp has no mirror at all, lobp-lobn is its own mirror
    worst = rows[0]
    assert {frozenset(worst[0]), frozenset(worst[2])} == {frozenset({"en", "outp"}), frozenset({"ep", "outn"})}
    assert worst[4] == pytest.approx(4e-15)
    assert by_nets[frozenset({"lobp", "lobn", "outp", "outn"})][4] == pytest.approx(2e-15)
    assert by_nets[frozenset({"xgain_step3p", "xgain_step3n", "att3_n"})][4] == pytest.approx(2e-15)
    assert frozenset({"lobp", "lobn"}) not in [frozenset(row[0]) for row in rows]


@pytest.mark.parametrize("swap", [False, True])
def test_worst_figures_in_both_orders(swap, tmp_path, capsys):
    netlist = swapped_copy(CORE, tmp_path) if swap else CORE

    assert main([str(netlist)]) == 0
    printed = figures(capsys)
    assert printed["symmetry_pair_worst_pct"] == pytest.approx(100 * 0.5 / 2.25, abs=1e-3)
    assert printed["symmetry_step1_pct"] == pytest.approx(100 * 0.5 / 2.25, abs=1e-3)
    assert printed["symmetry_lob_pct"] == pytest.approx(100 * 2 / 27, abs=1e-3)
    assert printed["symmetry_step2_pct"] == 0
    assert printed["symmetry_coupling_worst_ff"] == pytest.approx(4.0, abs=1e-3)
    assert len(printed) == len(PAIRS) + 3


def test_missing_net_fails(capsys):
    assert main([MISSING]) == 1
    assert "lobn" in capsys.readouterr().err


def test_garbled_line_fails(capsys):
    assert main([GARBLED]) == 1
    assert ":10:" in capsys.readouterr().err


def test_paired_net_on_no_device_fails(tmp_path, capsys):
    netlist = tmp_path / "cut.spice"
    netlist.write_text(open(FLOATING).read().replace("X1 gp gn ep en", "X1 gp gn ep"))

    assert main([str(netlist)]) == 1
    assert "reach no device: en" in capsys.readouterr().err


def test_missing_file_and_cell_fail(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice")]) == 1
    assert main([CORE, "--cell", "viomix_top"]) == 1
    assert "no subcircuit viomix_top" in capsys.readouterr().err
    assert main([CORE, "--cell", "switch_quad"]) == 1
    assert "no pairs known for cell switch_quad" in capsys.readouterr().err


def test_whole_ip_pairs(capsys):
    assert main([TOP, "--cell", "viomix_top"]) == 0
    result = figures(capsys)

    # ifp carries 1.02 fF against 1.00 fF on ifn, and rfp couples 0.05 fF to vbn without a mirror
    assert result["symmetry_if_pct"] == pytest.approx(1.98, abs=0.01)
    assert result["symmetry_rf_pct"] == pytest.approx(4.88, abs=0.01)
    assert result["symmetry_pair_worst_pct"] == pytest.approx(result["symmetry_rf_pct"])
    assert result["symmetry_coupling_worst_ff"] == pytest.approx(0.05)
    assert result["symmetry_input_lo_worst_ff"] == pytest.approx(0.0)


def test_floating_pieces_fold_into_their_neighbours(capsys):
    capacitors, floating = read_capacitors(FLOATING, "mixer_core")
    assert floating == {"net_left", "net_right"}

    folded = fold_floating(capacitors, floating)
    assert folded[frozenset({"outp", "vss"})] == pytest.approx(11e-15)
    assert not any("net_left" in nets for nets in folded)

    assert main([FLOATING]) == 0
    printed = figures(capsys)
    assert printed["symmetry_out_pct"] == pytest.approx(100 * 1 / 11.5, abs=1e-3)
    assert printed["symmetry_coupling_worst_ff"] == pytest.approx(1.0, abs=1e-4)


def test_emitter_beside_one_lo_bus():
    capacitors = read_capacitors(INPUT_LO, "mixer_core")[0]

    rows = input_lo_differences(capacitors)

    # the full exchange finds nothing, while each emitter sees 2.5 fF more of one base
    assert not [row for row in coupling_differences(capacitors) if row[4] > 0 and "gp" not in row[0]]
    assert [row[0] for row in rows[:2]] == ["ep", "en"]
    assert rows[0][3] == pytest.approx(2.5e-15)
    assert rows[1][3] == pytest.approx(2.5e-15)
    assert rows[2] == ("gp", pytest.approx(0.2e-15), 0.0, pytest.approx(0.2e-15))


@pytest.mark.parametrize("swap", [False, True])
def test_input_lo_worst_in_both_orders(swap, tmp_path):
    text = open(INPUT_LO).read().replace("C5 gp lobp 0.2f", "C5 gp lobp 3.2f")
    if swap:
        text = text.replace("gp lobp", "gp lobn")
    netlist = tmp_path / "case.spice"
    netlist.write_text(text)

    rows = input_lo_differences(read_capacitors(netlist, "mixer_core")[0])

    assert rows[0][0] == "gp"
    assert rows[0][3] == pytest.approx(3.2e-15)


def test_input_lo_without_lo_net_fails(tmp_path):
    netlist = tmp_path / "case.spice"
    netlist.write_text(open(INPUT_LO).read().replace("lobn", "vss"))

    with pytest.raises(ValueError, match="no capacitance on lobn"):
        input_lo_differences(read_capacitors(netlist, "mixer_core")[0])
