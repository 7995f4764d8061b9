import pytest

from conftest import CASES
from micobal import netlist
from micobal.replica_loop import split_net
from micobal.ngspice import SimulationError


@pytest.fixture
def library():
    return netlist.subcircuits((CASES / "hierarchy.spice").read_text())


def test_devices_carry_flattened_net_names(library):
    found = {d.path: d for d in netlist.devices(library, "top", "x1", ["in", "out", "vdd", "0"])}
    assert sorted(found) == ["x1.xfirst.xn1", "x1.xfirst.xn2", "x1.xp1", "x1.xsecond.xn1", "x1.xsecond.xn2"]
    first = found["x1.xfirst.xn1"]
    assert (first.drain, first.gate, first.source, first.bulk) == ("x1.mid", "in", "x1.xfirst.tail", "0")
    second = found["x1.xsecond.xn2"]
    assert (second.drain, second.gate, second.source) == ("vdd", "x1.vb", "x1.xsecond.tail")
    assert found["x1.xp1"].model == "sg13_lv_pmos"


def test_port_count_mismatch_is_refused(library):
    with pytest.raises(ValueError):
        netlist.devices(library, "top", "x1", ["in", "out", "vdd"])


def test_unterminated_subcircuit_is_refused():
    with pytest.raises(ValueError):
        netlist.subcircuits(".subckt broken a b\nR1 a b 1k\n")


def test_split_moves_only_the_drains_on_vbp():
    text, cell, moved = split_net((CASES / "hierarchy.spice").read_text())
    assert (cell, moved) == ("gm", 2)
    lines = text.splitlines()
    assert "XS2 vbp_amp FP ST VSS sg13_lv_nmos w=4u l=1u ng=1" in lines
    assert "XMP1 FP VBP VDDA VDDA sg13_lv_pmos w=7u l=0.13u ng=2" in lines
    assert "XCM VBP FPR cap_cmim w=30u l=30u" in lines
    assert "Vloop_probe vbp vbp_amp dc 0 ac 1" in lines


def test_split_without_a_drain_on_vbp_fails():
    with pytest.raises(SimulationError):
        split_net(".subckt gm RF TA TB FP VBP VCAS IBN IBP VDDA VSS\nXCM VBP FPR cap_cmim w=3u l=3u\n.ends gm\n")


def test_split_of_a_flat_core_moves_either_diffusion():
    text, cell, moved = split_net((CASES / "flat_core.spice").read_text())
    assert (cell, moved) == ("core", 2)
    lines = text.splitlines()
    assert "X0 vbp_amp fp st VSS sg13_lv_nmos w=4u l=1u" in lines
    assert "X1 VDDA offp vbp_amp VDDA sg13_lv_pmos w=1u l=0.13u" in lines
    assert "X2 fp vbp VDDA VDDA sg13_lv_pmos w=7u l=0.13u ng=2" in lines
    assert "C0 vbp VSS 12.5f" in lines
