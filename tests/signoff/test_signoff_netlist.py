"""The strict netlist reader behind the LVS and extraction gates (no tools run)."""
from __future__ import annotations

import pytest

from iftrip.signoff.netlist import (NetlistError, combined_summary, flatten, parse_netlist,
                                    parse_value, physical_counts)


@pytest.mark.parametrize("text,value", [("0.5u", 0.5e-6), ("95f", 95e-15), ("1e-6", 1e-6),
                                        ("2meg", 2e6), ("0.17p", 0.17e-12), ("3", 3.0),
                                        ("1.5K", 1.5e3)])
def test_values(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "0.5x", "1e", "{w}", "0.5uu"])
def test_bad_values(text):
    with pytest.raises(NetlistError):
        parse_value(text)


HIER = """* hierarchy with m= on a call and on devices
.SUBCKT inv a y vdd vss
MN y a vss vss sg13_lv_nmos W=0.5u L=0.13u
MP y a vdd vdd sg13_lv_pmos W=1u
+ L=0.13u m=2
.ENDS inv
.SUBCKT top in out vdd vss c1 c2
X1 in mid vdd vss inv
X2 mid out vdd vss inv m=3
C1 c1 c2 cap_cmim w=8u l=8u m=2
.ENDS
"""


def test_flatten_honours_m():
    nl = parse_netlist(HIER)
    devs = flatten(nl, "top")
    assert len(devs) == 5
    assert physical_counts(devs) == {"sg13_lv_nmos": 4, "sg13_lv_pmos": 8, "cap_cmim": 2}
    s = combined_summary(devs)
    # X2 (m=3) is three parallel copies: KLayout combines them into one device per MOS
    assert s["sg13_lv_nmos"]["devices"] == 2
    assert s["sg13_lv_nmos"]["width"] == pytest.approx(0.5e-6 * 4)
    assert s["sg13_lv_pmos"]["width"] == pytest.approx(1e-6 * 8)
    assert s["cap_cmim"]["devices"] == 1 and s["cap_cmim"]["mult"] == 2


def test_parallel_lines_combine_like_m():
    a = flatten(parse_netlist(".SUBCKT t d g s b\nM1 d g s b sg13_lv_nmos W=1u L=0.13u m=2\n.ENDS\n"), "t")
    b = flatten(parse_netlist(".SUBCKT t d g s b\nM1 d g s b sg13_lv_nmos W=1u L=0.13u\n"
                              "M2 s g d b sg13_lv_nmos W=1u L=0.13u\n.ENDS\n"), "t")
    assert combined_summary(a) == combined_summary(b)


def test_different_l_not_combined():
    d = flatten(parse_netlist(".SUBCKT t d g s b\nM1 d g s b sg13_lv_nmos W=1u L=0.13u\n"
                              "M2 d g s b sg13_lv_nmos W=1u L=0.14u\n.ENDS\n"), "t")
    assert combined_summary(d)["sg13_lv_nmos"]["devices"] == 2


def test_fingers_counted_on_request():
    d = flatten(parse_netlist(".SUBCKT t d g s b\nM1 d g s b sg13_lv_nmos W=1u L=0.13u ng=2\n.ENDS\n"), "t")
    assert physical_counts(d) == {"sg13_lv_nmos": 1}
    assert physical_counts(d, count_fingers=True) == {"sg13_lv_nmos": 2}


def test_magic_style_lines():
    text = """* NGSPICE file created from x.ext
.subckt x A Y VSS VDD
X0 CT CB cap_cmim l=8.1u w=8.1u
X1 Y A VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
C0 A VDD 0.11396f
C13 CT VSS 1.06411f $ **FLOATING
.ends
"""
    nl = parse_netlist(text)
    sub = nl.subckt("x")
    assert sub.ports == ["A", "Y", "VSS", "VDD"]
    caps = [e for e in sub.elements if e.kind == "C" and e.model is None]
    assert [c.value for c in caps] == pytest.approx([0.11396e-15, 1.06411e-15])
    assert physical_counts(flatten(nl, "x")) == {"cap_cmim": 1, "sg13_lv_nmos": 1}


@pytest.mark.parametrize("text", [
    ".SUBCKT t a b\nM1 a b sg13_lv_nmos W=1u L=0.13u\n.ENDS\n",        # MOS with 2 nets
    ".SUBCKT t a b\nQ1 a b a npn13G2\n.ENDS\n",                         # unsupported element
    ".SUBCKT t a b\nC1 a b 0.1xf\n.ENDS\n",                             # garbled value
    ".SUBCKT t a b\nM1 a b a a sg13_lv_nmos W={w} L=0.13u\n.ENDS\n",    # expression
    ".SUBCKT t a b\nM1 a b a a sg13_lv_nmos W=1u L=0.13u\n",            # no .ENDS
    ".SUBCKT t a b\n.param w=1u\n.ENDS\n",                              # unsupported card
    "+ W=1u\n",                                                         # stray continuation
    ".SUBCKT t a a\n.ENDS\n",                                           # repeated port
    ".SUBCKT t a b\nX1 a b u\n.ENDS\n.SUBCKT u p\n.ENDS\n",             # wrong net count
])
def test_unreadable_netlists(text):
    with pytest.raises(NetlistError):
        flatten(parse_netlist(text), "t")


def test_missing_top_subckt():
    with pytest.raises(NetlistError):
        flatten(parse_netlist(".SUBCKT a x\n.ENDS\n"), "b")
