"""Sweeps on the Verilog-A model at each corner, from the cards that the model bench fitted.

Usage: python -m micobal.sweeps RUN_FOLDER OUT_FOLDER
RUN_FOLDER is a signoff run of the model bench (spec/model/CORNER/micobal_model.spice);
OUT_FOLDER gets model_sweeps.csv and model_sweeps.md.
"""

import csv
import math
import re
import subprocess
import sys
import tempfile
from datetime import date
from pathlib import Path

import numpy as np

from . import behaviour, raw, spectrum, trim
from .deck import ROOT
from .ngspice import SimulationError
from .post import IF_HZ, LO_HZ, if_differential

OSDI = ROOT / "build" / "model" / "micobal.osdi"
CORNERS = {"tt": (1.2, 27.0), "slow": (1.08, 85.0), "fast": (1.32, -40.0), "slow_cold": (1.08, -40.0)}
POWERS_DBM = np.arange(-60.0, 0.1, 2.5)
TWO_TONE_DBM = np.arange(-60.0, -9.9, 5.0)
LO_AMPLITUDES_V = np.round(np.arange(0.1, 1.01, 0.05), 3)
RIPPLE_HZ = [f for f in np.arange(1e8, 3.01e9, 1e8) if abs(f - LO_HZ) > 1e6]
RIPPLE_V = 10e-3
RIPPLE_WINDOW_S = 10e-9      # whole periods of every 100 MHz step
RIPPLE_SETTLE_S = 5e-9


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def bench_figures(folder):
    """Figures that the model bench printed in a run folder (its command.log)."""
    figures = {}
    for line in (folder / "command.log").read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for needed in ("gain_transistor_db", "gain_transistor_30dbm_db", "gain_model_db", "gain_error_db",
                   "gain_low_transistor_db", "gain_low_model_db", "gain_error_low_db"):
        if needed not in figures:
            raise ValueError(f"{folder / 'command.log'}: no {needed}")
    return figures


def card_parameters(path):
    card = next(line for line in path.read_text().splitlines() if line.startswith(".model"))
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", card)}


def ripple_tone(folder, parameters, vdd, temp, frequency):
    """IF tone that 10 mV of ripple at frequency on VDD gives at |frequency - f_LO|, RF terminated."""
    text = behaviour.deck(parameters, vdd, temp, rf_on=0, ripple_v=RIPPLE_V, ripple_hz=f"{frequency:.6g}")
    vectors = behaviour.transient(folder, "model_ripple", text, RIPPLE_SETTLE_S + 2 * RIPPLE_WINDOW_S, osdi=OSDI)
    return spectrum.tone(raw.vector(vectors, "time"), if_differential(vectors), abs(frequency - LO_HZ),
                         window=RIPPLE_WINDOW_S)


def signal_tone(folder, parameters, vdd, temp, prf_dbm):
    text = behaviour.deck(parameters, vdd, temp, prf_dbm=prf_dbm)
    vectors = behaviour.transient(folder, "model_signal", text, 4 * spectrum.WINDOW_S, osdi=OSDI)
    return spectrum.tone(raw.vector(vectors, "time"), if_differential(vectors), IF_HZ)


def lo_rejection(folder, parameters, vdd, temp):
    """IF tone over LO tone at -40 dBm with the trim at the code that the search chose."""
    code = int(round(parameters["code_trimmed"]))
    bits = dict(zip(("t3", "t2", "t1", "t0"), trim.code_bits(code)))
    text = behaviour.deck(parameters, vdd, temp, prf_dbm=-40.0, **bits)
    vectors = behaviour.transient(folder, "model_lo", text, 4 * spectrum.WINDOW_S, osdi=OSDI)
    time, output = raw.vector(vectors, "time"), if_differential(vectors)
    return float(spectrum.db(spectrum.tone(time, output, IF_HZ) / spectrum.tone(time, output, LO_HZ)))


def attempt(failures, label, function, *arguments, **keywords):
    try:
        return function(*arguments, **keywords)
    except (spectrum.NoValue, raw.RawFileError, SimulationError) as error:
        failures.append(f"{label}: {error}")
        return math.nan


