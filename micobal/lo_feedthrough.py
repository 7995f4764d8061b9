"""LO feedthrough after the trim search, in one ngspice session.

The sign-off search (micobal.search) runs first, with the loop's decisions on
the transistor comparator; the transient then runs at the chosen code in the
same session, so a mismatch sample keeps its draw, and the bench prints the
search's figures beside the LO's. With the argument lo_only the RF source is at
rest, and the bench prints the 4.2 GHz swing on the tails, the LNA output and
the fold node beside the LO left at the IF. With search_only it runs the search
alone, which suits long mismatch runs; with far_code it holds the code that the search
finds at the far end of the temperature range (make drift).
"""

import math
import sys

from . import deck, frontend, raw, spectrum, strobe
from .ngspice import Session, SimulationError
from .search import drain_currents, far_end, search_figures, search_with_loop
from .post import IF_HZ, LO_HZ, if_differential, mean_over_last_window
from .spectrum import WINDOW_S
from .sense import load_ohm, sense_ohm

TAIL_HZ = 2 * LO_HZ

# Six IF periods: the tail balance settles with the transconductor's gate bias (about
# 3.8 ns), and the rejection in the sixth window was within 0.06 dB of the eighth's
# (tt, 8 trimmed samples; slow_cold at code 1000; extracted core).
RUN_S = 6 * WINDOW_S

# A part trimmed so well that its LO tone lies 45 dB or more below the IF can still be settling by
# more than the tone check's 0.5 dB in the sixth window (slow_cold sample 1 of the CI run at
# revision 3b1c26c: 1.65 dB at 62.6 dB of rejection, the windows shrinking by a third each), so
# such a run is repeated with nine windows; the check itself is unchanged.
LONG_RUN_S = 9 * WINDOW_S

# A 5 ps limit moved the rejection by 0.04 dB and the IF tone by at most 0.05 dB from 2.5 ps
# (tt sample 1 trimmed, fast and slow_cold at code 1000, extracted core), and halves the run.
STEP_S = 5e-12

# what each mode reads from the transient
SAVED = "v(ifp) v(ifn) v(x1.sa) v(x1.sb)"
SAVED_LO_ONLY = SAVED + " v(x1.xcore.ta) v(x1.xcore.tb) v(x1.rfout) v(x1.xcore.fp)"


def simulate(corner, rf_on, hold_far=False):
    """The search with its figures, then the transient at the chosen code, in one session.

    The deck is the front-end with TH on a source of its own, held low except for
    the half unit's one operating point and the trim loop's trials, so the
    transient runs the front-end's circuit. With RF on, the search at the far end
    of the temperature range follows the transient; hold_far runs it first and
    holds its code through the transient instead, as a part trimmed there would.
    """
    body = frontend.body_with_half_unit(prf_dbm=-40, rf_on=rf_on)
    path = deck.write(corner, "* Micobal LO feedthrough after trim", body)
    vectors = drain_currents(corner)
    with Session(corner.workdir) as session:
        session.source(path.name)
        code, figures, drain = search_figures(session, corner, vectors)
        if hold_far:
            figures.update(far_end(session, corner, vectors, drain))
            code = int(figures["far_code"])
            figures["held_code"] = code
        elif rf_on:
            strobe.load(session, corner)
            figures.update(strobe.figures(session, corner.vdd, code, drain))
        frontend.set_code(session, code, corner.vdd, half=False)
        session.command("op")
        point = session.values(frontend.SA, frontend.SB, frontend.VDDA, frontend.FP)
        saved = SAVED if rf_on else SAVED_LO_ONLY
        for run_s in (RUN_S, LONG_RUN_S):
            session.command(f"save {saved}")
            session.command(f"tran 1p {run_s:.6g} 0 {STEP_S:.6g}")
            session.command(f"write lo_feedthrough.raw {saved}")
            if settled(raw.read(corner.workdir / "lo_feedthrough.raw"), rf_on):
                break
        if rf_on and not hold_far:
            figures.update(far_end(session, corner, vectors, drain))
    return figures, code, point, raw.read(corner.workdir / "lo_feedthrough.raw")


def settled(vectors, rf_on):
    """Whether the tones that the bench reads agree between the record's last two windows."""
    time = raw.vector(vectors, "time")
    output = if_differential(vectors)
    try:
        for frequency in (LO_HZ, IF_HZ) if rf_on else (LO_HZ,):
            spectrum.tone(time, output, frequency)
    except spectrum.NoValue:
        return False
    return True


def search_only(corner):
    """The search and the loop's decisions with their figures, which suits long mismatch runs."""
    _, figures, _ = search_with_loop(corner)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(arguments):
    if arguments == ["search_only"]:
        return search_only(deck.Corner())
    lo_only = arguments == ["lo_only"]
    hold_far = arguments == ["far_code"]
    if arguments and not (lo_only or hold_far):
        print("usage: python -m micobal.lo_feedthrough [lo_only | search_only | far_code]", file=sys.stderr)
        return 2
    corner = deck.Corner()
    figures, code, point, vectors = simulate(corner, rf_on=0 if lo_only else 1, hold_far=hold_far)

    ohm = sense_ohm(corner.res)
    time = raw.vector(vectors, "time")
    output = if_differential(vectors)
    leak = spectrum.tone(time, output, LO_HZ)
    imbalance = (point[frontend.SA] - point[frontend.SB]) / ohm
    running = (mean_over_last_window(vectors, "v(x1.sa)")
               - mean_over_last_window(vectors, "v(x1.sb)")) / ohm

    if lo_only:
        for net in ("ta", "tb", "rfout", "fp"):
            level = "x1" if net == "rfout" else "x1.xcore"
            figures[f"{net}_4g2_mv"] = 1e3 * spectrum.tone(time, raw.vector(vectors, f"v({level}.{net})"), TAIL_HZ)
        figures["if_lo_uv"] = 1e6 * leak
        figures["if_lo_predicted_uv"] = 1e6 * 4 / math.pi * abs(running) * load_ohm(corner.res, LO_HZ)
    else:
        wanted = spectrum.tone(time, output, IF_HZ)
        figures["rejection_db"] = spectrum.db(wanted / leak)
    figures["sa_mv"] = 1e3 * point[frontend.SA]
    figures["sb_mv"] = 1e3 * point[frontend.SB]
    figures["imbalance_ua"] = 1e6 * imbalance
    figures["imbalance_lo_running_ua"] = 1e6 * running
    figures["vdda_fp_mv"] = 1e3 * (point[frontend.VDDA] - point[frontend.FP])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, raw.RawFileError, spectrum.NoValue, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
