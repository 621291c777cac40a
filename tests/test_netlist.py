import pytest

from kahcds.netlist import NetlistError, merge_fingers, merged_netlist, spice_number

FINGERS = """* fingers
.subckt pair inp out tail vdd vss
X1 out inp tail tail sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=8u l=0.2u pre_layout=0
X2 tail inp out tail sg13_lv_pmos ad=5p pd=10u as=2p ps=6u w=8u l=0.2u pre_layout=0
X3 out inp tail tail sg13_lv_pmos ad=3p pd=7u as=1p ps=3u
+ w=8u l=0.2u pre_layout=0
X4 out inn tail tail sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=8u l=0.2u pre_layout=0
X5 out inp tail tail sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=4u l=0.2u pre_layout=0
X6 out bias vss vss sg13_lv_nmos w={2*wn} l=1u as=0 ad=0 ps=0 pd=0
C1 out vss 2f
.ends pair
.subckt copy out tail
X1 out inp tail tail sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=8u l=0.2u pre_layout=0
.ends copy
"""


def parameters(tokens):
    return dict(token.split("=", 1) for token in tokens[6:])


def test_spice_numbers():
    assert spice_number("0.204p") == pytest.approx(2.04e-13)
    assert spice_number("1.38334m") == pytest.approx(1.38334e-3)
    assert spice_number("66.49999f") == pytest.approx(6.649999e-14)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("1.5e-12") == pytest.approx(1.5e-12)
    for garbled in ("", "p1", "{w*2}", "1.2.3u"):
        with pytest.raises(NetlistError):
            spice_number(garbled)


def test_parallel_fingers_merge_with_their_junctions():
    merged = merge_fingers(FINGERS)
    lines = [line.split() for line in merged.splitlines()]
    pair = [tokens for tokens in lines if tokens and tokens[0] == "X1"][0]
    assert pair[1:6] == ["out", "inp", "tail", "tail", "sg13_lv_pmos"]
    found = parameters(pair)
    assert found["m"] == "3"
    # X2 is swapped, so its as=2p sits on out
    assert spice_number(found["ad"]) == pytest.approx((1 + 2 + 3) / 3 * 1e-12)
    assert spice_number(found["as"]) == pytest.approx((3 + 5 + 1) / 3 * 1e-12)
    assert spice_number(found["pd"]) == pytest.approx((4 + 6 + 7) / 3 * 1e-6)
    assert spice_number(found["ps"]) == pytest.approx((8 + 10 + 3) / 3 * 1e-6)
    assert found["w"] == "8u" and found["l"] == "0.2u"
    names = [tokens[0] for tokens in lines if tokens and tokens[0][:1] in "xX"]
    assert names.count("X2") == 0 and names.count("X3") == 0
    assert not any(tokens[0].startswith("+") for tokens in lines if tokens)


def test_unlike_fingers_and_other_lines_stay():
    merged = merge_fingers(FINGERS)
    assert "X6 out bias vss vss sg13_lv_nmos w={2*wn} l=1u as=0 ad=0 ps=0 pd=0" in merged
    assert "C1 out vss 2f" in merged
    lines = [line.split() for line in merged.splitlines()]
    for name in ("X4", "X5"):
        tokens = [tokens for tokens in lines if tokens and tokens[0] == name][0]
        assert "m" not in parameters(tokens)
    # the same finger in another subcircuit is its own device
    copy = merged.split(".subckt copy")[1]
    assert "X1 out inp tail tail sg13_lv_pmos" in copy and "m=" not in copy


def test_merged_copy_and_mismatch(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FINGERS)
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n")
    copy = merged_netlist(netlist, header, tmp_path / "work")
    assert copy != netlist and "m=3" in copy.read_text()
    header.write_text(".lib cornerMOSlv.lib mos_tt_mismatch\n")
    assert merged_netlist(netlist, header, tmp_path / "work") == netlist
    with pytest.raises(FileNotFoundError):
        merged_netlist(tmp_path / "missing.spice", header, tmp_path / "work")
