"""Double-sideband noise figure estimate of the mixer.

ngspice has no periodic noise analysis, so the figure is an estimate: the tail
current noise comes from .noise at 2.4 GHz, the load noise from .noise at
300 MHz, and the switching gain is the ideal 2/pi with equal gain in both
sidebands. Switch noise and harmonic folding are left out.
"""

import math

SWITCHING_GAIN = 2.0 / math.pi
BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0


def source_tail_noise(source_ohm, transfer_a_per_v):
    """Differential tail-current noise (A^2/Hz) from the source resistance at 290 K.

    transfer_a_per_v is |i_TA - i_TB| per volt of source EMF.
    """
    return 4.0 * BOLTZMANN * T0_KELVIN * source_ohm * transfer_a_per_v ** 2


def nf_dsb_db(s_src, s_rf, s_load, load_ohm):
    """Estimate of F in dB.

    s_src: tail-current noise due to the source, A^2/Hz.
    s_rf: total tail-current noise with the source included, A^2/Hz.
    s_load: differential output noise of the loads at the IF, V^2/Hz.
    load_ohm: magnitude of the single-ended load impedance at the IF.
    """
    if min(s_src, s_rf, s_load, load_ohm) <= 0.0 or s_rf < s_src:
        raise ValueError("noise densities must be positive and the total must hold the source part")
    gain = 2.0 * SWITCHING_GAIN ** 2 * load_ohm ** 2
    factor = (gain * s_rf + s_load) / (gain * s_src)
    return 10.0 * math.log10(factor)
