"""LO term at the IF against the running tail difference, with a test current into FP.

After the trim search, LO-only transients run at the chosen code with a small
DC current pushed into FP, all in one ngspice session. The LO phasor at the IF
is a straight line in the running difference, V_lo = a dI + b, and the bench
prints where its magnitude is least and how much LO is left there. The entry
point record gathers those figures from a signoff run into a Markdown table.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import deck, frontend, mismatch, raw, spectrum, trim
from .lo_feedthrough import RUN_S, SAVED_LO_ONLY, STEP_S
from .search import search
from .ngspice import Session, SimulationError
from .post import LO_HZ, if_differential, mean_over_last_window
from .sense import load_ohm, sense_ohm

TEST_CURRENTS_UA = (0.0, -6.0)
TEST_SOURCE = "itest"
CORNERS = ("tt", "slow", "fast", "slow_cold")
NEEDED = ("code", "di_min_ua", "lo_left_ua", "slope_over_ideal")


class LineError(ValueError):
    pass


def fit_line(currents, phasors):
    """Complex line V = a dI + b through the runs, by least squares.

    Returns a, b, the real dI at which |V| is least, and |V| there.
    """
    x = np.asarray(currents, dtype=float)
    y = np.asarray(phasors, dtype=complex)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise LineError("the line needs at least two runs, each with one current and one phasor")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise LineError("a current or a phasor is not finite")
    if np.ptp(x) <= 1e-9 * max(np.max(np.abs(x)), 1e-12):
        raise LineError(f"the runs' currents {x.tolist()} do not differ, so they give no slope")
    design = np.vstack([x, np.ones_like(x)]).T.astype(complex)
    (slope, offset), *_ = np.linalg.lstsq(design, y, rcond=None)
    if abs(slope) * np.ptp(x) <= 1e-9 * np.max(np.abs(y)):
        raise LineError("the LO term does not change with the current")
    best = -(offset * np.conj(slope)).real / abs(slope) ** 2
    return complex(slope), complex(offset), float(best), float(abs(slope * best + offset))


def simulate(corner, currents_ua):
    lines = [frontend.body(rf_on=0).strip(), f"{TEST_SOURCE} 0 x1.xcore.fp dc 0"]
    path = deck.write(corner, "* Micobal LO term with a test current into FP", "\n".join(lines))
    runs = []
    with Session(corner.workdir) as session:
        session.source(path.name)
        _, code, _ = search(session, corner)
        frontend.set_code(session, code, corner.vdd)
        for index, current in enumerate(currents_ua):
            session.command(f"alter {TEST_SOURCE} dc = {current * 1e-6:.6g}")
            session.command(f"save {SAVED_LO_ONLY}")
            session.command(f"tran 1p {RUN_S:.6g} 0 {STEP_S:.6g}")
            name = f"lo_term_{index}.raw"
            session.command(f"write {name} {SAVED_LO_ONLY}")
            runs.append(raw.read(corner.workdir / name))
    return code, runs


def measure(corner, currents_ua):
    code, runs = simulate(corner, currents_ua)
    ohm = sense_ohm(corner.res)
    running, tones = [], []
    for vectors in runs:
        time = raw.vector(vectors, "time")
        running.append((mean_over_last_window(vectors, "v(x1.sa)")
                        - mean_over_last_window(vectors, "v(x1.sb)")) / ohm)
        tones.append(spectrum.phasor(time, if_differential(vectors), LO_HZ))
    slope, offset, best, left = fit_line(running, tones)
    ideal = 4 / math.pi * load_ohm(corner.res, LO_HZ)

    figures = {
        "code": code,
        "code_at_range_end": int(trim.at_range_end(code)),
        "di_min_ua": 1e6 * best,
        "di_min_abs_ua": 1e6 * abs(best),
        "lo_left_ua": 1e6 * left / abs(slope),
        "lo_left_uv": 1e6 * left,
        "slope_over_ideal": abs(slope) / ideal,
        "offset_deg": math.degrees(np.angle(offset / slope)),
    }
    for index, (current, difference, tone) in enumerate(zip(currents_ua, running, tones)):
        figures[f"run{index}_itest_ua"] = current
        figures[f"run{index}_running_ua"] = 1e6 * difference
        figures[f"run{index}_lo_uv"] = 1e6 * abs(tone)
    return figures


def bench(arguments):
    parser = argparse.ArgumentParser(prog="python -m micobal.lo_term")
    parser.add_argument("--itest", default=",".join(f"{value:g}" for value in TEST_CURRENTS_UA),
                        help="test currents into FP in uA, with commas between them")
    options = parser.parse_args(arguments)
    currents = [float(value) for value in options.itest.split(",")]
    figures = measure(deck.Corner(), currents)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def read_corners(folder, corners=CORNERS):
    """Figures of each corner that bench lo_term printed under a signoff run's folder."""
    found, missing = {}, []
    for corner in corners:
        log = Path(folder) / "spec" / "lo_term" / corner / "command.log"
        if not log.is_file():
            missing.append(corner)
            continue
        try:
            found[corner] = mismatch.read_sample(log, NEEDED)
        except mismatch.SummaryError as error:
            raise LineError(str(error)) from None
        bad = [name for name, value in found[corner].items() if not math.isfinite(value)]
        if bad:
            raise LineError(f"{log}: {', '.join(bad)} not finite")
    if missing:
        raise LineError(f"no figures from {', '.join(missing)} under {folder}")
    return found


def record(found, revision):
    lines = [
        f"# LO term at the IF (generated by make lo-term at revision {revision})",
        "",
        "LO-only runs on the extracted core without mismatch, at the code of the trim search, "
        "with test currents into FP. The LO phasor at the IF is fitted as a line in the running "
        "tail difference dI, and dI_min is where its magnitude is least. The LO left there is "
        "given as the tail difference that would make it, and the slope against 4/pi times the "
        "load impedance at 2.1 GHz.",
        "",
        "| Corner | Code | dI_min, uA | LO left, uA | Slope over ideal |",
        "|---|---|---|---|---|",
    ]
    for corner, figures in found.items():
        lines.append(f"| {corner} | {int(figures['code']):04b} | {figures['di_min_ua']:+.2f} | "
                     f"{figures['lo_left_ua']:.2f} | {figures['slope_over_ideal']:.3f} |")
    return "\n".join(lines) + "\n"


def write_record(arguments):
    parser = argparse.ArgumentParser(prog="python -m micobal.lo_term record")
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--revision", required=True)
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args(arguments)
    found = read_corners(options.folder, options.corners.split(","))
    Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    Path(options.output).write_text(record(found, options.revision))
    return 0


def main(arguments):
    if arguments[:1] == ["record"]:
        return write_record(arguments[1:])
    return bench(arguments)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, raw.RawFileError, spectrum.NoValue, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
