import pytest

from heist_tag.extraction import array_loads, net_wiring, wiring_ff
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


def test_net_wiring_counts_a_coupling_capacitor_at_both_nets():
    wiring = net_wiring(NETLIST, "ht_array")
    assert wiring["mml_0"] == pytest.approx(5.0)
    assert wiring["A"] == pytest.approx(3.0)
    assert wiring["VGND"] == pytest.approx(9.0)


def array_text(mml=None):
    nets = [f"{kind}_{row}" for row in range(18) for kind in ("mml", "sml0", "sml1")] + [f"FML{row}" for row in range(18)]
    nets += [f"{line}{bit}" for line in ("SL", "SLB") for bit in range(16)]
    values = {net: 1.0 for net in nets}
    values.update(mml or {})
    body = [f"C{index} {net} VGND {value}f" for index, (net, value) in enumerate(values.items())]
    return "\n".join([".subckt ht_array VGND"] + body + [".ends"])


@pytest.mark.parametrize("worst", ["mml_2", "mml_13"])
def test_array_loads_take_the_largest_word_for_the_critical_row(worst):
    rows, columns = array_loads(array_text({worst: 4.0, "mml_16": 9.0}))
    assert rows["crit"]["mml"] == pytest.approx(4.0)
    assert rows["repa"]["mml"] == pytest.approx(9.0)
    assert rows["repb"]["mml"] == pytest.approx(1.0)
    assert columns["slb15"] == pytest.approx(1.0)


def test_array_loads_fail_without_a_replica_net():
    text = "\n".join(line for line in array_text().splitlines() if " FML17 " not in line)
    with pytest.raises(MeasureError):
        array_loads(text)
