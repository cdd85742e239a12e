import pytest

from viomix import blockrun, model_bench

HEADER = "* tt\n.lib /kit/models.lib mos_tt\n.temp 27\n.param vdd=1.5\n"


def test_compose_puts_the_run_header_and_cells_in_place_of_viomix_top(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    deck = tmp_path / "deck.sp"
    deck.write_text("* a bench\n\n.include ../spice/viomix_top.spice\n.param vdd=1.5\nv1 a 0 1\n.end\n")
    text = blockrun.compose(deck, header, tmp_path / "cells.spice").splitlines()
    assert text[0] == "* a bench"
    assert text[2] == ".lib /kit/models.lib mos_tt"
    assert f".include {tmp_path / 'cells.spice'}" in text
    assert any(line.startswith(".subckt viomix_top") for line in text)
    assert ".include ../spice/viomix_top.spice" not in text
    assert text[-2:] == [".param vdd=1.5", ".end"]


@pytest.mark.parametrize("body", ["v1 a 0 1\n.end\n",
                                  ".include ../spice/viomix_top.spice\nv1 a 0 1\n"])
def test_compose_refuses_a_deck_without_its_include_or_end(tmp_path, body):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    deck = tmp_path / "deck.sp"
    deck.write_text("* a bench\n" + body)
    with pytest.raises(blockrun.SimulationError):
        blockrun.compose(deck, header, tmp_path / "cells.spice")


def test_simulate_needs_signoff_spice_init(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(blockrun.SimulationError, match="SPICE_USERINIT_DIR"):
        blockrun.simulate(tmp_path / "deck.sp", tmp_path, tmp_path / "h", tmp_path / "n")


def test_model_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["nominal"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
