import math

import numpy as np
import pytest

from micobal.post import settle_time


def test_exponential_settles_at_known_time():
    time = np.linspace(0, 3e-6, 30001)
    tau = 50e-9
    values = 1.0 - np.exp(-time / tau)
    expected = tau * math.log(100)          # within 1% of the final value
    assert settle_time(time, values, 1.0, "relative", 0.01) == pytest.approx(expected, rel=1e-3)


def test_absolute_band_on_a_falling_voltage():
    time = np.linspace(0, 1e-6, 10001)
    values = 0.9 + 0.1 * np.exp(-time / 100e-9)      # 2 mV band: 100 ns * ln(50)
    assert settle_time(time, values, 0.9, "absolute", 2e-3) == pytest.approx(100e-9 * math.log(50), rel=1e-3)


def test_late_excursion_counts():
    time = np.linspace(0, 1e-6, 1001)
    values = np.ones_like(time)
    values[700] = 1.5
    assert settle_time(time, values, 1.0, "relative", 0.01) == pytest.approx(time[701])


def test_never_settled_gives_none():
    time = np.linspace(0, 1e-6, 101)
    assert settle_time(time, np.zeros_like(time), 1.0, "relative", 0.01) is None
