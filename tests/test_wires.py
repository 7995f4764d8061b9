import pytest

from conftest import CASES
from micobal.wires import WireError, farads, net_capacitance, pair_figures


def test_known_pair_capacitances():
    figures = pair_figures(net_capacitance((CASES / "wires_core.spice").read_text()))
    assert figures["ta_ff"] == pytest.approx(12.0)
    assert figures["tb_ff"] == pytest.approx(12.5)
    assert figures["ta_tb_diff_ff"] == pytest.approx(0.5)
    assert figures["gp_gn_diff_ff"] == pytest.approx(0.0)
    assert figures["ifp_ff"] == pytest.approx(22.0)
    assert figures["ifp_ifn_diff_ff"] == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [("10f", "13f"), ("13f", "10f")])
def test_difference_in_both_orders(first, second):
    text = f".subckt core A\nC1 ta 0 {first}\nC2 tb 0 {second}\nC3 gp 0 1f\nC4 gn 0 1f\nC5 ifp 0 1f\nC6 ifn 0 1f\n.ends core\n"
    assert pair_figures(net_capacitance(text))["ta_tb_diff_ff"] == pytest.approx(3.0)


def test_units():
    assert farads("1.5e-15") == pytest.approx(1.5e-15)
    assert farads("2f") == pytest.approx(2e-15)
    assert farads("2fF") == pytest.approx(2e-15)
    assert farads("0.1p") == pytest.approx(1e-13)


def test_garbled_value_fails():
    with pytest.raises(WireError):
        net_capacitance(".subckt core A\nC1 ta 0 lots\n.ends core\n")


def test_schematic_without_capacitors_fails():
    with pytest.raises(WireError):
        net_capacitance(".subckt core A\nX1 ta gp ifp 0 sg13_lv_nmos w=1u l=0.13u\n.ends core\n")


def test_missing_net_fails():
    totals = net_capacitance(".subckt core A\nC1 ta 0 1f\n.ends core\n")
    with pytest.raises(WireError):
        pair_figures(totals)


def test_missing_cell_fails():
    with pytest.raises(WireError):
        net_capacitance(".subckt other A\nC1 ta 0 1f\n.ends other\n")
