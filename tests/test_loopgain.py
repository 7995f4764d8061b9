import math
import shutil

import numpy as np
import pytest

from conftest import CASES
from micobal import loopgain
from micobal.ngspice import Session

GM, R1, C1, A, RO, RL = 1e-3, 10e3, 10e-12, 5.0, 1e3, 2e3


def expected(frequency):
    return GM * A * R1 / (1 + 2j * math.pi * frequency * R1 * C1) * RL / (RO + RL)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    shutil.copy(CASES / "known_loop.cir", folder)
    sweep = "ac dec 20 1meg 10g"
    with Session(folder) as session:
        session.source("known_loop.cir")
        session.command(sweep)
        session.command("let tv = -v(x)/v(y)")
        session.command("wrdata voltage.txt tv")
        session.command("alter @vprobe[acmag] = 0")
        session.command("alter @iinj[acmag] = 1")
        session.command(sweep)
        session.command("let iy = -i(vprobe)")
        session.command("let ti = (1 - iy)/iy")
        session.command("wrdata current.txt ti")
    voltage = np.loadtxt(folder / "voltage.txt")
    current = np.loadtxt(folder / "current.txt")
    frequency = voltage[:, 0]
    t_voltage = voltage[:, 1] + 1j * voltage[:, 2]
    t_current = current[:, 1] + 1j * current[:, 2]
    return frequency, loopgain.middlebrook(t_voltage, t_current)


def test_double_injection_matches_the_known_loop(measured):
    frequency, loop = measured
    assert np.allclose(loop, expected(frequency), rtol=1e-3)


def test_phase_margin_of_a_one_pole_loop(measured):
    frequency, loop = measured
    margin, unity = loopgain.phase_margin(frequency, loop)
    dc = GM * A * R1 * RL / (RO + RL)
    pole = 1 / (2 * math.pi * R1 * C1)
    assert unity == pytest.approx(pole * math.sqrt(dc ** 2 - 1), rel=0.02)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(dc ** 2 - 1))), abs=0.5)


def test_phase_margin_of_two_poles_in_both_orders():
    frequency = np.logspace(5, 11, 600)
    fast, slow = 1e9, 1e6
    for first, second in ((fast, slow), (slow, fast)):
        loop = 1000 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
        margin, unity = loopgain.phase_margin(frequency, loop)
        exact = 180 - math.degrees(math.atan(unity / fast) + math.atan(unity / slow))
        assert margin == pytest.approx(exact, abs=0.5)
        assert 1e8 < unity < 1e9


def test_loop_below_one_at_the_start_is_refused():
    with pytest.raises(ValueError):
        loopgain.phase_margin([1e6, 1e7], [0.5, 0.1])
