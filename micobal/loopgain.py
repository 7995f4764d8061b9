"""Loop gain by Middlebrook's double injection, and the phase margin it gives.

The loop is split at one node into an x side (the amplifier output) and a y
side (everything the output drives), joined by a zero-volt probe source with
v(y) - v(x) as its value. A voltage injection gives T_v = -v(x)/v(y). A current
injected into x gives T_i = i_x/i_y, the currents from the node into each side.
T = (T_v T_i - 1)/(T_v + T_i + 2) holds whatever the impedances on both sides.
"""

import numpy as np


def middlebrook(t_voltage, t_current):
    t_voltage = np.asarray(t_voltage, dtype=complex)
    t_current = np.asarray(t_current, dtype=complex)
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def phase_margin(frequency, loop_gain):
    """(margin in degrees, unity-gain frequency) of a loop gain that falls through 1 once.

    The phase is unwrapped from its low-frequency value, which is near 0 for a
    negative-feedback loop written as T (not -T).
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise ValueError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is below 1 already")
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise ValueError("loop gain stays above 1 over the sweep")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    weight = (np.log(magnitude[k - 1])) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    log_f = np.log(frequency[k - 1]) + weight * (np.log(frequency[k]) - np.log(frequency[k - 1]))
    crossing_phase = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return 180.0 + crossing_phase, float(np.exp(log_f))
