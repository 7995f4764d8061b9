"""Fits that turn block runs into the parameters of the Verilog-A model."""

import math

import numpy as np
from scipy import optimize


class FitError(RuntimeError):
    pass


def _finite(*arrays):
    for values in arrays:
        if not np.all(np.isfinite(np.asarray(values, dtype=complex))):
            raise FitError("a block run gave values that are not finite")


def tank_response(frequency, peak, centre, q):
    """|H| of a parallel RLC tank driven by a current: peak at centre, loaded Q."""
    frequency = np.asarray(frequency, dtype=float)
    return peak / np.sqrt(1.0 + (q * (frequency / centre - centre / frequency)) ** 2)


def fit_tank(frequency, response):
    """Peak, centre frequency and Q of the RLC response that best fits |response| in dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    _finite(frequency, magnitude)
    if len(frequency) < 4 or np.any(magnitude <= 0):
        raise FitError("the tank fit needs four or more points of nonzero response")
    start = [magnitude.max(), frequency[np.argmax(magnitude)], 2.0]

    def error(values):
        return 20 * np.log10(tank_response(frequency, *values) / magnitude)

    lower = [0.0, frequency.min() / 2, 0.05]
    upper = [np.inf, frequency.max() * 2, 100.0]
    result = optimize.least_squares(error, start, bounds=(lower, upper), x_scale=[start[0], start[1], 1.0])
    if not result.success or np.max(np.abs(result.fun)) > 0.5:
        raise FitError(f"no RLC tank fits the LNA response within 0.5 dB (worst {np.max(np.abs(result.fun)):.2f} dB)")
    return tuple(float(v) for v in result.x)


def steering(current_on, current_off):
    """Share s in -1..1 of a tail's current that the pair steers to its first side."""
    current_on = np.asarray(current_on, dtype=float)
    current_off = np.asarray(current_off, dtype=float)
    total = current_on + current_off
    if np.any(total <= 0):
        raise FitError("a steering point has no tail current")
    return (current_on - current_off) / total


def fit_steering(gate_volts, share):
    """V_sw of s = tanh(v / V_sw) that best fits the steering sweep."""
    gate_volts = np.asarray(gate_volts, dtype=float)
    share = np.asarray(share, dtype=float)
    _finite(gate_volts, share)
    if len(gate_volts) < 3 or np.ptp(share) < 1.0:
        raise FitError("the steering sweep must hold three or more points and steer the tail both ways")
    def error(values):
        return np.tanh(gate_volts / values[0]) - share

    result = optimize.least_squares(error, [0.1], bounds=([1e-4], [10.0]))
    if not result.success or np.max(np.abs(result.fun)) > 0.1:
        raise FitError(f"the steering sweep does not follow a tanh (worst share error {np.max(np.abs(result.fun)):.3f})")
    return float(result.x[0])


def third_order(first, second):
    """a3 of y = g (x - a3 x^3) from the fundamental gain at two amplitudes.

    first and second are (amplitude of x, gain) pairs in either order, where
    the gain is the output fundamental over the amplitude, in any linear unit.
    """
    (amplitude_1, gain_1), (amplitude_2, gain_2) = first, second
    _finite([amplitude_1, gain_1, amplitude_2, gain_2])
    if min(amplitude_1, amplitude_2, gain_1, gain_2) <= 0:
        raise FitError("amplitudes and gains must be positive")
    ratio = gain_2 / gain_1
    denominator = 0.75 * (amplitude_2 ** 2 - ratio * amplitude_1 ** 2)
    if abs(amplitude_2 - amplitude_1) < 1e-3 * max(amplitude_1, amplitude_2) or denominator == 0:
        raise FitError("the two RF levels are too close to separate a third-order term")
    return (1.0 - ratio) / denominator


def low_pass_capacitance(ratio, resistance, frequency):
    """C of a first-order R C low-pass whose |gain| at frequency is |ratio|."""
    gain = abs(ratio)
    if not 0 < gain < 1:
        raise FitError(f"a low-pass gain of {gain:.4g} at {frequency:g} Hz has no R C")
    return math.sqrt(1.0 / gain ** 2 - 1.0) / (2 * math.pi * frequency * resistance)


def supply_coupling(tail_difference, vdda_ratio):
    """k_s, the TB current a volt of VDDA ripple gives, from an AC run from VDD.

    tail_difference is I(TA) - I(TB) and vdda_ratio is V(VDDA), both per volt
    on VDD. The model adds k_s v_s to I(TB) alone, so k_s = -(I(TA) - I(TB)) / v_s,
    signed by its real part.
    """
    _finite([tail_difference, vdda_ratio])
    if vdda_ratio == 0:
        raise FitError("no VDDA ripple in the supply run")
    ratio = -complex(tail_difference) / complex(vdda_ratio)
    return math.copysign(abs(ratio), ratio.real)


def trim_line(table):
    """Step of the tail imbalance a code (positive when it falls), from a trim table {code: I(TA) - I(TB)}."""
    codes = np.array(sorted(table), dtype=float)
    values = np.array([table[int(c)] for c in codes], dtype=float)
    _finite(values)
    if len(codes) < 2:
        raise FitError("the trim table needs two codes or more")
    slope = np.polyfit(codes, values, 1)[0]
    if slope >= 0:
        raise FitError("the tail imbalance does not fall as the trim code rises")
    return float(-slope)


def trim_nonlinearity(table):
    """Largest distance of a trim table {code: I(TA) - I(TB)} from the line through its end codes, in LSB."""
    codes = sorted(table)
    if len(codes) < 3:
        raise FitError("the trim table needs three codes or more")
    values = np.array([table[c] for c in codes], dtype=float)
    _finite(values)
    lsb = (values[0] - values[-1]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise FitError("the tail imbalance does not fall from the lowest code to the highest")
    line = values[0] - lsb * (np.array(codes) - codes[0])
    return float(np.max(np.abs(values - line)) / lsb)


def admittance_rc(admittance, frequency):
    """Parallel R and C of an admittance at frequency."""
    admittance = complex(admittance)
    _finite([admittance])
    if admittance.real <= 0:
        raise FitError(f"an admittance of {admittance:.4g} S has no positive resistance")
    return 1.0 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def cycle_average(volts, values, peak, points=4096):
    """Mean over one LO cycle of a quantity that is even in the steering voltage.

    values are known at volts >= 0 and are taken as even in the voltage; the
    voltage follows peak sin(theta) over the cycle.
    """
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values)
    _finite(volts, values)
    if np.any(np.diff(volts) <= 0) or volts[0] != 0 or volts[-1] < abs(peak):
        raise FitError("the sweep must rise from 0 V past the LO peak")
    theta = 2 * math.pi * np.arange(points) / points
    swing = np.abs(peak * np.sin(theta))
    return np.interp(swing, volts, values.real).mean() + 1j * np.interp(swing, volts, np.imag(values)).mean()


def switching_fundamental(peak_over_v_sw, points=4096):
    """Amplitude of the fundamental of tanh(a sin(theta)), the quad's switching gain."""
    theta = 2 * math.pi * np.arange(points) / points
    return float(2.0 * np.mean(np.tanh(peak_over_v_sw * np.sin(theta)) * np.sin(theta)))


def tanh_drive(fundamental):
    """Peak drive a of tanh(a sin(theta)) whose fundamental has this amplitude."""
    if not 0 < fundamental < 4 / math.pi * 0.9999:
        raise FitError(f"a switching gain of {fundamental:.4g} lies outside what a tanh gives (0 to 4/pi)")
    return optimize.brentq(lambda drive: switching_fundamental(drive) - fundamental, 1e-6, 1e4)
