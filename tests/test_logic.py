import re

import pytest

from conftest import CASES
from micobal import logic

CELLS = {"sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_fill_2"}


def connections(wrapper_text):
    return re.findall(r"\.(\\\S+ |\w+)\(([^()]*)\)", wrapper_text)


def test_blasted_ports_map_to_buses():
    found = logic.ports(logic.module_text((CASES / "trimloop_blasted.v").read_text(), "trimloop"))
    assert found[("t", 2)] == ("input", "\\t[2] ", None)
    assert found[("trim", 0)] == ("output", "\\trim[0] ", None)
    assert found[("VDD", None)][0] == "inout"

    pairs = connections(logic.wrapper(found))
    assert ("\\q[3] ", "q[3]") in pairs
    assert ("clk", "clk") in pairs
    assert ("VDD", "supply_high") in pairs and ("VSS", "supply_low") in pairs
    assert ("\\cq[1] ", "cq[1]") in pairs
    assert len(pairs) == 28 + 2


def test_bused_ports_connect_whole():
    found = logic.ports(logic.module_text((CASES / "trimloop_bused.v").read_text(), "trimloop"))
    assert {found[("t", bit)] for bit in range(4)} == {("input", "t", bit) for bit in range(4)}

    pairs = connections(logic.wrapper(found))
    assert ("trim", "trim") in pairs and ("t", "t") in pairs
    assert len(pairs) == 16


def test_missing_port_fails():
    text = (CASES / "trimloop_bused.v").read_text().replace(" output lat;\n", "")
    with pytest.raises(logic.BenchError, match="no port lat"):
        logic.wrapper(logic.ports(logic.module_text(text, "trimloop")))


def test_narrow_bus_fails():
    text = (CASES / "trimloop_bused.v").read_text().replace("output [3:0] q;", "output [2:0] q;")
    with pytest.raises(logic.BenchError, match="port q"):
        logic.wrapper(logic.ports(logic.module_text(text, "trimloop")))


def test_supplies_and_empty_cells_leave_the_netlist():
    prepared = logic.prepared_netlist((CASES / "trimloop_blasted.v").read_text(), CELLS)
    assert ".VDD" not in prepared and ".VSS" not in prepared
    assert "sg13g2_tapcell" not in prepared
    assert "sg13g2_fill_2 FILLER_0_0 ()" in prepared
    assert re.search(r"sg13g2_inv_1 _100_ \(\s*\.A\(en\),\s*\.Y\(_000_\)\s*\)", prepared)
    assert "\\state[0]$_buf_  (.A(_000_), .X(done))" in prepared


def test_connected_cell_without_model_fails():
    text = (CASES / "trimloop_blasted.v").read_text()
    with pytest.raises(logic.BenchError, match="sg13g2_buf_1"):
        logic.prepared_netlist(text, CELLS - {"sg13g2_buf_1"})
