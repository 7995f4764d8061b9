"""LO feedthrough after the trim search, in one ngspice session.

The search steps the code from 0 to 15 at the DC operating point and keeps the
code whose V(SA) - V(SB) is smallest; the transient then runs at that code in
the same session, so a mismatch sample keeps its draw. With the argument
lo_only the RF source is at rest, and the bench prints the 4.2 GHz swing on
the tails, the LNA output and the fold node beside the LO left at the IF.
With search_only it runs the search alone, with the drain currents of MN and
MM beside the sensed imbalance, which suits long mismatch runs.
"""

import math
import sys

from . import deck, frontend, netlist, raw, spectrum, trim
from .ngspice import Session, SimulationError
from .post import IF_HZ, LO_HZ, if_differential, mean_over_last_window
from .spectrum import WINDOW_S
from .sense import load_ohm, sense_ohm

TAIL_HZ = 2 * LO_HZ

# the half-LSB unit's step is read beside code 0111, where most parts land
HALF_CODE = 7

# Eight IF periods: a well-trimmed LO tone is 50 dB under the IF, and at 20 ns
# the slow settling of the tail balance still moved it by 0.5 dB per window.
RUN_S = 8 * WINDOW_S

# A 2.5 ps limit left a 46.8 dB rejection 0.07 dB from its 1 ps value; 5 ps moved it 0.3 dB.
STEP_S = 2.5e-12

# what each mode reads from the transient
SAVED = "v(ifp) v(ifn) v(x1.xcore.sa) v(x1.xcore.sb)"
SAVED_LO_ONLY = SAVED + " v(x1.xcore.ta) v(x1.xcore.tb) v(x1.rfout) v(x1.xcore.fp)"


def search(session, corner, also=None):
    """Imbalance V(SA) - V(SB) in volts for every code, and the chosen code.

    also, if given, is called at each code's operating point and its results
    come back as a third table.
    """
    table, extra = {}, {}
    for code in trim.CODES:
        frontend.set_code(session, code, corner.vdd)
        session.command("op")
        point = session.values(frontend.SA, frontend.SB)
        table[code] = point[frontend.SA] - point[frontend.SB]
        if also is not None:
            extra[code] = also(session)
    return table, trim.choose_code(table), extra


def simulate(corner, rf_on):
    body = frontend.body(prf_dbm=-40, rf_on=rf_on)
    path = deck.write(corner, "* Micobal LO feedthrough after trim", body)
    with Session(corner.workdir) as session:
        session.source(path.name)
        table, code, _ = search(session, corner)
        frontend.set_code(session, code, corner.vdd)
        session.command("op")
        point = session.values(frontend.SA, frontend.SB, frontend.VDDA, frontend.FP)
        saved = SAVED if rf_on else SAVED_LO_ONLY
        session.command(f"save {saved}")
        session.command(f"tran 1p {RUN_S:.6g} 0 {STEP_S:.6g}")
        session.command(f"write lo_feedthrough.raw {saved}")
    return table, code, point, raw.read(corner.workdir / "lo_feedthrough.raw")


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


def search_only(corner):
    """The search, with the true drain-current difference of MN and MM beside the sensed one."""
    path = deck.write(corner, "* Micobal trim search", frontend.body_with_half_unit(rf_on=0, lo_amp=0))
    vectors = drain_currents(corner)

    def at_point(session):
        return drain_difference(session.many(vectors["mn"] + vectors["mm"]), vectors)

    with Session(corner.workdir) as session:
        session.source(path.name)
        sensed, code, true = search(session, corner, at_point)

        # half unit at mid-scale
        frontend.set_code(session, HALF_CODE, corner.vdd, half=True)
        session.command("op")
        with_half = at_point(session)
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
    table, code, point, vectors = simulate(corner, rf_on=0 if lo_only else 1)

    ohm = sense_ohm(corner.res)
    time = raw.vector(vectors, "time")
    output = if_differential(vectors)
    leak = spectrum.tone(time, output, LO_HZ)
    imbalance = (point[frontend.SA] - point[frontend.SB]) / ohm
    running = (mean_over_last_window(vectors, "v(x1.xcore.sa)")
               - mean_over_last_window(vectors, "v(x1.xcore.sb)")) / ohm

    figures = {}
    if lo_only:
        for net in ("ta", "tb", "rfout", "fp"):
            level = "x1" if net == "rfout" else "x1.xcore"
            figures[f"{net}_4g2_mv"] = 1e3 * spectrum.tone(time, raw.vector(vectors, f"v({level}.{net})"), TAIL_HZ)
        figures["if_lo_uv"] = 1e6 * leak
        figures["if_lo_predicted_uv"] = 1e6 * 4 / math.pi * abs(running) * load_ohm(corner.res, LO_HZ)
    else:
        wanted = spectrum.tone(time, output, IF_HZ)
        figures["rejection_db"] = spectrum.db(wanted / leak)
    figures["code"] = code
    figures["code_at_range_end"] = int(trim.at_range_end(code))
    figures["sa_mv"] = 1e3 * point[frontend.SA]
    figures["sb_mv"] = 1e3 * point[frontend.SB]
    figures["imbalance_ua"] = 1e6 * imbalance
    figures["imbalance_lo_running_ua"] = 1e6 * running
    figures["vdda_fp_mv"] = 1e3 * (point[frontend.VDDA] - point[frontend.FP])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    with open(corner.workdir / "trim_table.txt", "w") as table_file:
        for table_code, sensed in table.items():
            table_file.write(f"{table_code:2d} {1e6 * sensed / ohm:9.2f} uA\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, raw.RawFileError, spectrum.NoValue, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