def sweep_corner(corner, parameters, folder, rows, failures):
    vdd, temp = CORNERS[corner]
    gains = []
    for power in POWERS_DBM:
        gain = attempt(failures, f"{corner} gain at {power:g} dBm", behaviour.gain_db, folder, parameters, vdd, temp,
                       float(power), osdi=OSDI)
        gains.append(gain)
        rows.append((corner, "gain_vs_power", power, gain, ""))
    for power in POWERS_DBM:
        gain = attempt(failures, f"{corner} low gain at {power:g} dBm", behaviour.gain_db, folder, parameters, vdd,
                       temp, float(power), name="model_gain_low", osdi=OSDI, hg=0)
        rows.append((corner, "gain_vs_power_low", power, gain, ""))
    for power in TWO_TONE_DBM:
        try:
            wanted, third = behaviour.two_tone(folder, parameters, vdd, temp, float(power), osdi=OSDI)
        except (spectrum.NoValue, raw.RawFileError, SimulationError) as error:
            failures.append(f"{corner} two tones at {power:g} dBm: {error}")
            wanted = third = math.nan
        rows.append((corner, "two_tone", power, 20 * math.log10(wanted), 20 * math.log10(third)))
    for amplitude in LO_AMPLITUDES_V:
        gain = attempt(failures, f"{corner} gain at LO {amplitude:g} V", behaviour.gain_db, folder, parameters,
                       vdd, temp, -40.0, osdi=OSDI, lo_amp=float(amplitude))
        rows.append((corner, "gain_vs_lo", amplitude, gain, ""))
    rows.append((corner, "lo_rejection", parameters["code_trimmed"],
                 attempt(failures, f"{corner} LO rejection", lo_rejection, folder, parameters, vdd, temp), ""))
    wanted = attempt(failures, f"{corner} -30 dBm signal", signal_tone, folder, parameters, vdd, temp, -30.0)
    for frequency in RIPPLE_HZ:
        tone = attempt(failures, f"{corner} ripple at {frequency / 1e9:.1f} GHz", ripple_tone, folder, parameters,
                       vdd, temp, frequency)
        rows.append((corner, "ripple", frequency, 20 * math.log10(wanted / tone), ""))
    return gains


def compression_point(powers, gains):
    """Input power at which the gain has fallen 1 dB below its small-signal value."""
    powers, gains = np.asarray(powers), np.asarray(gains)
    drop = gains[0] - gains
    beyond = np.nonzero(drop >= 1.0)[0]
    if len(beyond) == 0 or beyond[0] == 0:
        return math.nan
    k = beyond[0]
    return float(powers[k - 1] + (1.0 - drop[k - 1]) * (powers[k] - powers[k - 1]) / (drop[k] - drop[k - 1]))


def summary(rows, corner):
    own = [row for row in rows if row[0] == corner]
    power = [(r[2], r[3]) for r in own if r[1] == "gain_vs_power"]
    tones = [(r[2], r[3], r[4]) for r in own if r[1] == "two_tone"]
    lo = [(r[2], r[3]) for r in own if r[1] == "gain_vs_lo"]
    ripple = [(r[2], r[3]) for r in own if r[1] == "ripple"]
    lo_rejection = next((r[3] for r in own if r[1] == "lo_rejection"), math.nan)
    at_rf = next((value for f, value in ripple if abs(f - 2.4e9) < 1e6), math.nan)
    compression = compression_point([p for p, _ in power], [g for _, g in power])
    power_low = [(r[2], r[3]) for r in own if r[1] == "gain_vs_power_low"]
    compression_low = compression_point([p for p, _ in power_low], [g for _, g in power_low])
    # intercepts from the two-tone points well below compression, where the slopes are 1 and 3
    low = [p + 0.5 * (w - t) for p, w, t in tones if math.isfinite(w) and math.isfinite(t) and p >= -50
           and (not math.isfinite(compression) or p <= compression - 10)]
    worst_ripple = min(((value, f) for f, value in ripple if math.isfinite(value)), default=(math.nan, math.nan))
    at_nominal = next((g for a, g in lo if abs(a - 0.6) < 1e-9), math.nan)
    half_lo = next((a for a, g in lo if math.isfinite(g) and g >= at_nominal - 1.0), math.nan)
    return {
        "gain_db": power[0][1],
        "p1db_dbm": compression,
        "gain_low_db": power_low[0][1] if power_low else math.nan,
        "p1db_low_dbm": compression_low,
        "iip3_dbm": float(np.mean(low)) if low else math.nan,
        "iip3_spread_db": float(np.ptp(low)) if low else math.nan,
        "lo_for_gain_within_1db_v": half_lo,
        "worst_ripple_db": worst_ripple[0],
        "worst_ripple_ghz": worst_ripple[1] / 1e9,
        "ripple_2g4_db": at_rf,
        "lo_rejection_db": lo_rejection,
    }


# the fitted parameters as the datasheet lists them: name, unit, scale
PARAMETERS = [("r_in", "ohm", 1), ("gm_lna", "mS", 1e3), ("r_tank", "ohm", 1), ("f_tank", "GHz", 1e-9),
              ("q_tank", "", 1), ("gm_lna_low", "mS", 1e3), ("r_tank_low", "ohm", 1), ("f_tank_low", "GHz", 1e-9),
              ("q_tank_low", "", 1), ("g_rf", "mS", 1e3), ("phase_rf", "deg", 1), ("a3", "1/V2", 1),
              ("i_tail", "uA", 1e6), ("di_trimmed", "uA", 1e6), ("code_trimmed", "", 1), ("i_lsb", "uA", 1e6),
              ("k_s", "mS", 1e3), ("r_f", "ohm", 1), ("c_f", "pF", 1e12), ("k_lo", "", 1), ("v_sw", "mV", 1e3),
              ("r_load", "ohm", 1), ("c_if", "fF", 1e15), ("r_lo", "kohm", 1e-3), ("c_lo", "fF", 1e15),
              ("i_supply", "mA", 1e3)]


