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
    figures = {"gain_db": gain_of(vectors, prf_dbm)}
    supply = mean_over_last_window(vectors, "v(vdd)")
    current = -mean_over_last_window(vectors, "i(vsupply)")
    _, gate = last_window(vectors, "v(x1.xcore.gp)")
    figures.update(power_mw=1e3 * supply * current, supply_ma=1e3 * current, gate_peak_v=float(gate.max()))
    return figures


def gain_of(vectors, prf_dbm):
    output = spectrum.tone(raw.vector(vectors, "time"), if_differential(vectors), IF_HZ)
    return spectrum.db(output / (spectrum.dbm_to_emf(prf_dbm) / 2.0))


def conv_gain_modes(folder):
    """Bench conv_gain's figures in high gain, then low gain at -40 and -20 dBm, the step and the compression."""
    figures = conv_gain(folder)
    low = gain_of(raw.read(folder / "gain_low.raw"), -40.0)
    strong = gain_of(raw.read(folder / "gain_low_strong.raw"), -20.0)
    figures.update(gain_low_db=low, gain_low_strong_db=strong, step_db=figures["gain_db"] - low,
                   # a difference of gains, printed unsigned for a row that holds it under a limit
                   compression_db=abs(low - strong))
    return figures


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


HG_STEP_BANDS = SETTLE_BANDS + (
    ("if_differential", "absolute", 1e-3),
    ("if_common", "absolute", 2e-3),
)


def hg_step_vectors(vectors):
    values = {name: raw.vector(vectors, name) for name, _, _ in SETTLE_BANDS}
    positive, negative = raw.vector(vectors, "v(ifp)"), raw.vector(vectors, "v(ifn)")
    values["if_differential"] = positive - negative
    values["if_common"] = 0.5 * (positive + negative)
    return values


def hg_step(folder):
    """Settling after HG falls and after it rises, each against the operating point of its mode."""
    points = {mode: raw.read(folder / f"hg_step_{mode}.raw") for mode in ("low", "high")}
    finals = {mode: hg_step_vectors(point) for mode, point in points.items()}
    vectors = raw.read(folder / "hg_step.raw")
    time = raw.vector(vectors, "time")
    pin = raw.vector(vectors, "v(hg)")
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])
    falling = np.nonzero((pin[:-1] >= half) & (pin[1:] < half))[0]
    rising = np.nonzero((pin[:-1] < half) & (pin[1:] >= half))[0]
    if len(falling) != 1 or len(rising) != 1 or rising[0] < falling[0]:
        raise spectrum.NoValue(f"HG does not fall and then rise through {half:g} V once each")
    values = hg_step_vectors(vectors)
    edges = (("low", falling[0], rising[0]), ("high", rising[0], len(time) - 1))

    figures = {}
    for mode, start, stop in edges:
        window = slice(start, stop + 1)
        latest = time[start]
        for name, kind, band in HG_STEP_BANDS:
            final = float(finals[mode][name][0])
            settled = settle_time(time[window], values[name][window], final, kind, band)
            if settled is None:
                raise spectrum.NoValue(f"{name} is still outside its band before the next edge ({mode} gain)")
            latest = max(latest, settled)
        figures[f"{mode}_settle_us"] = 1e6 * (latest - time[start])
    figures["settle_us"] = max(figures["low_settle_us"], figures["high_settle_us"])
    for mode in ("high", "low"):
        figures[f"rfout_{mode}_mv"] = 1e3 * float(raw.vector(points[mode], "v(x1.rfout)")[0])
    return figures


BENCHES = {"conv_gain": conv_gain, "conv_gain_modes": conv_gain_modes, "ripple_rf": ripple_rf,
           "ripple_if": ripple_if, "bias_enable": bias_enable, "hg_step": hg_step}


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
