# ---------------------------------------------------------------------------
# tests/test_supplies.py   Sense-source split of the top level
# ---------------------------------------------------------------------------
import pytest

from sicora import supplies
from sicora.supplies import NetlistError

TOP = """\
* top
.subckt sicora a b vdd vss
xclkbuf  ck  a   vdd vss sg13g2_buf_4
xpump    ck  vb  vdd vss boost_pump
xdac     a b en
+        vb vdd vss cdac
xen1     en  ck  vdd vss sg13g2_dlygate4sd3_1
.ends sicora
.subckt other vdd
x1 n vdd boost_pump
.ends other
"""


def test_split_feeds_each_group_through_its_own_source():
    text, groups = supplies.split(TOP)
    assert groups == ["clock_buffers", "pump", "dac", "interface"]
    assert ".subckt sicora_split a b vdd vss" in text
    assert "xdac a b en vb vdd_dac vss cdac" in text
    assert "xen1 en ck vdd_interface vss sg13g2_dlygate4sd3_1" in text
    for group in groups:
        assert f"vsense_{group} vdd vdd_{group} 0" in text
    assert text.count("vsense_") == 4


def test_split_leaves_other_subcircuits_out():
    text, _ = supplies.split(TOP)
    assert "other" not in text
    assert text.strip().endswith(".ends sicora_split")


def test_split_refuses_an_unknown_block():
    with pytest.raises(NetlistError):
        supplies.split(TOP.replace("boost_pump\nxdac", "mystery_block\nxdac", 1))


def test_split_refuses_an_instance_off_the_supply():
    with pytest.raises(NetlistError):
        supplies.split(TOP.replace("xpump    ck  vb  vdd vss", "xpump    ck  vb  vss vss"))


def test_split_refuses_a_missing_or_unended_top():
    with pytest.raises(NetlistError):
        supplies.split(TOP, top="nokit_top")
    with pytest.raises(NetlistError):
        supplies.split(TOP.split(".ends sicora")[0])
