"""The model's parameters from block runs at the corner, and its gain and IIP3 beside the transistors'."""

import json
import math
import sys

import numpy as np

from . import behaviour, deck, fit, frontend, netlist, raw, spectrum, trim
from .search import drain_currents, search
from .ngspice import Session, SimulationError
from .post import IF_HZ, LO_HZ, RF_HZ, conv_gain
from .sense import sense_ohm

# The lower level is the gain row's own; the upper one compresses the chain
# by a few tenths of a dB, which is still the cubic regime.
RF_LEVELS_DBM = (-40.0, -30.0)
# low enough that the tones compress each other by under 0.05 dB
TWO_TONE_DBM = -45.0
TANK_HZ = np.linspace(2.2e9, 2.6e9, 9)
# each gate about VLO; the pair is symmetric, so half the sweep serves
STEER_VOLTS = (0.0, 0.025, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.5)
STEERED_V = 0.4
# The IF settles within 3.5 ns at every corner (slow_cold is the slowest), so
# the two windows after the first serve.
RUN_S = 3 * spectrum.WINDOW_S
INJECTED_A = 100e-6     # about the signal current of each tail at -40 dBm
LO_PEAK_V = 0.6
# A 5 ps step moved the gain at -40 dBm by 0.03 dB from 2.5 ps at tt and halved the run.
STEP_S = 5e-12
LOAD_FARAD = 0.5e-12
NOMINAL_RF_OHM = 20.0

PROBES = """
* block-run sources, idle until an analysis turns them on
Itank 0 x1.rfout dc 0 ac 0
"""


def steering_probes(if_volts):
    """Quad gates forced about VLO, and the IF pins held at their balanced level.

    Each pin is held at DC through 1 H, and at AC through 1 F and a resistor
    that is 1 mohm for a short (tail currents) or 1 Tohm for an open (IF admittance).
    """
    lines = ["* quad gates forced to VLO plus and minus the steering voltage",
             "Vsteer steer 0 dc 0",
             "Egp x1.xcore.gp x1.vlo steer 0 1",
             "Egn x1.xcore.gn x1.vlo 0 steer 1",
             "* IF pins held",
             "Iifp 0 ifp dc 0 ac 0",
             "Iifn 0 ifn dc 0 ac 0",
             "* test currents into the tails",
             "Iinja x1.xcore.ta 0 dc 0 ac 0",
             "Iinjb x1.xcore.tb 0 dc 0 ac 0"]
    for pin, volts in zip(("p", "n"), if_volts):
        lines += [f"Vhold{pin} hold{pin} 0 dc {volts:.6g}",
                  f"Lhold{pin} if{pin} hold{pin} 1",
                  f"Chold{pin} if{pin} hold{pin}_ac 1",
                  f"Rhold{pin} hold{pin}_ac hold{pin} 1m"]
    return "\n" + "\n".join(lines) + "\n"


def ac(session, name, frequencies, vectors):
    """One AC run, its vectors as {name: complex array}."""
    frequencies = np.atleast_1d(frequencies)
    if len(frequencies) == 1:
        session.command(f"ac lin 1 {frequencies[0]:.6g} {frequencies[0]:.6g}")
    else:
        session.command(f"ac lin {len(frequencies)} {frequencies[0]:.6g} {frequencies[-1]:.6g}")
    session.command(f"write {name}.raw {' '.join(vectors)}")
    found = raw.read(session.workdir / f"{name}.raw")
    return {vector: raw.vector(found, vector) for vector in vectors}


def alter(session, *settings):
    for setting in settings:
        session.command(f"alter {setting}")


def switch_groups(cells_text):
    """The quad's switch units, by the tail and the IF pin they join."""
    found = frontend.devices(cells_text)
    groups = {}
    for tail in ("ta", "tb"):
        for pin in ("ifp", "ifn"):
            tail_net = f"x1.xcore.{tail}"
            chosen = [d for d in found if {d.drain, d.source} == {tail_net, pin}]
            if not chosen:
                raise SimulationError(f"no MOS joins {tail_net} to {pin}: the steering sweep has no switches")
            groups[tail, pin] = [netlist.channel_current(d) for d in chosen]
    return groups


