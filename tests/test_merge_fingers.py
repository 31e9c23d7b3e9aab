import pytest

from tools import merge_fingers

NETLIST = """* extracted
.subckt cell a b g VSS
X0 a g b VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 b g a VSS sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=0.5u pre_layout=0
X2 a g b VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=0
X4 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=0
C0 a VSS 1f
.ends
"""


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_swapped_fingers_keep_each_nets_junctions():
    text, merged = merge_fingers.merge(NETLIST)
    assert merged == 2
    first = line_of(text, "X0")
    # a carries X0's drain (1p, 4u) and X1's source (5p, 10u); b carries 2p + 3p and 6u + 8u
    assert "ad=6e-12 pd=1.4e-05 as=5e-12 ps=1.4e-05 w=4e-06 l=0.5u ng=2" in first
    assert "X1 " not in text
    assert "w=1u" in line_of(text, "X2")      # another width stays apart
    assert "ng=2" in line_of(text, "X3") and "X4 " not in text
    assert "C0 a VSS 1f" in text


def test_multi_finger_or_garbled_input_fails():
    with pytest.raises(merge_fingers.BadInput):
        merge_fingers.merge(NETLIST.replace("w=1u l=0.5u pre_layout=0\nX3", "w=1u l=0.5u ng=2\nX3"))
    with pytest.raises(merge_fingers.BadInput):
        merge_fingers.merge(NETLIST.replace("ad=3p", "ad=3q"))
    with pytest.raises(merge_fingers.BadInput):
        merge_fingers.merge(NETLIST.replace(" as=5p", ""))
