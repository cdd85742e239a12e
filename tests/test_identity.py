import math

import pytest

from viomix import identity

TOP = """
 VBIC: Vertical Bipolar Inter-Company Model
     device q.xdut.xbias.xq1a.qnp q.xdut.xcore.x421.qnp q.xdut.xcore.x420.qnp
      model xdut.xbias.xq1a:npn13 xdut.xcore.x421:npn13 xdut.xcore.x420:npn13
       area              0.818931              0.994689              0.987711
"""

BLOCKS = """
     device q.xbias.xq1a.qnpn13g2 q.xcore.x421.qnpn13g2 q.xcore.x420.qnpn13g2
      model xbias.xq1a:npn13g2_nx xcore.x421:npn13g2_nx xcore.x420:npn13g2_nx
       area              0.818931              {area}              0.987711
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_same_draws_give_no_difference(tmp_path):
    top = write(tmp_path, "top.log", TOP)
    blocks = write(tmp_path, "blocks.log", BLOCKS.format(area="0.994689"))
    differences = identity.vbe_differences(top, blocks)
    assert [key for key, _ in differences] == ["xcore.x420", "xcore.x421"]
    assert all(value == 0 for _, value in differences)


def test_another_area_moves_vbe_by_its_log(tmp_path):
    top = write(tmp_path, "top.log", TOP)
    blocks = write(tmp_path, "blocks.log", BLOCKS.format(area="1.989378"))
    differences = dict(identity.vbe_differences(top, blocks))
    assert differences["xcore.x421"] == pytest.approx(identity.THERMAL_VOLTAGE * math.log(2))
    reverse = dict(identity.vbe_differences(blocks, top))
    assert reverse["xcore.x421"] == pytest.approx(-identity.THERMAL_VOLTAGE * math.log(2))


def test_a_missing_device_fails(tmp_path):
    top = write(tmp_path, "top.log", TOP)
    blocks = write(tmp_path, "blocks.log", BLOCKS.replace("q.xcore.x420.qnpn13g2", "q.xcore.x499.qnpn13g2")
                   .format(area="0.994689"))
    with pytest.raises(ValueError, match="different devices"):
        identity.vbe_differences(top, blocks)


@pytest.mark.parametrize("text", ["no table here\n",
                                  "     device q.xcore.x1.q q.xcore.x2.q\n       area 1.0\n"])
def test_a_garbled_log_fails(tmp_path, text):
    with pytest.raises(ValueError):
        identity.areas(write(tmp_path, "bad.log", text))