def tran_gain(session, name, prf_dbm):
    emf = spectrum.dbm_to_emf(prf_dbm)
    session.command(f"alter @vrf[sin] = [ 0 {emf:.8g} {RF_HZ:.6g} ]")
    session.command("save v(ifp) v(ifn) v(vdd) i(vsupply) v(x1.xcore.gp)")
    session.command(f"tran 1p {RUN_S:.6g} 0 {STEP_S:.6g}")
    session.command(f"write {name}.raw v(ifp) v(ifn) v(vdd) i(vsupply) v(x1.xcore.gp)")
    return conv_gain(session.workdir, prf_dbm=prf_dbm, name=f"{name}.raw")["gain_db"]


def free_runs(corner, currents):
    """Operating point, trim search, AC runs with the quad at rest, and the transistors' gain."""
    body = frontend.body(prf_dbm=RF_LEVELS_DBM[0], rf_on=1, lo_amp=0.6) + PROBES
    path = deck.write(corner, "* Micobal model block runs, quad at rest", body, name="free.cir")
    found = {}
    with Session(corner.workdir, log_name="free.log") as session:
        session.source(path.name)

        # trim search, drain currents beside the sensed imbalance
        sensed, code, true = search(session, corner, currents)
        found.update(sensed=sensed, code=code, true=true)

        # operating point at code 1000
        frontend.set_code(session, trim.DEFAULT_CODE, corner.vdd)
        session.command("op")
        point = session.values("i(vsupply)", "v(ifp)", "v(ifn)")
        units = session.many(currents["mn"] + currents["mm"])
        found["i_supply"] = -point["i(vsupply)"]
        found["if_volts"] = (point["v(ifp)"], point["v(ifn)"])
        found["i_tail"] = 0.5 * sum(units.values())

        # LNA and input match
        found["lna"] = ac(session, "ac_lna", TANK_HZ, ["v(x1.rfout)", "v(rfin)", "v(rf_emf)"])
        alter(session, "vrf acmag=0", "itank acmag=1")
        found["tank"] = ac(session, "ac_tank", RF_HZ, ["v(x1.rfout)"])

        # LO pins and the gate divider
        alter(session, "itank acmag=0", "vlop acmag=1", "vlon acmag=1", "vlon acphase=180")
        found["lo"] = ac(session, "ac_lo", LO_HZ, ["v(lop)", "v(lon)", "v(x1.xcore.gp)", "v(x1.xcore.gn)"])

        # low gain: the LNA and its tank, before a transient's save list narrows what the runs keep
        alter(session, "vlop acmag=0", "vlon acmag=0", "vhg dc=0", "vrf acmag=1")
        found["lna_low"] = ac(session, "ac_lna_low", TANK_HZ, ["v(x1.rfout)", "v(rfin)", "v(rf_emf)"])
        alter(session, "vrf acmag=0", "itank acmag=1")
        found["tank_low"] = ac(session, "ac_tank_low", RF_HZ, ["v(x1.rfout)"])
        alter(session, "itank acmag=0")

        # conversion gain at the lower RF level in low gain, then at both levels in high gain, code 1000
        found["gain_low"] = tran_gain(session, f"gain_low_{abs(RF_LEVELS_DBM[0]):g}dbm", RF_LEVELS_DBM[0])
        alter(session, f"vhg dc={corner.vdd:.6g}")
        found["gains"] = {level: tran_gain(session, f"gain_{abs(level):g}dbm", level) for level in RF_LEVELS_DBM}
    return found


