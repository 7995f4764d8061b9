"""Figures of the plain benches, from the raw files they write.

signoff runs this after each run of a deck, in the project's root, with the
run folder in SIGNOFF_DIR. Each figure is printed as 'name = value'.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import raw, spectrum
from .spectrum import WINDOW_S

RF_HZ = 2.4e9
LO_HZ = 2.1e9
IF_HZ = 300e6


def run_folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SystemExit("error: SIGNOFF_DIR is not set (run this through signoff)")


def last_window(vectors, name):
    time = raw.vector(vectors, "time")
    values = raw.vector(vectors, name)
    keep = time >= time[-1] - WINDOW_S
    return time[keep], values[keep]


def mean_over_last_window(vectors, name):
    time, values = last_window(vectors, name)
    return np.trapezoid(values, time) / (time[-1] - time[0])


def if_differential(vectors):
    return raw.vector(vectors, "v(ifp)") - raw.vector(vectors, "v(ifn)")


def conv_gain(folder, prf_dbm=-40.0, name="conv_gain.raw"):
    vectors = raw.read(folder / name)
    time = raw.vector(vectors, "time")
    output = spectrum.tone(time, if_differential(vectors), IF_HZ)
    available = spectrum.dbm_to_emf(prf_dbm) / 2.0
    supply = mean_over_last_window(vectors, "v(vdd)")
    current = -mean_over_last_window(vectors, "i(vsupply)")
    _, gate = last_window(vectors, "v(x1.xcore.gp)")
    return {
        "gain_db": spectrum.db(output / available),
        "power_mw": 1e3 * supply * current,
        "supply_ma": 1e3 * current,
        "gate_peak_v": float(gate.max()),
    }


def ripple_rf(folder, prf_dbm=-30.0):
    signal = raw.read(folder / "ripple_signal.raw")
    ripple = raw.read(folder / "ripple_supply.raw")
    wanted = spectrum.tone(raw.vector(signal, "time"), if_differential(signal), IF_HZ)
    unwanted = spectrum.tone(raw.vector(ripple, "time"), if_differential(ripple), IF_HZ)
    return {
        "rejection_db": spectrum.db(wanted / unwanted),
        "if_signal_mv": 1e3 * wanted,
        "if_ripple_uv": 1e6 * unwanted,
    }


def ripple_if(folder, ripple_v=10e-3):
    vectors = raw.read(folder / "ripple_if.raw")
    unwanted = spectrum.tone(raw.vector(vectors, "time"), if_differential(vectors), IF_HZ)
    return {"rejection_db": spectrum.db(ripple_v / unwanted), "if_ripple_uv": 1e6 * unwanted}


SETTLE_BANDS = (
    ("i(vsupply)", "relative", 0.01),
    ("v(x1.sa)", "relative", 0.01),
    ("v(x1.sb)", "relative", 0.01),
    ("v(x1.vlo)", "absolute", 2e-3),
    ("v(x1.vcas)", "absolute", 2e-3),
)


def settle_time(time, values, final, kind, band):
    """Time after which values stay within the band around final (None if never)."""
    tolerance = band * abs(final) if kind == "relative" else band
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) == 0:
        return time[0]
    if outside[-1] == len(time) - 1:
        return None
    return time[outside[-1] + 1]


def bias_enable(folder):
    point = raw.read(folder / "bias_enable_op.raw")
    vectors = raw.read(folder / "bias_enable.raw")
    time = raw.vector(vectors, "time")
    enable = raw.vector(vectors, "v(en)")
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])
    rising = np.nonzero((enable[:-1] < half) & (enable[1:] >= half))[0]
    if len(rising) != 1:
        raise spectrum.NoValue(f"EN does not cross {half:g} V exactly once")
    k = rising[0]
    crossing = time[k] + (half - enable[k]) * (time[k + 1] - time[k]) / (enable[k + 1] - enable[k])

    figures = {}
    latest = crossing
    for name, kind, band in SETTLE_BANDS:
        final = float(raw.vector(point, name)[0])
        settled = settle_time(time, raw.vector(vectors, name), final, kind, band)
        if settled is None:
            raise spectrum.NoValue(f"{name} is still outside its band at the end of the run")
        latest = max(latest, settled)
    figures["settle_us"] = 1e6 * (latest - crossing)
    figures["supply_ma"] = -1e3 * float(raw.vector(point, "i(vsupply)")[0])
    return figures


BENCHES = {"conv_gain": conv_gain, "ripple_rf": ripple_rf, "ripple_if": ripple_if, "bias_enable": bias_enable}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python -m micobal.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](run_folder())
    except (raw.RawFileError, spectrum.NoValue) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
