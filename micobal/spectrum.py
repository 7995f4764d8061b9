"""Tone amplitudes by FFT over whole IF periods."""

import numpy as np
from scipy import fft

IF_HZ = 300e6
WINDOW_S = 1.0 / IF_HZ          # holds whole periods of 300 MHz, 2.1 GHz, 2.4 GHz and 4.2 GHz
POINTS_PER_WINDOW = 4000
AGREEMENT_DB = 0.5


class NoValue(RuntimeError):
    """A tone that has not settled, or a record too short to hold it."""


def window_amplitude(time, signal, frequency, start, window=WINDOW_S, points=POINTS_PER_WINDOW):
    """Amplitude of the tone at frequency over [start, start + window)."""
    cycles = frequency * window
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ValueError(f"{frequency:g} Hz is not a whole number of cycles in {window:g} s")
    if start < time[0] - 1e-15 or start + window > time[-1] + 1e-15:
        raise NoValue(f"window {start:g}..{start + window:g} s lies outside the record")
    grid = start + np.arange(points) * (window / points)
    samples = np.interp(grid, time, signal)
    spectrum = fft.rfft(samples)
    return 2.0 * abs(spectrum[int(round(cycles))]) / points


def tone(time, signal, frequency, window=WINDOW_S, agreement_db=AGREEMENT_DB):
    """Amplitude of a tone in the last whole window of the record.

    The amplitude in the window before must agree within agreement_db, otherwise
    the tone is still moving (a bias kick, a start-up transient) and gives no value.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise NoValue("time and signal must be one-dimensional and of equal length")
    windows = int(np.floor((time[-1] - time[0]) / window + 1e-9))
    if windows < 2:
        raise NoValue(f"record of {time[-1] - time[0]:g} s holds fewer than two windows")
    last_start = time[-1] - window
    last = window_amplitude(time, signal, frequency, last_start, window)
    previous = window_amplitude(time, signal, frequency, last_start - window, window)
    if last <= 0.0 or previous <= 0.0:
        raise NoValue(f"no tone at {frequency:g} Hz")
    spread = abs(20.0 * np.log10(last / previous))
    if spread > agreement_db:
        raise NoValue(
            f"tone at {frequency:g} Hz moved {spread:.2f} dB between the last two windows "
            f"({previous:.4g} then {last:.4g})")
    return last


def db(ratio):
    return 20.0 * np.log10(ratio)


def dbm_to_emf(power_dbm, source_ohm=50.0):
    """Peak EMF of a source that makes power_dbm available into a matched load."""
    available_w = 1e-3 * 10 ** (power_dbm / 10.0)
    return np.sqrt(8.0 * source_ohm * available_w)


def phasor(time, signal, frequency, window=WINDOW_S, points=POINTS_PER_WINDOW):
    """Complex amplitude of a tone over the last whole window, against cos(2 pi f t) in absolute time.

    A tone A cos(2 pi f t + phi) gives A exp(j phi), so phasors of runs that end
    at the same time can be compared and subtracted.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise NoValue("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise NoValue("time or signal holds a value that is not finite")
    cycles = frequency * window
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ValueError(f"{frequency:g} Hz is not a whole number of cycles in {window:g} s")
    if points <= 2 * round(cycles):
        raise ValueError(f"{points} points cannot hold {round(cycles)} cycles")
    start = time[-1] - window
    if start < time[0] - 1e-15:
        raise NoValue(f"record of {time[-1] - time[0]:g} s is shorter than one window")
    grid = start + np.arange(points) * (window / points)
    samples = np.interp(grid, time, signal)
    return complex(2.0 * np.sum(samples * np.exp(-2j * np.pi * frequency * grid)) / points)