def parameter_table(cards):
    """Markdown rows of the fitted parameters, a column for each corner."""
    lines = ["| Parameter | Unit | " + " | ".join(cards) + " |", "|---|---|" + "---|" * len(cards)]
    for name, unit, scale in PARAMETERS:
        lines.append(f"| {name} | {unit} | " + " | ".join(f"{scale * card[name]:.4g}" for card in cards.values()) + " |")
    return lines


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = Path(arguments[0]), Path(arguments[1])
    if not OSDI.is_file():
        print(f"error: {OSDI} is missing (make model)", file=sys.stderr)
        return 1
    rows, failures = [], []
    summaries, benches, cards = {}, {}, {}
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        path = folder / "micobal_model.spice"
        if not path.is_file():
            print(f"error: no fitted card at {path}", file=sys.stderr)
            return 1
        try:
            benches[corner] = bench_figures(folder)
        except (OSError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        rows.append((corner, "transistor_gain", -40.0, benches[corner]["gain_transistor_db"], ""))
        rows.append((corner, "transistor_gain", -30.0, benches[corner]["gain_transistor_30dbm_db"], ""))
        rows.append((corner, "transistor_gain_low", -40.0, benches[corner]["gain_low_transistor_db"], ""))
        cards[corner] = card_parameters(path)
        with tempfile.TemporaryDirectory() as scratch:
            sweep_corner(corner, cards[corner], Path(scratch), rows, failures)
        summaries[corner] = summary(rows, corner)

    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              cwd=ROOT).stdout.strip()
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "model_sweeps.csv", "w", newline="") as handle:
        handle.write(f"# Generated by make model-sweeps (python -m micobal.sweeps) at revision {revision}, "
                     f"{date.today().isoformat()}: the Verilog-A model with the cards that the model bench fitted\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "sweep", "x", "a", "b"])
        for row in rows:
            writer.writerow([row[0], row[1], f"{row[2]:.6g}"] + [f"{v:.6g}" if v != "" else "" for v in row[3:]])

    lines = [
        "# Sweeps on the model",
        "",
        f"Generated by `make model-sweeps` at revision {revision} on {date.today().isoformat()}. Every figure",
        "here is from the Verilog-A model, with the parameters that the model bench fitted at that",
        "corner on the extracted core (`micobal_model.spice` of each run). The points are in",
        "`model_sweeps.csv` beside this file.",
        "",
        "| Corner | Gain at -60 dBm | Input 1 dB compression | Low gain at -60 dBm | Its input 1 dB compression | IIP3 (two tones, fit) | LO EMF for gain within 1 dB of 0.6 V | Ripple rejection at 2.4 GHz | Worst ripple rejection, 0.1 to 3 GHz | LO rejection at the chosen code |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, s in summaries.items():
        lines.append(f"| {corner} | {s['gain_db']:.2f} dB | {s['p1db_dbm']:.1f} dBm | {s['gain_low_db']:.2f} dB | "
                     f"{s['p1db_low_dbm']:.1f} dBm | {s['iip3_dbm']:.1f} dBm "
                     f"(spread {s['iip3_spread_db']:.2f} dB) | {s['lo_for_gain_within_1db_v']:.2f} V | "
                     f"{s['ripple_2g4_db']:.1f} dB | {s['worst_ripple_db']:.1f} dB at {s['worst_ripple_ghz']:.1f} GHz | "
                     f"{s['lo_rejection_db']:.1f} dB |")
    lines += ["", "The model bench of the same run, on the extracted core (transistor gains at code 1000):", "",
              "| Corner | Transistors, -40 dBm | Transistors, -30 dBm | Model, -40 dBm | Difference "
              "| Low gain: transistors, -40 dBm | Model | Difference |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, f in benches.items():
        lines.append(f"| {corner} | {f['gain_transistor_db']:.2f} dB | {f['gain_transistor_30dbm_db']:.2f} dB | "
                     f"{f['gain_model_db']:.2f} dB | {f['gain_error_db']:.2f} dB | {f['gain_low_transistor_db']:.2f} dB | "
                     f"{f['gain_low_model_db']:.2f} dB | {f['gain_error_low_db']:.2f} dB |")
    lines += ["", "The two-tone intercept is the mean of the points from -50 dBm to 10 dB below the compression point.",
              "Ripple rejection is the IF from a -30 dBm tone over the IF tone that 10 mV of ripple gives at",
              "|f - 2.1 GHz|, with RF terminated and the LO running.", "",
              "The parameters that the model bench fitted at each corner on the extracted core:", ""]
    lines += parameter_table(cards)
    lines += ["", "## Points that gave no value", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    (out / "model_sweeps.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
