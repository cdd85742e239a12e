import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from viomix.noise import BOLTZMANN, main, noise_figures, read_noise, read_transfer
from conftest import printed_figures
from viomix.rawfile import read_raw, read_single_plot

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

RF = 2.141e9
IF = 1e6
PREFIXES = ["xrf.", "xcore.xgm.", "xcore.xboost."]
SOURCE_NOISE = 2 * 4 * BOLTZMANN * 290 * 100  # V^2/Hz at the source EMF

# A frozen state with |H| = 4, |Z(f_RF)| = 50 Ohm and |Z(f_IF)| = 1 kOhm
TRANSFER = complex(2.4, 3.2)
RF_IMPEDANCE = complex(30, -40)
IF_IMPEDANCE = complex(600, 800)
CONVERSION = (2 / math.pi) * 4 * 1000 / 50
COMMON_MODE = complex(0.3, 0.1)

RF_DEVICES = ("n.xrf.xr1.nr1", "n.xcore.xgm.xm1.nsg13_lv_nmos", "n.xcore.xgm.xm2.nsg13_lv_nmos",
              "n.xcore.xboost.xm1.nsg13_hv_pmos")
BASEBAND_DEVICES = ("q.xcore.xquad.xq1.qnpn13g2", "n.xcore.xload.xm1.nsg13_hv_pmos",
                    "r.xcmfb.rcm", "n.xbias.xd.nsg13_hv_nmos", "r1")
COMPONENTS = {
    "nr1": ("body 1/f noise", "body thermal noise", "end 1 parasitic shot noise"),
    "qnpn13g2": ("1overfbe", "ib", "ic"),
    "rcm": ("1overf", "thermal"),
    "r1": ("1overf", "thermal"),
}
MOS_COMPONENTS = ("flicker", "flicker", "idid", "igig")  # the kit's PSP names flicker twice


# SYNTHETIC RAW FILES

