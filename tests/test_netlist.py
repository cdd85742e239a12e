import pytest

from viomix.netlist import devices, owner, side_devices

CASE = "tests/cases/netlist_sides.sp"


def test_devices_are_flattened_with_their_nets():
    leaves = devices(CASE)
    assert leaves["xcore.xstage.xgm"] == {"xcore.drain", "gp", "0"}
    assert leaves["xcore.xstage.rload"] == {"ifp", "xcore.drain"}
    assert leaves["xcore.xboost"] == {"xcore.drain", "xcore.bias", "xcore.vdd"}
    assert leaves["xcore.c1"] == {"ifp", "0"}
    assert "xnot" not in leaves


def test_side_leaves_out_devices_on_the_outputs():
    rf_side = side_devices(CASE, ["gp", "xcore.drain"], ["ifp"])
    assert rf_side == {"xcore.xstage.xgm", "xcore.xboost", "xfeed"}


def test_generator_names_find_their_device():
    leaves = devices(CASE)
    assert owner("xcore.xstage.xgm.nsg13_lv_nmos", leaves) == "xcore.xstage.xgm"
    assert owner("xcore.xboost", leaves) == "xcore.xboost"
    assert owner("xcore.xother.xm1", leaves) is None


def test_unknown_net_fails():
    with pytest.raises(ValueError, match="no device touches net 'xcore.ep'"):
        side_devices(CASE, ["xcore.ep"], ["ifp"])


@pytest.mark.parametrize("text, reason", [
    ("xa a b sub\n.subckt sub p\nr1 p 0 1k\n", "is not closed"),
    ("xa a b sub\n.subckt sub p\nr1 p 0 1k\n.ends\n", "gives 2 nets to sub"),
    ("w1 a b c\n", "does not know"),
    ("r1 a\n", "fewer than 2 nets"),
    ("+ r1 a b 1k\n", "continuation line opens"),
])
def test_garbled_netlist_fails(tmp_path, text, reason):
    deck = tmp_path / "deck.sp"
    deck.write_text("garbled deck\n" + text)
    with pytest.raises(ValueError, match=reason):
        devices(deck)


def test_title_line_is_no_element(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("conversion gain bench\nr1 a 0 1k\n")
    assert devices(deck) == {"r1": {"a", "0"}}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no such netlist"):
        devices(tmp_path / "absent.sp")
