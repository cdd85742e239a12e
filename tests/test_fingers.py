import pytest

from viomix.fingers import main, merge
from viomix.gain import spice_number

EXTRACTED = "tests/cases/fingers_extracted.spice"
SCHEMATIC = "tests/cases/fingers_schematic.spice"


def merged_devices(text):
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("xpair_"):
            params = dict(word.split("=") for word in words[6:])
            devices[words[0]] = (words[1:5], {key: spice_number(value) for key, value in params.items()})
    return devices


def test_fingers_merge_into_schematic_devices():
    text, fingers, devices, dummies = merge(EXTRACTED, SCHEMATIC, "top_cell")

    assert (fingers, devices, dummies) == (5, 2, 1)
    merged = merged_devices(text)
    nets, params = merged["xpair_xm1"]
    assert nets == ["ep", "gp", "vss", "vss"]
    assert params["w"] == pytest.approx(4e-6)
    assert params["ng"] == 2

    # X1 is drawn the other way round, so its source area is on ep
    assert params["ad"] == pytest.approx(1.36e-12)
    assert params["as"] == pytest.approx(0.76e-12)
    assert params["pd"] == pytest.approx(9.36e-6)
    assert merged["xpair_xm2"][1]["ad"] == pytest.approx(1.0e-12)


def test_other_elements_pass_unchanged():
    text, _, _, _ = merge(EXTRACTED, SCHEMATIC, "top_cell")

    assert "X5 ep vss vss npn13G2 Nx=1" in text.splitlines()
    assert "C0 ep vss 12.5f" in text.splitlines()
    assert "C1 gp gn 0.8f" in text.splitlines()
    assert "X4" not in text
    assert text.splitlines()[1] == ".subckt top_cell gp gn ep en vss"


@pytest.mark.parametrize("old, new, reason", [
    ("X3 en gn vss", "X3 en gp vss", "belongs to no schematic device"),
    ("X3 en gn vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u", "X3 en gn vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=4u",
     "has 6u of fingers, the schematic 4u"),
    ("X2 en gn vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.13u pre_layout=0\n", "", ""),
    ("w=2u l=0.13u pre_layout=0\nX1", "w=2u l=0.13u ng=2 pre_layout=0\nX1", "m or ng other than 1"),
    ("ad=0.68p pd=4.68u ", "", "has no ad"),
    ("X0 ep gp vss vss sg13_lv_nmos", "X0 ep gp vss sg13_lv_nmos", "four nets before its model"),
])
def test_garbled_extraction_fails(tmp_path, old, new, reason):
    text = open(EXTRACTED).read()
    assert old in text
    path = tmp_path / "extracted.spice"
    path.write_text(text.replace(old, new, 1))

    if not reason:
        # one finger of xm2 left: widths no longer add up
        reason = "has 2u of fingers, the schematic 4u"
    with pytest.raises(ValueError, match=reason):
        merge(path, SCHEMATIC, "top_cell")


def test_device_without_fingers_fails(tmp_path):
    text = open(EXTRACTED).read()
    for name in ("X2", "X3"):
        text = "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))
    path = tmp_path / "extracted.spice"
    path.write_text(text + "\n")

    with pytest.raises(ValueError, match="no fingers found for xpair_xm2"):
        merge(path, SCHEMATIC, "top_cell")


def test_cli_writes_the_netlist(tmp_path, capsys):
    output = tmp_path / "merged.spice"

    assert main([EXTRACTED, SCHEMATIC, str(output), "--cell", "top_cell"]) == 0
    assert "xpair_xm1" in output.read_text()
    assert "fingers = 5" in capsys.readouterr().out


def test_cli_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice"), SCHEMATIC, str(tmp_path / "out.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_parallel_schematic_devices_merge_into_the_first(tmp_path):
    text = open(SCHEMATIC).read().replace(
        "xm1 ep gp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1",
        "xm1 ep gp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"
        "xm3 vss gp ep vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(text)

    merged = merged_devices(merge(EXTRACTED, schematic, "top_cell")[0])

    assert sorted(merged) == ["xpair_xm1", "xpair_xm2"]
    assert merged["xpair_xm1"][1]["w"] == pytest.approx(4e-6)