def steered_runs(corner, groups, if_volts):
    """Steering sweep with the tail signal current and IF admittance at each point,
    then the supply run with the quad steered all one way."""
    body = frontend.body(rf_on=1, lo_amp=0) + steering_probes(if_volts)
    # KLU failed every stepping of this operating point in one case (slow_cold, the trim's
    # bits reversed), and ngspice's fallback transient then stalls on the 1 H and 1 F of the
    # holds; the default solver converges, and these runs hold no transient.
    path = deck.write(corner, "* Micobal model block runs, quad steered", body, name="steered.cir", klu=False)
    vectors = [v for group in groups.values() for v in group]
    sweep = {"volts": [], "share_a": [], "share_b": [], "tails": [], "admittance": []}
    with Session(corner.workdir, log_name="steered.log") as session:
        session.source(path.name)
        for volts in STEER_VOLTS:
            alter(session, f"vsteer dc={volts:.6g}", "vrf acmag=1", "iifp acmag=0", "iifn acmag=0",
                  "rholdp 1m", "rholdn 1m")
            rf = ac(session, "ac_rf_steered", RF_HZ, ["i(vholdp)", "i(vholdn)", "v(x1.rfout)"])
            current = session.many(vectors)
            group = {key: sum(current[v] for v in names) for key, names in groups.items()}
            alter(session, "vrf acmag=0", "iifp acmag=1", "iifn acmag=1", "iifn acphase=180",
                  "rholdp 1e12", "rholdn 1e12")
            pins = ac(session, "ac_if_steered", IF_HZ, ["v(ifp)", "v(ifn)"])
            sweep["volts"].append(volts)
            sweep["share_a"].append(fit.steering(group["ta", "ifp"], group["ta", "ifn"]))
            sweep["share_b"].append(fit.steering(group["tb", "ifn"], group["tb", "ifp"]))
            sweep["tails"].append((value(rf, "i(vholdn)") - value(rf, "i(vholdp)")) / value(rf, "v(x1.rfout)"))
            sweep["admittance"].append(2.0 / (value(pins, "v(ifp)") - value(pins, "v(ifn)")))

        # a differential test current into the tails, steered all to IFP
        alter(session, f"vsteer dc={STEERED_V:g}", "iifp acmag=0", "iifn acmag=0", "rholdp 1m", "rholdn 1m",
              "iinja acmag=1", "iinjb acmag=1", "iinjb acphase=180")
        injected = ac(session, "ac_tails_steered", RF_HZ, ["i(vholdp)", "i(vholdn)"])

        alter(session, "iinja acmag=0", "iinjb acmag=0", "vsupply acmag=1")
        supply = ac(session, "ac_supply_steered", RF_HZ, ["i(vholdp)", "i(vholdn)", "v(x1.vdda)", "v(vdd)"])
    return {"sweep": {key: np.array(values) for key, values in sweep.items()}, "supply": supply,
            "tails_steered": (value(injected, "i(vholdn)") - value(injected, "i(vholdp)")) / 2.0}


def switching_run(corner, if_volts):
    """The quad converting a known differential tail current with its LO running, IF pins held."""
    body = frontend.body(rf_on=0, lo_amp=LO_PEAK_V) + f"""
* IF pins held at their balanced level
Vholdp ifp 0 dc {if_volts[0]:.6g}
Vholdn ifn 0 dc {if_volts[1]:.6g}
* test currents into the tails
Iinja x1.xcore.ta 0 dc 0 sin(0 {INJECTED_A:.6g} {RF_HZ:.6g})
Iinjb x1.xcore.tb 0 dc 0 sin(0 {-INJECTED_A:.6g} {RF_HZ:.6g})
"""
    path = deck.write(corner, "* Micobal model block run, quad switching", body, name="switching.cir")
    vectors = "i(vholdp) i(vholdn)"
    with Session(corner.workdir, log_name="switching.log") as session:
        session.source(path.name)
        session.command(f"save {vectors}")
        session.command(f"tran 1p {RUN_S:.6g} 0 {STEP_S:.6g}")
        session.command(f"write switching.raw {vectors}")
    found = raw.read(corner.workdir / "switching.raw")
    output = raw.vector(found, "i(vholdn)") - raw.vector(found, "i(vholdp)")
    return spectrum.tone(raw.vector(found, "time"), output, IF_HZ) / (2 * INJECTED_A)


def plain(data):
    """Block-run results in a form that JSON holds (complex as {"re", "im"}, keys as text)."""
    if isinstance(data, dict):
        return {str(key): plain(item) for key, item in data.items()}
    if isinstance(data, (list, tuple, np.ndarray)):
        return [plain(item) for item in data]
    if isinstance(data, (complex, np.complexfloating)):
        return {"re": float(data.real), "im": float(data.imag)}
    if isinstance(data, str):
        return data
    if isinstance(data, (bool, np.bool_)):
        return bool(data)
    if isinstance(data, (int, np.integer)):
        return int(data)
    return float(data)


def _key(text):
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def revive(data):
    """The inverse of plain: numbers and lists of numbers as numpy arrays."""
    if isinstance(data, dict):
        if set(data) == {"re", "im"}:
            return complex(data["re"], data["im"])
        return {_key(key): revive(item) for key, item in data.items()}
    if isinstance(data, list):
        items = [revive(item) for item in data]
        if items and all(isinstance(item, (int, float, complex)) for item in items):
            return np.array(items)
        return items
    return data


def value(run, vector):
    return complex(run[vector][0])


