import re

import pytest

from conftest import CASES, ROOT
from flatten import flatten, schematic_text
from micobal import frontend, netlist, noise_estimate
from micobal.search import drain_difference, sense_units
from micobal.ngspice import SimulationError
from micobal.power_down import stressed_devices
from micobal.replica_loop import split_net

PROBE = re.compile(r"\bx1\.(?:(xcore)\.)?(\w+)\)")


def cells(core_text):
    """The cells as signoff hands them to a command bench, with the core in either form."""
    return "\n".join([(ROOT / "ip" / "lna.spice").read_text(), (ROOT / "ip" / "coil.spice").read_text(),
                      (ROOT / "ip" / "bias.spice").read_text(), core_text])


@pytest.fixture(scope="module")
def schematic():
    return cells(schematic_text())


@pytest.fixture(scope="module")
def flat():
    return cells(flatten(schematic_text()))


def by_name(text, group):
    return {d.path for d in frontend.devices(text) if re.fullmatch(rf"x1\.xcore\.xgm\.{group}\d+", d.path)}


# trim search: MN and MM by their nets

def test_sense_units_are_the_schematic_mn_and_mm(schematic):
    units = sense_units(schematic)
    assert {d.path for d in units["mn"]} == by_name(schematic, "xmn")
    assert {d.path for d in units["mm"]} == by_name(schematic, "xmm")


def test_sense_units_of_the_flat_core_either_way_round(schematic, flat):
    expected = sense_units(schematic)
    units = sense_units(flat)
    for group, net in (("mn", frontend.SA_NET), ("mm", frontend.SB_NET)):
        assert len(units[group]) == len(expected[group])
        assert any(d.source == net for d in units[group])
        assert any(d.drain == net for d in units[group])
        assert all(re.fullmatch(r"x1\.xcore\.x\d+", d.path) for d in units[group])


def test_sense_units_of_a_small_extraction():
    units = sense_units(cells((CASES / "flat_sense.spice").read_text()))
    assert [d.path for d in units["mn"]] == ["x1.xcore.x0", "x1.xcore.x1"]
    assert [d.path for d in units["mm"]] == ["x1.xcore.x3", "x1.xcore.x4", "x1.xcore.x5"]
    assert netlist.channel_current(units["mn"][1]) == "@n.x1.xcore.x1.nsg13_lv_nmos[ids]"


def test_core_without_a_unit_on_sb_fails():
    text = (CASES / "flat_sense.spice").read_text()
    kept = "\n".join(line for line in text.splitlines() if not re.match(r"(X[345]|\+)", line))
    with pytest.raises(SimulationError):
        sense_units(cells(kept))


def test_device_from_sa_to_sb_fails():
    text = (CASES / "flat_sense.spice").read_text().replace("X2 sa VSS sa", "X2 sa VSS sb")
    with pytest.raises(SimulationError):
        sense_units(cells(text))


def test_core_without_ends_fails():
    text = (CASES / "flat_sense.spice").read_text().replace(".ends core", "")
    with pytest.raises(ValueError):
        sense_units(cells(text))


def test_drain_difference_in_both_orders():
    vectors = {"mn": ["a", "b"], "mm": ["c", "d"]}
    currents = {"a": 300e-6, "b": 310e-6, "c": 298e-6, "d": 305e-6}
    assert drain_difference(currents, vectors) == pytest.approx(7e-6)
    turned = {"mn": vectors["mm"], "mm": vectors["mn"]}
    assert drain_difference(currents, turned) == pytest.approx(-7e-6)


# replica loop, gate stress and the other benches

def test_loop_breaks_at_the_same_devices(schematic, flat):
    on_vbp = [d for d in frontend.devices(schematic) if "x1.xcore.vbp" in (d.drain, d.source)]
    _, cell, moved = split_net(schematic)
    assert (cell, moved) == ("gm", len(on_vbp))
    _, cell, moved = split_net(flat)
    assert (cell, moved) == ("core", len(on_vbp))


def test_gate_stress_sees_every_core_device(schematic, flat):
    assert len(stressed_devices(flat)) == len(stressed_devices(schematic)) > 100


# benches that probe the top level with the trim loop rather than the front-end's
LOOP_BENCHES = ("trim_loop.py", "loop_plot.py")


def probe_nets(loop=False):
    if loop:
        texts = [(ROOT / "micobal" / name).read_text() for name in LOOP_BENCHES]
    else:
        texts = [path.read_text() for path in (ROOT / "benches").glob("*.sp")]
        texts += [path.read_text() for path in (ROOT / "micobal").glob("*.py") if path.name not in LOOP_BENCHES]
    found = set()
    for text in texts:
        found.update(PROBE.findall(text))
    return sorted(found)


def level_nets(text, cell):
    ports, body = netlist.subcircuits(text)[cell]
    nets = set(ports)
    for line in body:
        words = [w for w in line.split()[1:] if "=" not in w]
        nets.update(w.lower() for w in words[:-1])
    return nets


def test_probes_name_nets_of_the_core_and_the_top_level(flat):
    probes = probe_nets()
    assert ("xcore", "gp") in probes and ("", "sa") in probes and ("", "vdda") in probes
    core = {"schematic": level_nets(schematic_text(), "core"), "flat": level_nets(flat, "core")}
    top = level_nets(frontend.TOP_LEVEL.read_text(), "frontend")
    for level, net in probes:
        if level:
            assert net in core["schematic"] and net in core["flat"], net
        else:
            assert net in top, net


def test_loop_probes_name_nets_of_the_top_level_with_the_loop():
    probes = probe_nets(loop=True)
    assert ("", "az") in probes
    top = level_nets((ROOT / "ip" / "micobal.spice").read_text(), "micobal")
    for level, net in probes:
        assert not level and net in top, net


@pytest.mark.parametrize("deck", ["noise", "gm_ac.sp"])
def test_schematic_blocks_of_a_deck_are_defined_beside_a_flat_core(flat, deck):
    text = noise_estimate.CIRCUIT if deck == "noise" else (ROOT / "benches" / deck).read_text()
    included = [ROOT / "ip" / name for name in re.findall(r"ip/(\w+\.spice)", text)]
    library = netlist.subcircuits(flat + "\n".join(path.read_text() for path in included))
    used = {line.split()[-1].lower() for line in netlist.logical_lines(text)
            if line[0] in "xX" and "=" not in line.split()[-1]}
    assert used and used <= set(library), used - set(library)


# netlists that signoff hands over by an include

def test_included_core_is_read(tmp_path):
    (tmp_path / "core").mkdir()
    (tmp_path / "core" / "core.spice").write_text((CASES / "flat_sense.spice").read_text())
    top = tmp_path / "cells.spice"
    # signoff inlines the LNA's coil, so the only include left is the core's
    top.write_text(cells('.include "core/core.spice"').replace(".include coil.spice", ""))
    units = sense_units(netlist.read(top))
    assert len(units["mn"]) == 2 and len(units["mm"]) == 3


def test_missing_include_fails(tmp_path):
    top = tmp_path / "cells.spice"
    top.write_text(cells(".include absent.spice"))
    with pytest.raises(ValueError):
        netlist.read(top)


def test_flat_copy_keeps_junctions_with_the_terminals():
    line = next(line for line in flatten(schematic_text()).splitlines()
                if line.split()[1] == "sa" and "ng=2" in line)
    assert "as=4.75e-13" in line and "ad=8.5e-13" in line