def raw_text(title, plotname, names, values, is_complex):
    """One plot in the layout that ngspice writes with filetype=ascii."""
    kinds = {"frequency": "frequency"}
    lines = [f"Title: {title}", "Date: Wed Dec 23 04:02:16  2026",
             "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
             f"Plotname: {plotname}", f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    default_kind = "voltage" if is_complex else "voltage-density"
    lines += [f"\t{index}\t{name}\t{kinds.get(name, default_kind)}" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, value in enumerate(values):
        text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
        lines.append(f" 0\t{text}" if index == 0 else f"\t{text}")
    return "\n".join(lines) + "\n\n"


def write_ac(path, frequency, differential, title="* noise bench"):
    values = [complex(frequency), COMMON_MODE + differential / 2, COMMON_MODE - differential / 2]
    path.write_text(raw_text(title, "AC Analysis", ["frequency", "v(ifp)", "v(ifn)"], values, True))


def generators(device, density):
    """The total of one device and components whose powers add up to it."""
    components = COMPONENTS.get(device.rsplit(".", 1)[-1], MOS_COMPONENTS)
    shares = [0.6, 0.8] if len(components) == 2 else [0.0, 0.6, 0.8] + [0.0] * (len(components) - 3)
    return [(f"onoise_{device}", density)] + [(f"onoise_{device}_{component}", share * density)
                                              for component, share in zip(components, shares)]


def write_noise(path, frequency, densities, title="* noise bench", spectrum=None, changes=None):
    pairs = []
    for device in RF_DEVICES + BASEBAND_DEVICES:
        pairs += generators(device, densities.get(device, 0.0))
    pairs = [(name, (changes or {}).get(name, value)) for name, value in pairs]
    total = math.sqrt(sum(density ** 2 for density in densities.values()))
    names = ["frequency", "inoise_spectrum"] + [name for name, _ in pairs] + ["onoise_spectrum"]
    values = ([frequency, total / 4] + [value for _, value in pairs]
              + [total if spectrum is None else spectrum])
    path.write_text(raw_text(title, "Noise Spectral Density Curves", names, values, False))


def write_state(folder, state, rf_densities=None, if_densities=None, title="* noise bench",
                stray=True, frequencies=None):
    """Six files of one frozen state.

    With stray set, each noise run also carries noise of the devices that it
    is not read for (baseband at f_RF, RF-side flicker at f_IF), which the
    estimate must leave out.
    """
    rf_densities = dict(rf_densities or {})
    if_densities = dict(if_densities or {})
    if stray:
        for device in BASEBAND_DEVICES:
            rf_densities.setdefault(device, 3e-6)
        for device in RF_DEVICES:
            if_densities.setdefault(device, 5e-6)
    frequency = dict({"rf_gain": RF, "rf_noise": RF, "if_noise": IF, "rf_probe": RF, "if_probe": IF},
                     **(frequencies or {}))

    write_ac(folder / f"rf_gain_{state}.raw", frequency["rf_gain"], TRANSFER, title)
    write_noise(folder / f"rf_noise_{state}.raw", frequency["rf_noise"], rf_densities, title)
    write_noise(folder / f"if_noise_{state}.raw", frequency["if_noise"], if_densities, title)
    write_ac(folder / f"rf_probe_{state}.raw", frequency["rf_probe"], RF_IMPEDANCE, title)
    write_ac(folder / f"if_probe_{state}.raw", frequency["if_probe"], IF_IMPEDANCE, title)
    return folder


def write_bench(folder, **state):
    for name in ("a", "b"):
        write_state(folder, name, **state)
    return folder


def rf_density(excess):
    """Density of one RF-side device at the output that adds excess times the source noise."""
    return math.sqrt(excess * SOURCE_NOISE) * abs(TRANSFER) / (math.pi / 2)


def baseband_density(excess):
    return math.sqrt(excess * SOURCE_NOISE) * CONVERSION


def figures_of(folder, prefixes=PREFIXES, **options):
    return dict(noise_figures(folder, prefixes, **options))


def run_module(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "viomix.noise", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def run_main(capsys, *arguments):
    """The command line in this process, as exit status, stdout and stderr."""
    try:
        status = main([str(argument) for argument in arguments])
    except SystemExit as exit:
        status = exit.code
    captured = capsys.readouterr()
    return subprocess.CompletedProcess(arguments, status, captured.out, captured.err)


# KNOWN ANSWERS

def test_source_alone(tmp_path):
    figures = figures_of(write_bench(tmp_path))

    assert figures["nf_dsb_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["conversion_gain_db"] == pytest.approx(20 * math.log10(CONVERSION), abs=1e-6)
    assert figures["rf_side_share_pct"] == 0.0
    assert figures["baseband_share_pct"] == 0.0


def test_one_rf_side_device(tmp_path):
    # (pi/2)^2 left out gives 1.48 dB, a single sideband of source noise 4.77 dB
    folder = write_bench(tmp_path, rf_densities={"n.xcore.xgm.xm1.nsg13_lv_nmos": rf_density(1.0)})

    figures = figures_of(folder)

    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert figures["nf_a_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert figures["rf_side_share_pct"] == pytest.approx(100.0, abs=1e-6)


def test_one_baseband_device(tmp_path):
    # swapped probes would read G_c 400 times too small, 2/pi left out gives 1.48 dB
    folder = write_bench(tmp_path, if_densities={"q.xcore.xquad.xq1.qnpn13g2": baseband_density(1.0)})

    figures = figures_of(folder)

    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert figures["baseband_share_pct"] == pytest.approx(100.0, abs=1e-6)


def test_sides_add_up(tmp_path):
    rf_densities = {"n.xrf.xr1.nr1": rf_density(0.25), "n.xcore.xgm.xm2.nsg13_lv_nmos": rf_density(0.5),
                    "n.xcore.xboost.xm1.nsg13_hv_pmos": rf_density(0.25)}
    if_densities = {"n.xcore.xload.xm1.nsg13_hv_pmos": baseband_density(2.0),
                    "r.xcmfb.rcm": baseband_density(0.5), "r1": baseband_density(0.5)}
    folder = write_bench(tmp_path, rf_densities=rf_densities, if_densities=if_densities)

    figures = figures_of(folder)

    # 20 log10 of F would read 13.98 dB
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(5), abs=1e-4)
    assert figures["conversion_gain_db"] == pytest.approx(20 * math.log10(CONVERSION), abs=1e-6)
    assert figures["rf_side_share_pct"] == pytest.approx(25.0, abs=1e-6)
    assert figures["baseband_share_pct"] == pytest.approx(75.0, abs=1e-6)


def test_stray_noise_is_left_out(tmp_path):
    densities = {"rf_densities": {"n.xcore.xgm.xm1.nsg13_lv_nmos": rf_density(1.0)},
                 "if_densities": {"r.xcmfb.rcm": baseband_density(1.0)}}
    for folder in ("clean", "stray"):
        (tmp_path / folder).mkdir()
    clean = figures_of(write_bench(tmp_path / "clean", stray=False, **densities))
    stray = figures_of(write_bench(tmp_path / "stray", stray=True, **densities))

    assert clean["nf_dsb_db"] == pytest.approx(10 * math.log10(3), abs=1e-4)
    assert stray == pytest.approx(clean, abs=1e-9)


def test_source_reference_is_290_kelvin(tmp_path):
    densities = {"n.xcore.xgm.xm1.nsg13_lv_nmos": rf_density(1.0)}
    results = {}
    for celsius in (27, 85):
        folder = tmp_path / f"temp{celsius}"
        folder.mkdir()
        write_bench(folder, rf_densities=densities, title=f"* noise bench at {celsius} c")
        results[celsius] = figures_of(folder)

    # a source at the circuit temperature would read 2.93 dB at 27 C and 2.58 dB at 85 C
    assert results[85] == results[27]
    assert results[85]["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    hot_source = figures_of(tmp_path / "temp85", source_temperature=358.15)
    assert hot_source["nf_dsb_db"] == pytest.approx(10 * math.log10(1 + 290 / 358.15), abs=1e-4)


@pytest.mark.parametrize("worse", ["a", "b"])
def test_state_average(tmp_path, worse):
    device = "n.xcore.xgm.xm1.nsg13_lv_nmos"
    for state in ("a", "b"):
        excess = 3.0 if state == worse else 1.0
        write_state(tmp_path, state, rf_densities={device: rf_density(excess)})

    figures = figures_of(tmp_path)

    # F is averaged, not the figure in dB (which would give 4.52 dB)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(3), abs=1e-4)
    assert figures[f"nf_{worse}_db"] == pytest.approx(10 * math.log10(4), abs=1e-4)
    better = "b" if worse == "a" else "a"
    assert figures[f"nf_{better}_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)


def test_source_resistance_option(tmp_path):
    folder = write_bench(tmp_path, rf_densities={"n.xcore.xgm.xm1.nsg13_lv_nmos": rf_density(1.0)})

    figures = figures_of(folder, source_resistance=200.0)

    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-4)


# RAW FILE READER

def test_reader_keeps_names_with_spaces_and_twins(tmp_path):
    path = tmp_path / "noise.raw"
    write_noise(path, RF, {"n.xrf.xr1.nr1": 2e-9})

    plot = read_single_plot(path, "Noise Spectral Density Curves")
    frequency, totals = read_noise(path)

    assert "onoise_n.xrf.xr1.nr1_body thermal noise" in plot.names
    assert plot.names.count("onoise_n.xcore.xgm.xm1.nsg13_lv_nmos_flicker") == 2
    assert frequency == RF
    assert totals["xrf.xr1.nr1"] == pytest.approx(2e-9, rel=1e-12)
    assert set(totals) == {"xrf.xr1.nr1", "xcore.xgm.xm1.nsg13_lv_nmos", "xcore.xgm.xm2.nsg13_lv_nmos",
                           "xcore.xboost.xm1.nsg13_hv_pmos", "xcore.xquad.xq1.qnpn13g2",
                           "xcore.xload.xm1.nsg13_hv_pmos", "xcmfb.rcm", "xbias.xd.nsg13_hv_nmos", "r1"}


def test_reader_takes_complex_points_and_plots(tmp_path):
    path = tmp_path / "two.raw"
    write_ac(path, RF, TRANSFER)
    first = path.read_text()
    path.write_text(first + first.replace("2.141000000000000e+09", "1.000000000000000e+06"))

    plots = read_raw(path)

    assert [plot.vector("frequency")[0].real for plot in plots] == [RF, IF]
    assert plots[0].vector("ifp")[0] - plots[0].vector("v(ifn)")[0] == pytest.approx(TRANSFER)
    with pytest.raises(ValueError, match="2 plots, one expected"):
        read_single_plot(path, "AC Analysis")


def test_reader_wants_the_right_plot(tmp_path):
    path = tmp_path / "rf_gain_a.raw"
    write_noise(path, RF, {})

    with pytest.raises(ValueError, match="'AC Analysis' expected"):
        read_single_plot(path, "AC Analysis")


# COMMAND LINE

def test_cli_prints_figures(tmp_path):
    folder = write_bench(tmp_path, rf_densities={"n.xcore.xgm.xm1.nsg13_lv_nmos": rf_density(1.0)})

    result = run_module(folder, "--rf-side", *PREFIXES, "--rs", "100", "--t0", "290")

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = printed_figures(result.stdout)
    assert list(figures) == ["nf_dsb_db", "nf_a_db", "nf_b_db", "conversion_gain_db",
                             "rf_side_share_pct", "baseband_share_pct"]
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)


def test_cli_exits_1_on_error(tmp_path):
    folder = write_bench(tmp_path)
    (folder / "rf_gain_b.raw").unlink()

    result = run_module(folder, "--rf-side", *PREFIXES)

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == f"error: {folder / 'rf_gain_b.raw'}: file not found\n"


# FAILURES

def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def truncate(path):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-4]))


def make_binary(path):
    path.write_bytes(path.read_bytes().replace(b"Values:", b"Binary:") + b"\x00\x9a\xff")


@pytest.mark.parametrize("spoil, reason", [
    (lambda folder: (folder / "if_probe_b.raw").unlink(), "if_probe_b.raw: file not found"),
    (lambda folder: replace_in(folder / "rf_gain_a.raw", "e+09,0", "e+09;0"), "is not a complex number"),
    (lambda folder: truncate(folder / "rf_noise_b.raw"), "file ends in point 0"),
    (lambda folder: replace_in(folder / "if_noise_a.raw", "No. Variables: ", "No. Variables: 1"),
     "is not variable"),
    (lambda folder: make_binary(folder / "rf_probe_a.raw"), "not an ascii raw file"),
    (lambda folder: replace_in(folder / "if_noise_a.raw", "Values:", "Values:\nspurious"),
     "does not start point 0"),
], ids=["missing", "not a number", "truncated", "variable count", "binary", "garbled"])
def test_cli_refuses_bad_file(capsys, tmp_path, spoil, reason):
    folder = write_bench(tmp_path)
    spoil(folder)

    result = run_main(capsys, folder, "--rf-side", *PREFIXES)

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
    assert reason in result.stderr


def test_cli_refuses_prefix_without_device(capsys, tmp_path):
    folder = write_bench(tmp_path)

    result = run_main(capsys, folder, "--rf-side", "xrf.", "xcore.xgm.", "xcore.xtail.")

    assert result.returncode == 1
    assert result.stdout == ""
    assert "no device matches the RF-side prefix 'xcore.xtail.'" in result.stderr


@pytest.mark.parametrize("name, value", [
    ("onoise_n.xcore.xload.xm1.nsg13_hv_pmos_idid", -1e-9),
    ("onoise_n.xcore.xgm.xm2.nsg13_lv_nmos", -1e-9),
    ("onoise_q.xcore.xquad.xq1.qnpn13g2", float("nan")),
    ("onoise_spectrum", float("nan")),
])
def test_cli_refuses_bad_density(capsys, tmp_path, name, value):
    write_bench(tmp_path)
    write_noise(tmp_path / "if_noise_b.raw", IF, {}, changes={name: value},
                spectrum=value if name == "onoise_spectrum" else None)

    result = run_main(capsys, tmp_path, "--rf-side", *PREFIXES)

    assert result.returncode == 1
    assert result.stdout == ""
    assert f"if_noise_b.raw: {name} is " in result.stderr
    assert "a density must be a number >= 0" in result.stderr


@pytest.mark.parametrize("error, refused", [(0.005, False), (0.02, True), (-0.02, True)])
def test_total_must_match_spectrum(capsys, tmp_path, error, refused):
    write_bench(tmp_path)
    density = baseband_density(1.0)
    write_noise(tmp_path / "if_noise_a.raw", IF, {"r.xcmfb.rcm": density},
                spectrum=density * (1 + error))

    result = run_main(capsys, tmp_path, "--rf-side", *PREFIXES)

    if refused:
        assert result.returncode == 1
        assert "if_noise_a.raw: device totals add up to" in result.stderr
    else:
        assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("run, frequency, reason", [
    ("rf_noise", 2.14e9, "rf_noise_b.raw: run at 2.14e+09 Hz, but rf_gain_b.raw at 2.141e+09 Hz"),
    ("if_noise", 10e6, "if_noise_b.raw: run at 10000000 Hz, but if_probe_b.raw at 1000000 Hz"),
    ("rf_probe", 2.142e9, "rf_probe_b.raw: run at 2.142e+09 Hz"),
])
def test_cli_refuses_runs_at_other_frequencies(capsys, tmp_path, run, frequency, reason):
    write_state(tmp_path, "a")
    write_state(tmp_path, "b", frequencies={run: frequency})

    result = run_main(capsys, tmp_path, "--rf-side", *PREFIXES)

    assert result.returncode == 1
    assert reason in result.stderr


def test_cli_refuses_zero_transfer(capsys, tmp_path):
    write_bench(tmp_path)
    write_ac(tmp_path / "rf_gain_a.raw", RF, 0j)

    result = run_main(capsys, tmp_path, "--rf-side", *PREFIXES)

    assert result.returncode == 1
    assert "a finite nonzero value is needed" in result.stderr


@pytest.mark.parametrize("arguments, reason", [
    ([], "one of the arguments --rf-side --deck is required"),
    (["--deck", "tests/cases/noise_sides.sp"], "--deck needs --rf-nets and --output-nets"),
    (["--rf-side"], "expected at least one argument"),
    (["--rf-side", "xrf.", "--rs", "100 Ohm"], "is not a number"),
    (["--rf-side", "xrf.", "--t0", "-1"], "both must be positive"),
])
def test_cli_refuses_bad_arguments(capsys, tmp_path, arguments, reason):
    write_bench(tmp_path)

    result = run_main(capsys, tmp_path, *arguments)

    assert result.returncode == 1
    assert result.stdout == ""
    assert reason in result.stderr


# NET SPLIT

SIDES_DECK = ROOT / "tests" / "cases" / "noise_sides.sp"
NET_ARGUMENTS = ("--deck", SIDES_DECK, "--rf-nets", "gp", "gn", "xcore.ep", "xcore.en",
                 "--output-nets", "ifp", "ifn")


def test_net_split_equals_prefix_split(tmp_path):
    # the stray runs put every device at both frequencies, so a wrong side moves the figure
    rf_densities = {"n.xrf.xr1.nr1": rf_density(0.25), "n.xcore.xgm.xm2.nsg13_lv_nmos": rf_density(0.5),
                    "n.xcore.xboost.xm1.nsg13_hv_pmos": rf_density(0.25)}
    if_densities = {"q.xcore.xquad.xq1.qnpn13g2": baseband_density(0.5),
                    "n.xcore.xload.xm1.nsg13_hv_pmos": baseband_density(0.25)}
    folder = write_bench(tmp_path, rf_densities=rf_densities, if_densities=if_densities)

    by_prefix = printed_figures(run_module(folder, "--rf-side", *PREFIXES).stdout)
    result = run_module(folder, *NET_ARGUMENTS)

    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout) == by_prefix
    assert by_prefix["nf_dsb_db"] == pytest.approx(10 * math.log10(2.75), abs=1e-4)