def parameters_from(corner, free, steered, switching):
    # Rf at its drawn value, scaled with the rppd sheet of the corner
    p = {"vdd_op": corner.vdd, "r_f": NOMINAL_RF_OHM * sense_ohm(corner.res) / sense_ohm("typ")}

    # input match and LNA tank
    lna = free["lna"]
    emf = lna["v(rf_emf)"]
    zin = lna["v(rfin)"] / ((emf - lna["v(rfin)"]) / 50.0)
    index = int(np.argmin(np.abs(TANK_HZ - RF_HZ)))
    p["r_in"] = float(zin[index].real)
    peak, centre, q = fit.fit_tank(TANK_HZ, lna["v(x1.rfout)"] / emf)
    p["f_tank"], p["q_tank"] = centre, q
    p["r_tank"] = float(value(free["tank"], "v(x1.rfout)").real)
    if p["r_tank"] <= 0 or p["r_in"] <= 0:
        raise fit.FitError("the LNA's input or tank resistance is not positive")
    p["gm_lna"] = peak * (p["r_in"] + 50.0) / p["r_in"] / p["r_tank"]

    # the same in low gain, where the shunt flattens the tank's response
    lna_low = free["lna_low"]
    peak_low, p["f_tank_low"], p["q_tank_low"] = fit.fit_tank(TANK_HZ, lna_low["v(x1.rfout)"] / lna_low["v(rf_emf)"])
    p["r_tank_low"] = float(value(free["tank_low"], "v(x1.rfout)").real)
    if p["r_tank_low"] <= 0:
        raise fit.FitError("the LNA's tank resistance in low gain is not positive")
    p["gm_lna_low"] = peak_low * (p["r_in"] + 50.0) / p["r_in"] / p["r_tank_low"]

    # transconductor, steered all to IFP: I(TA) - I(TB) = I(Vholdn) - I(Vholdp)
    sweep = steered["sweep"]
    ratio = complex(sweep["tails"][-1])
    p["g_rf"] = abs(ratio)
    p["phase_rf"] = math.degrees(math.atan2(ratio.imag, ratio.real))

    # third-order term from the two RF levels, on the model's linear v_x
    through = fit.tank_response(RF_HZ, peak, centre, q)
    levels = [(through * spectrum.dbm_to_emf(level), 10 ** (gain / 20)) for level, gain in free["gains"].items()]
    p["a3"] = fit.third_order(*levels)

    # tails and trim
    p["i_tail"] = free["i_tail"]
    p["code_trimmed"] = free["code"]
    p["di_trimmed"] = free["true"][free["code"]]
    p["i_lsb"] = fit.trim_line(free["true"])

    # supply coupling
    supply = steered["supply"]
    vdda = value(supply, "v(x1.vdda)") / value(supply, "v(vdd)")
    supply_tails = (value(supply, "i(vholdn)") - value(supply, "i(vholdp)")) / value(supply, "v(vdd)")
    p["k_s"] = fit.supply_coupling(supply_tails, vdda)
    p["c_f"] = fit.low_pass_capacitance(vdda, p["r_f"], RF_HZ)

    # quad steering and the LO pins
    lo = free["lo"]
    pins = value(lo, "v(lop)") - value(lo, "v(lon)")
    p["k_lo"] = abs((value(lo, "v(x1.xcore.gp)") - value(lo, "v(x1.xcore.gn)")) / pins)
    current = (1.0 - value(lo, "v(lop)")) / 50.0
    p["r_lo"], p["c_lo"] = fit.admittance_rc(current / value(lo, "v(lop)"), LO_HZ)

    # Quad switching. The DC sweep gives the width of the steering, with each
    # gate moved by the steering voltage. With the LO running the tails cannot
    # follow the edges, and the switching gain of the quad's LO-driven block run
    # (over its steered gain at AC) is lower than that width gives, so v_sw is
    # the width whose tanh has that fundamental.
    differential = 2 * np.asarray(sweep["volts"])
    shares = 0.5 * (sweep["share_a"] + sweep["share_b"])
    p["v_sw_dc"] = fit.fit_steering(np.concatenate([-differential, differential]), np.concatenate([-shares, shares]))
    lo_share = abs(1.0 / (1.0 + 50.0 * complex(1.0 / p["r_lo"], 2 * math.pi * LO_HZ * p["c_lo"])))
    gate_peak = p["k_lo"] * 2 * LO_PEAK_V * lo_share
    p["switching"] = 2 * switching / abs(steered["tails_steered"])
    p["v_sw"] = gate_peak / fit.tanh_drive(p["switching"])

    # IF pins. While all four switches conduct their output conductance lowers the
    # load by a quarter, but that lasts a few percent of the LO cycle, so the
    # admittance of the steering sweep is averaged over the cycle.
    admittance = fit.cycle_average(sweep["volts"], sweep["admittance"], 0.5 * gate_peak)
    p["r_load"], capacitance = fit.admittance_rc(admittance, IF_HZ)
    p["c_if"] = capacitance - LOAD_FARAD
    if p["c_if"] < 0:
        raise fit.FitError(f"the IF pins hold {1e15 * capacitance:.1f} fF, less than their 0.5 pF load")

    p["i_supply"] = free["i_supply"]
    return p


