"""LO feedthrough after the trim search, in one ngspice session.

The search steps the code from 0 to 15 at the DC operating point and keeps the
code whose V(SA) - V(SB) is smallest, with the drain currents of MN and MM
beside the sensed imbalance and the half unit's step at code 0111; the
transient then runs at the chosen code in the same session, so a mismatch
sample keeps its draw, and the bench prints the search's figures beside the
LO's. With the argument lo_only the RF source is at rest, and the bench prints
the 4.2 GHz swing on the tails, the LNA output and the fold node beside the LO
left at the IF. With search_only it runs the search alone, which suits long
mismatch runs.
"""

import math
import sys

from . import deck, frontend, netlist, raw, spectrum, strobe, trim
from .ngspice import Session, SimulationError
from .post import IF_HZ, LO_HZ, if_differential, mean_over_last_window
from .spectrum import WINDOW_S
from .sense import load_ohm, sense_ohm

TAIL_HZ = 2 * LO_HZ

# the half-LSB unit's step is read beside code 0111, where most parts land
HALF_CODE = 7

# Six IF periods: the tail balance settles with the transconductor's gate bias (about
# 3.8 ns), and the rejection in the sixth window was within 0.06 dB of the eighth's
# (tt, 8 trimmed samples; slow_cold at code 1000; extracted core).
RUN_S = 6 * WINDOW_S

# A 5 ps limit moved the rejection by 0.04 dB and the IF tone by at most 0.05 dB from 2.5 ps
# (tt sample 1 trimmed, fast and slow_cold at code 1000, extracted core), and halves the run.
STEP_S = 5e-12

# what each mode reads from the transient
SAVED = "v(ifp) v(ifn) v(x1.sa) v(x1.sb)"
SAVED_LO_ONLY = SAVED + " v(x1.xcore.ta) v(x1.xcore.tb) v(x1.rfout) v(x1.xcore.fp)"


def swept(vectors, name):
    """A saved device vector of a DC sweep, which spicelib names i(@device[ids])."""
    return vectors[name.lower()] if name.lower() in vectors else raw.vector(vectors, f"i({name})")


def search(session, corner, currents=None):
    """Imbalance V(SA) - V(SB) in volts for every code, and the chosen code.

    The codes run as four DC sweeps of T0 and T1, one for each setting of T3 and
    T2, so that each code starts from its neighbour's solution: a cold operating
    point at every code took three times as long at slow_cold. currents, if
    given, holds the channel-current vectors of MN's and MM's units (as
    drain_currents gives them), and their difference at each code comes back as
    a third table. It ends with 'delete all', so a save list set before it is gone.
    """
    pins = ["v(t3)", "v(t2)", "v(t1)", "v(t0)"]
    probes = [frontend.SA, frontend.SB] + pins
    if currents is not None:
        probes += currents["mn"] + currents["mm"]
    session.command("save " + " ".join(probes))
    table, extra = {}, {}
    for high in range(4):
        first = 4 * high
        frontend.set_code(session, first, corner.vdd)
        session.command(f"dc vt0 0 {corner.vdd:.6g} {corner.vdd:.6g} vt1 0 {corner.vdd:.6g} {corner.vdd:.6g}")
        name = f"search_{first:02d}.raw"
        session.command(f"write {name} " + " ".join(probes))
        vectors = raw.read(session.workdir / name)
        points = len(raw.vector(vectors, frontend.SA))
        if points != 4:
            raise SimulationError(f"the sweep from code {first} gave {points} points, not 4")
        for index in range(4):
            code = first + index
            levels = [raw.vector(vectors, pin)[index] > corner.vdd / 2 for pin in pins]
            if levels != [bool(bit) for bit in trim.code_bits(code)]:
                raise SimulationError(f"point {index} of the sweep from code {first} is not code {code}")
            table[code] = raw.vector(vectors, frontend.SA)[index] - raw.vector(vectors, frontend.SB)[index]
            if currents is not None:
                at_point = {unit: swept(vectors, unit)[index] for unit in currents["mn"] + currents["mm"]}
                extra[code] = drain_difference(at_point, currents)
    session.command("delete all")
    return table, trim.choose_code(table), extra


