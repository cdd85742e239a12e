import re
from pathlib import Path

import pytest

from conftest import kit_models
from viomix.noise import noise_figures, read_noise, rf_side_devices

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "noise.sp"
RF_INPUT = ROOT / "build" / "xschem" / "rf_input.spice"
PREFIXES = ["xrf.", "xcore.xgm.", "xcore.xboost."]
RF_NETS = ["gp", "gn", "xcore.ep", "xcore.en"]
OUTPUT_NETS = ["ifp", "ifn"]


def bench_deck(folder, rf_input=None):
    """The noise bench at tt on the built netlists; a given rf_input comes first, so ngspice keeps it."""
    if not RF_INPUT.is_file():
        pytest.fail(f"{RF_INPUT} is missing: run make netlists first")
    body = BENCH.read_text()
    body = body.replace(".include ../spice/", f".include {ROOT}/spice/")
    title, rest = body.split("\n", 1)
    lines = [title, kit_models(), ".option method=gear reltol=1e-4 abstol=1e-13", ".temp 27"]
    if rf_input:
        lines.append(rf_input)
    deck = folder / "noise.sp"
    deck.write_text("\n".join(lines) + "\n" + rest)
    return deck


def scaled_bias_resistors(factor):
    text = RF_INPUT.read_text()
    scaled, count = re.subn(r"(?m)^(XR\d+ .* rppd .*\bl=)(\S+)",
                            lambda match: f"{match[1]}{float(match[2]) * factor:g}", text)
    assert count == 2, "rf_input should have two bias resistors"
    return scaled


def test_bias_resistor_barely_moves_noise_figure(tmp_path, run_ngspice):
    plain, scaled = tmp_path / "plain", tmp_path / "scaled"
    plain.mkdir()
    scaled.mkdir()
    run_ngspice(bench_deck(plain), plain)
    run_ngspice(bench_deck(scaled, scaled_bias_resistors(10)), scaled)

    # the scaled resistor must really be the one simulated
    _, plain_totals = read_noise(plain / "rf_noise_a.raw")
    _, scaled_totals = read_noise(scaled / "rf_noise_a.raw")
    assert scaled_totals["xrf.xr1.nr1"] != pytest.approx(plain_totals["xrf.xr1.nr1"], rel=0.05)

    before = dict(noise_figures(plain, PREFIXES))["nf_dsb_db"]
    after = dict(noise_figures(scaled, PREFIXES))["nf_dsb_db"]

    # the bench's own split by nets gives the same figure as the prefixes
    sides = rf_side_devices(plain / "noise.sp", RF_NETS, OUTPUT_NETS)
    assert dict(noise_figures(plain, rf_devices=sides))["nf_dsb_db"] == pytest.approx(before, abs=1e-6)
    assert abs(after - before) < 0.2
