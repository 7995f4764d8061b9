"""The sign-off trim search, in a session that holds the front-end.

The search steps the code from 0 to 15 at the DC operating point and keeps the
code whose V(SA) - V(SB) is smallest, with the drain currents of MN and MM
beside the sensed imbalance and the half unit's step at code 0111. Benches
lo_feedthrough, trim_loop, lo_term and model, and the drift over temperature,
all start from it.
"""

from contextlib import contextmanager

from . import deck, frontend, netlist, raw, strobe, trim
from .ngspice import Session, SimulationError
from .sense import sense_ohm

# the half-LSB unit's step is read beside code 0111, where most parts land
HALF_CODE = 7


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


def search_figures(session, corner, vectors):
    """The search, with the true drain-current difference of MN and MM beside the sensed one.

    Also steps the half unit in at code 0111. Writes the trim table and returns
    the chosen code, the figures and the drain-current difference by code.
    """
    sensed, code, true = search(session, corner, vectors)
    frontend.set_code(session, HALF_CODE, corner.vdd, half=True)
    session.command("op")
    with_half = drain_difference(session.many(vectors["mn"] + vectors["mm"]), vectors)
    # the search's sweeps do not set TH, so a later search must not find the half unit on
    frontend.set_code(session, HALF_CODE, corner.vdd, half=False)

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


# The specification's temperature range. A part trims once, at start-up, and then runs
# anywhere in it.
TEMPERATURE_RANGE_C = (-40.0, 85.0)


def far_temperature(temp):
    """The other end of the range: -40 C for a corner at the hot end, 85 C otherwise."""
    low, high = TEMPERATURE_RANGE_C
    return low if temp >= high else high


@contextmanager
def temperature(session, corner, temp):
    """The session at another temperature, so the same process, supply and mismatch draw, and
    back at the corner's own temperature afterwards."""
    session.command(f"option temp={temp:g}")
    try:
        yield
    finally:
        session.command(f"option temp={corner.temp:g}")


def search_at(session, corner, vectors, temp):
    """The search at another temperature in the same session."""
    with temperature(session, corner, temp):
        return search(session, corner, vectors)


def far_end(session, corner, vectors, drain):
    """The code that the search finds at the far end of the range, held at the corner's own
    temperature, and the drift of the drain-current difference at code 1000 from -40 to 85 C.

    drain holds the corner's drain-current difference by code, from its own search. A corner
    inside the range is searched at both ends for the drift.
    """
    far = far_temperature(corner.temp)
    _, far_code, far_drain = search_at(session, corner, vectors, far)
    at = {corner.temp: drain, far: far_drain}
    for end in TEMPERATURE_RANGE_C:
        if end not in at:
            at[end] = search_at(session, corner, vectors, end)[2]
    low, high = TEMPERATURE_RANGE_C
    return {
        "far_temp_c": far,
        "far_code": far_code,
        "far_residual_ua": 1e6 * drain[far_code],
        "far_residual_abs_ua": 1e6 * abs(drain[far_code]),
        "drift_1000_ua": 1e6 * (at[high][trim.DEFAULT_CODE] - at[low][trim.DEFAULT_CODE]),
    }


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