def test_net_split_refuses_generator_without_device(capsys, tmp_path):
    folder = write_bench(tmp_path)
    deck = tmp_path / "short.sp"
    deck.write_text(SIDES_DECK.read_text().replace("xm1 ep vbp vdd vb sg13_hv_pmos w=320u l=2u ng=16\n", ""))

    result = run_main(capsys, folder, "--deck", deck, *NET_ARGUMENTS[2:])

    assert result.returncode == 1
    assert "'xcore.xboost.xm1.nsg13_hv_pmos' belongs to no device of the netlist" in result.stderr


def test_net_split_refuses_unknown_net(capsys, tmp_path):
    folder = write_bench(tmp_path)

    result = run_main(capsys, folder, "--deck", SIDES_DECK, "--rf-nets", "xcore.emitter",
                      "--output-nets", "ifp")

    assert result.returncode == 1
    assert "no device touches net 'xcore.emitter'" in result.stderr


# NGSPICE CASES

def test_gm_only_deck_matches_hand_value(tmp_path, run_ngspice):
    bench = tmp_path / "bench"
    device = tmp_path / "device"
    bench.mkdir()
    device.mkdir()
    run_ngspice(CASES / "noise_gm_only.sp", bench)
    run_ngspice(CASES / "noise_gm_device.sp", device)

    # one device at the same bias, drain current read across 1 Ohm
    transconductance = read_single_plot(device / "device_op.raw", "Operating Point").vector("gm")[0]
    drain_noise = read_single_plot(device / "device_noise.raw", "Noise Spectral Density Curves") \
        .vector("onoise_n.xm1.nsg13_lv_nmos")[0] ** 2
    assert 5e-3 < transconductance < 50e-3
    assert drain_noise > 0

    # two drains, each read through the gate at gm and folded by (pi/2)^2
    referred = (math.pi / 2) ** 2 * 2 * drain_noise / transconductance ** 2
    hand_figure = 10 * math.log10(1 + referred / SOURCE_NOISE)
    hand_gain = 20 * math.log10((2 / math.pi) * transconductance * 1e3)

    # the quad copies must really swap between the states
    _, transfer_a = read_transfer(bench / "rf_gain_a.raw")
    _, transfer_b = read_transfer(bench / "rf_gain_b.raw")
    assert transfer_b == pytest.approx(-transfer_a, rel=1e-6)

    figures = figures_of(bench, ["xcore.xgm."])

    assert figures["nf_dsb_db"] == pytest.approx(hand_figure, abs=0.1)
    assert figures["nf_a_db"] == pytest.approx(figures["nf_b_db"], abs=0.01)
    assert figures["conversion_gain_db"] == pytest.approx(hand_gain, abs=0.1)
    assert figures["rf_side_share_pct"] == pytest.approx(100.0, abs=1e-6)

    # gm flicker at f_IF would dominate if it were read
    _, if_totals = read_noise(bench / "if_noise_a.raw")
    flicker = sum(density ** 2 for density in if_totals.values()) / (10 ** (hand_gain / 20)) ** 2
    assert flicker > 10 * SOURCE_NOISE


def test_kit_generator_names(tmp_path, run_ngspice):
    run_ngspice(CASES / "noise_names.sp", tmp_path)

    frequency, totals = read_noise(tmp_path / "noise_names.raw")

    assert frequency == IF
    assert set(totals) == {"xstage.xm1.nsg13_lv_nmos", "xstage.xr1.nr1", "xstage.xq1.qnpn13g2",
                           "xstage.xq1.rsub", "xstage.xq1.rt", "rload"}
    assert all(np.isfinite(list(totals.values())))
    assert totals["xstage.xr1.nr1"] > 0 and totals["rload"] > 0
