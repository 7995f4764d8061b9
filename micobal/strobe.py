"""The trim loop's search decided by the transistor comparator, inside the sign-off search's session.

The session holds two circuits: the front-end of the search, and the
comparator with the bias block that feeds its IBC. For each bit the
front-end's operating point at the trial code less one, half unit on, gives
V(SA) and V(SB); the comparator then sees them through the sense resistance in
a short transient that starts auto-zeroed, runs the logic's amplification and
strobe phases, and reads the output. A strobe transient of the whole extracted
front-end cost about as much as its LO transient, so the front-end stays at
its operating point. Bench trim_loop runs the comparator on the sense nets
themselves, from a supply ramp to DONE.
"""

from . import deck, frontend, raw
from .ngspice import SimulationError
from .sense import sense_ohm

CLOCK_HZ = 16e6
CYCLE_S = 1 / CLOCK_HZ

# phases of one bit in clock cycles, as the logic counts them
AZ_CYCLES = 12
AMP_CYCLES = 4

# The operating point holds the stored offset, so AZ only has to fall; the output is
# read 60 ns into the strobe, well before the logic samples it.
AZ_HOLD_S = 20e-9
EDGE_S = 100e-12
READ_S = 60e-9
STROBE_S = AZ_HOLD_S + AMP_CYCLES * CYCLE_S + READ_S

# circuits of the session, most recently loaded first
COMPARATOR_CIRCUIT = 1
FRONT_END_CIRCUIT = 2

COMPARATOR = f"""
Vsupply vdd 0 {{vdd}}
Xbias vdd iblna ibn ibp vlo vcas ibc pg vdd 0 bias
Viblna iblna 0 {{vdd/2}}
Vibn ibn 0 {{vdd/2}}
Vibp ibp 0 {{vdd/2}}
Vsa sa_src 0 dc 0.06
Vsb sb_src 0 dc 0.06
Rsa sa_src sa SENSE_OHM
Rsb sb_src sb SENSE_OHM
Xcomp sa sb az lat cen cmp ibc vdd 0 comp
Ccmp cmp 0 10f
Vcen cen 0 dc {{vdd}}
Vaz az 0 dc {{vdd}} pwl(0 {{vdd}} {AZ_HOLD_S:.6g} {{vdd}} {AZ_HOLD_S + EDGE_S:.6g} 0)
Vlat lat 0 dc 0 pwl(0 0 {AZ_HOLD_S + AMP_CYCLES * CYCLE_S:.6g} 0 {AZ_HOLD_S + AMP_CYCLES * CYCLE_S + EDGE_S:.6g} {{vdd}})
"""
OUTPUT = "v(cmp)"


def load(session, corner):
    """Add the comparator's circuit to a session that holds the front-end, and return to the front-end."""
    body = COMPARATOR.replace("SENSE_OHM", f"{sense_ohm(corner.res):.6g}")
    path = deck.write(corner, "* Micobal trim loop comparator", body, name="comparator.cir")
    session.source(path.name)
    session.command(f"setcirc {FRONT_END_CIRCUIT}")


def strobe(session, vdd, applied, half):
    """One decision at a code: whether the comparator finds V(SA) above V(SB), and V(SA) - V(SB)."""
    frontend.set_code(session, applied, vdd, half=half)
    session.command("op")
    point = session.values(frontend.SA, frontend.SB)
    session.command(f"setcirc {COMPARATOR_CIRCUIT}")
    session.command(f"alter vsa dc = {point[frontend.SA]:.9g}")
    session.command(f"alter vsb dc = {point[frontend.SB]:.9g}")
    session.command(f"save {OUTPUT}")
    session.command(f"tran 2n {STROBE_S:.6g} 0 5n")
    session.command(f"write strobe.raw {OUTPUT}")
    session.command("delete all")
    session.command(f"setcirc {FRONT_END_CIRCUIT}")
    level = raw.vector(raw.read(session.workdir / "strobe.raw"), OUTPUT)[-1]
    if 0.2 * vdd < level < 0.8 * vdd:
        raise SimulationError(f"the comparator's output ends at {level:.3f} V at code {applied}, at neither level")
    return level > vdd / 2, point[frontend.SA] - point[frontend.SB]


def search(session, vdd):
    """The logic's search: each bit kept if the code less one half is still short of the balance."""
    code, decisions = 0, []
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        short, sensed = strobe(session, vdd, trial - 1, half=True)
        decisions.append((trial, short, sensed))
        if short:
            code = trial
    return code, decisions


def figures(session, vdd, search_code, drain_by_code):
    """The loop's code and what it leaves, beside the sign-off search's code.

    drain_by_code holds the drain-current difference of MN and MM in amperes by code.
    """
    code, decisions = search(session, vdd)
    return {
        "loop_code": code,
        "loop_code_error": abs(code - search_code),
        "loop_residual_ua": 1e6 * drain_by_code[code],
        "loop_residual_abs_ua": 1e6 * abs(drain_by_code[code]),
        "loop_margin_uv": min(1e6 * abs(sensed) for _, _, sensed in decisions),
        "loop_against_sense": sum(int(short != (sensed > 0)) for _, short, sensed in decisions),
    }