# printed name, parameter, scale
PRINTED = (
    ("r_in_ohm", "r_in", 1.0), ("gm_lna_ms", "gm_lna", 1e3), ("r_tank_ohm", "r_tank", 1.0),
    ("f_tank_ghz", "f_tank", 1e-9), ("q_tank", "q_tank", 1.0), ("gm_lna_low_ms", "gm_lna_low", 1e3),
    ("r_tank_low_ohm", "r_tank_low", 1.0), ("f_tank_low_ghz", "f_tank_low", 1e-9), ("q_tank_low", "q_tank_low", 1.0),
    ("g_rf_ms", "g_rf", 1e3),
    ("phase_rf_deg", "phase_rf", 1.0), ("a3_per_v2", "a3", 1.0), ("i_tail_ua", "i_tail", 1e6),
    ("di_trimmed_ua", "di_trimmed", 1e6), ("code_trimmed", "code_trimmed", 1.0), ("i_lsb_ua", "i_lsb", 1e6),
    ("k_s_ms", "k_s", 1e3), ("r_f_ohm", "r_f", 1.0), ("c_f_pf", "c_f", 1e12), ("k_lo", "k_lo", 1.0),
    ("v_sw_mv", "v_sw", 1e3), ("v_sw_dc_mv", "v_sw_dc", 1e3), ("switching_gain", "switching", 1.0),
    ("r_load_ohm", "r_load", 1.0), ("c_if_ff", "c_if", 1e15),
    ("r_lo_ohm", "r_lo", 1.0), ("c_lo_ff", "c_lo", 1e15), ("i_supply_ma", "i_supply", 1e3),
)


def main(arguments):
    if arguments:
        print("usage: python -m micobal.model", file=sys.stderr)
        return 2
    corner = deck.Corner()
    cells = netlist.read(corner.netlist)
    currents = drain_currents(corner)
    groups = switch_groups(cells)

    free = free_runs(corner, currents)
    steered = steered_runs(corner, groups, free["if_volts"])
    switching = switching_run(corner, free["if_volts"])
    runs = {"generated_by": f"python -m micobal.model at corner {corner.name}",
            "free": free, "steered": steered, "switching": switching}
    (corner.workdir / "block_runs.json").write_text(json.dumps(plain(runs)))
    parameters = parameters_from(corner, free, steered, switching)

    # the fitted card stays in the run folder for make model-sweeps
    (corner.workdir / "micobal_model.spice").write_text(
        f"* Generated by python -m micobal.model at corner {corner.name}: fitted from its block runs\n"
        + behaviour.card(parameters) + "\n")

    model_gain = behaviour.gain_db(corner.workdir, parameters, corner.vdd, corner.temp, RF_LEVELS_DBM[0])
    wanted, third = behaviour.two_tone(corner.workdir, parameters, corner.vdd, corner.temp, TWO_TONE_DBM)
    transistor_gain = free["gains"][RF_LEVELS_DBM[0]]
    model_gain_low = behaviour.gain_db(corner.workdir, parameters, corner.vdd, corner.temp, RF_LEVELS_DBM[0],
                                       name="model_gain_low", hg=0)

    figures = {
        "gain_error_db": abs(model_gain - transistor_gain),
        "gain_error_low_db": abs(model_gain_low - free["gain_low"]),
        "gain_low_transistor_db": free["gain_low"],
        "gain_low_model_db": model_gain_low,
        "iip3_dbm": behaviour.intercept_dbm(TWO_TONE_DBM, wanted, third),
        "gain_transistor_db": transistor_gain,
        "gain_model_db": model_gain,
        f"gain_transistor_{abs(RF_LEVELS_DBM[1]):g}dbm_db": free["gains"][RF_LEVELS_DBM[1]],
        "sensed_code": free["code"],
        "trim_inl_lsb": fit.trim_nonlinearity(free["true"]),
    }
    for name, key, scale in PRINTED:
        figures[name] = scale * parameters[key]
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, raw.RawFileError, spectrum.NoValue, fit.FitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
