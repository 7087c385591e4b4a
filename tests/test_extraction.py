import pytest

from heist_tag.extraction import wiring_ff
from heist_tag.measure import MeasureError

NETLIST = """* extracted
.subckt ht_array A mml_0 VGND
X0 mml_0 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Cw0 mml_0 VGND 2e-15
Cw1 A mml_0 3f
Cw2 mml_01 VGND 7e-15
.ends ht_array
.subckt other mml_0 VGND
Cw0 mml_0 VGND 11e-15
.ends other
"""


def test_sums_only_the_net_inside_its_subckt():
    assert wiring_ff(NETLIST, "ht_array", "mml_0") == pytest.approx(5.0)


def test_units_and_both_terminals():
    text = ".subckt top n VGND\nC1 VGND n 1.5e-15\nC2 n x 500a\n.ends\n"
    assert wiring_ff(text, "top", "n") == pytest.approx(2.0)


def test_missing_net_fails():
    with pytest.raises(MeasureError):
        wiring_ff(NETLIST, "ht_array", "sml0_0")


def test_missing_subckt_fails():
    with pytest.raises(MeasureError):
        wiring_ff(NETLIST, "ht_spine", "mml_0")


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        wiring_ff(".subckt top n VGND\nC1 n VGND two_fF\n.ends\n", "top", "n")
