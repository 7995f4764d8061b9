"""The trim loop's search decided by the transistor comparator, inside the sign-off search's session.

The comparator sits on the front-end's sense nets with its bias from the bias
block's IBC. Each bit is a short transient that starts from the operating point
at the trial code less one with the half unit on, AZ high, then runs the
logic's amplification and strobe phases and reads the comparator's output.
"""

from . import frontend, raw
from .ngspice import SimulationError

CLOCK_HZ = 16e6
CYCLE_S = 1 / CLOCK_HZ

# phases of one bit in clock cycles, as the logic counts them
AZ_CYCLES = 12
AMP_CYCLES = 4

# The operating point holds the stored offset and the settled code, so AZ only has to
# fall; the output is read 60 ns into the strobe, well before the logic samples it.
AZ_HOLD_S = 20e-9
EDGE_S = 100e-12
READ_S = 60e-9
STROBE_S = AZ_HOLD_S + AMP_CYCLES * CYCLE_S + READ_S

# AZ and LAT are gated by Vstrobing, so the same deck runs the LO transient with the comparator off
COMPARATOR = f"""
Xcomp {frontend.SA_NET} {frontend.SB_NET} az lat cen cmp x1.ibc vdd 0 comp
Ccmp cmp 0 10f
Vcen cen 0 dc {{vdd}}
Vstrobing strobing 0 dc 1
Vaz_phase az_phase 0 dc 1 pwl(0 1 {AZ_HOLD_S:.6g} 1 {AZ_HOLD_S + EDGE_S:.6g} 0)
Vlat_phase lat_phase 0 dc 0 pwl(0 0 {AZ_HOLD_S + AMP_CYCLES * CYCLE_S:.6g} 0 {AZ_HOLD_S + AMP_CYCLES * CYCLE_S + EDGE_S:.6g} 1)
Baz az 0 V = {{vdd}} * V(az_phase) * V(strobing)
Blat lat 0 V = {{vdd}} * V(lat_phase) * V(strobing)
"""
OUTPUT = "v(cmp)"

# the fixture's running sources, at rest while the loop runs
RUNNING = ("vlop", "vlon", "vrf")


def strobe(session, vdd, applied, half):
    """One decision at a code: whether the comparator finds V(SA) above V(SB), and V(SA) - V(SB)."""
    frontend.set_code(session, applied, vdd, half=half)
    probes = f"{OUTPUT} {frontend.SA} {frontend.SB}"
    session.command(f"save {probes}")
    session.command(f"tran 2n {STROBE_S:.6g} 0 5n")
    session.command(f"write strobe.raw {probes}")
    session.command("delete all")
    vectors = raw.read(session.workdir / "strobe.raw")
    level = raw.vector(vectors, OUTPUT)[-1]
    sensed = raw.vector(vectors, frontend.SA)[0] - raw.vector(vectors, frontend.SB)[0]
    if 0.2 * vdd < level < 0.8 * vdd:
        raise SimulationError(f"the comparator's output ends at {level:.3f} V at code {applied}, at neither level")
    return level > vdd / 2, sensed


def search(session, vdd):
    """The logic's search: each bit kept if the code less one half is still short of the balance.

    The LO and RF sources rest meanwhile, as at start-up, and run again afterwards.
    """
    waves = {name: session.command(f"echo $&@{name}[sin]")[-1].split() for name in RUNNING}
    for name, wave in waves.items():
        if len(wave) < 3:
            raise SimulationError(f"could not read the sine of {name}: {wave!r}")
        session.command(f"alter @{name}[sin] = [ {wave[0]} 0 {' '.join(wave[2:])} ]")

    code, decisions = 0, []
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        short, sensed = strobe(session, vdd, trial - 1, half=True)
        decisions.append((trial, short, sensed))
        if short:
            code = trial

    for name, wave in waves.items():
        session.command(f"alter @{name}[sin] = [ {' '.join(wave)} ]")
    return code, decisions


def figures(session, vdd, search_code, drain_by_code):
    """The loop's code and what it leaves, beside the sign-off search's code.

    drain_by_code holds the drain-current difference of MN and MM in amperes by code.
    Leaves the comparator off, as the logic does once DONE is high.
    """
    code, decisions = search(session, vdd)
    comparator_off(session)
    return {
        "loop_code": code,
        "loop_code_error": abs(code - search_code),
        "loop_residual_ua": 1e6 * drain_by_code[code],
        "loop_residual_abs_ua": 1e6 * abs(drain_by_code[code]),
        "loop_margin_uv": min(1e6 * abs(sensed) for _, _, sensed in decisions),
        "loop_against_sense": sum(int(short != (sensed > 0)) for _, short, sensed in decisions),
    }


def comparator_off(session):
    session.command("alter vstrobing dc = 0")
    session.command("alter vcen dc = 0")