def simulate(corner, rf_on):
    """The search with its figures, then the transient at the chosen code, in one session.

    The deck is the front-end with TH on a source of its own, held low except for
    the half unit's one operating point and the trim loop's trials, so the
    transient runs the front-end's circuit.
    """
    body = frontend.body_with_half_unit(prf_dbm=-40, rf_on=rf_on)
    path = deck.write(corner, "* Micobal LO feedthrough after trim", body)
    vectors = drain_currents(corner)
    with Session(corner.workdir) as session:
        session.source(path.name)
        code, figures, drain = search_figures(session, corner, vectors)
        if rf_on:
            strobe.load(session, corner)
            figures.update(strobe.figures(session, corner.vdd, code, drain))
        frontend.set_code(session, code, corner.vdd, half=False)
        session.command("op")
        point = session.values(frontend.SA, frontend.SB, frontend.VDDA, frontend.FP)
        saved = SAVED if rf_on else SAVED_LO_ONLY
        session.command(f"save {saved}")
        session.command(f"tran 1p {RUN_S:.6g} 0 {STEP_S:.6g}")
        session.command(f"write lo_feedthrough.raw {saved}")
    return figures, code, point, raw.read(corner.workdir / "lo_feedthrough.raw")


def sense_units(cells_text):
    """MN's and MM's units, as the MOS devices with a diffusion on SA and on SB.

    An extracted core renames its devices and may swap drain and source, but
    keeps the labelled nets, so the units are found by what they connect to.
    """
    found = frontend.devices(cells_text)
    nets = {"mn": frontend.SA_NET, "mm": frontend.SB_NET}
    units = {group: netlist.on_diffusion(found, net) for group, net in nets.items()}
    for group, net in nets.items():
        if not units[group]:
            raise SimulationError(f"no MOS with a diffusion on {net}: the drain-current check has no units")
    both = {d.path for d in units["mn"]} & {d.path for d in units["mm"]}
    if both:
        raise SimulationError(f"{sorted(both)[0]} joins SA to SB: the units of MN and MM cannot be told apart")
    return units


def drain_currents(corner):
    """ngspice vectors of the channel currents of MN's and MM's units."""
    units = sense_units(netlist.read(corner.netlist))
    return {group: [netlist.channel_current(d) for d in chosen] for group, chosen in units.items()}


def drain_difference(currents, vectors):
    """Current of MN less that of MM, from the printed unit currents."""
    return sum(currents[v] for v in vectors["mn"]) - sum(currents[v] for v in vectors["mm"])


def search_figures(session, corner, vectors):
    """The search, with the true drain-current difference of MN and MM beside the sensed one.

    Also steps the half unit in at code 0111. Writes the trim table and returns
    the chosen code, the figures and the drain-current difference by code.
    """
    sensed, code, true = search(session, corner, vectors)
    frontend.set_code(session, HALF_CODE, corner.vdd, half=True)
    session.command("op")
    with_half = drain_difference(session.many(vectors["mn"] + vectors["mm"]), vectors)

    ohm = sense_ohm(corner.res)
    true_code = trim.choose_code(true)
    step = trim.lsb(true)
    errors = trim.step_errors(true)
    figures = {
        "untrimmed_ua": 1e6 * true[trim.DEFAULT_CODE],
        "code": code,
        "true_code": true_code,
        "sense_agrees": int(code == true_code),
        "code_at_range_end": int(trim.at_range_end(code)),
        "residual_ua": 1e6 * true[code],
        "residual_abs_ua": 1e6 * abs(true[code]),
        "sensed_residual_ua": 1e6 * sensed[code] / ohm,
        "lsb_ua": 1e6 * step,
        "step_error_lsb": max(abs(error) for error in errors.values()),
        "midscale_step_lsb": 1.0 + errors[trim.DEFAULT_CODE - 1],
        "half_step_lsb": (true[HALF_CODE] - with_half) / step,
        "mn_units": len(vectors["mn"]),
        "mm_units": len(vectors["mm"]),
    }
    with open(corner.workdir / "trim_table.txt", "w") as table_file:
        table_file.write("code  sensed_uA  drain_uA\n")
        for table_code in trim.CODES:
            table_file.write(f"{table_code:4d} {1e6 * sensed[table_code] / ohm:10.2f} {1e6 * true[table_code]:9.2f}\n")
    return code, figures, true


def search_with_loop(corner, loop=True):
    """The search and, with loop, the loop's decisions, at rest (LO and RF off); returns the
    search's code, the figures and the MN and MM unit vectors."""
    path = deck.write(corner, "* Micobal trim search", frontend.body_with_half_unit(rf_on=0, lo_amp=0))
    vectors = drain_currents(corner)
    with Session(corner.workdir) as session:
        session.source(path.name)
        code, figures, drain = search_figures(session, corner, vectors)
        if loop:
            strobe.load(session, corner)
            figures.update(strobe.figures(session, corner.vdd, code, drain))
    return code, figures, vectors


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
    if arguments and not lo_only:
        print("usage: python -m micobal.lo_feedthrough [lo_only | search_only]", file=sys.stderr)
        return 2
    corner = deck.Corner()
    figures, code, point, vectors = simulate(corner, rf_on=0 if lo_only else 1)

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
