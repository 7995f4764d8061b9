"""Decks of the compiled model in the front-end's fixture, in place of X1."""

import math

from . import frontend, raw, spectrum
from .ngspice import Session
from .post import IF_HZ, if_differential

MODULE = "micobal"
CARD = "micobal_fe"
TOP_LINE = "X1 rfin lop lon ifp ifn t3 t2 t1 t0 hg en vdd 0 frontend"
RF_LINE = "Vrf rf_emf 0 dc 0 ac {rf_on} sin(0 {rf_emf} 2.4g)"

SECOND_TONE_HZ = 2.45e9
IM3_IF_HZ = 250e6
TWO_TONE_WINDOW_S = 20e-9       # whole periods of 250, 300 and 350 MHz and of both tones
TWO_TONE_SETTLE_S = 15e-9       # with the IF capacitor the start still moved IM3 by 1.2 dB after 5 ns at slow; gone by 10 ns
STEP_S = 2.5e-12

# parameters of model/micobal.va, in its order
PARAMETERS = ("r_in", "gm_lna", "r_tank", "f_tank", "q_tank", "gm_lna_low", "r_tank_low", "f_tank_low",
              "q_tank_low", "g_rf", "phase_rf", "a3",
              "i_tail", "di_trimmed", "code_trimmed", "i_lsb", "k_s", "r_f", "c_f", "vdd_op",
              "k_lo", "v_sw", "r_load", "c_if", "r_lo", "c_lo", "i_supply")


def card(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    values = " ".join(f"{name}={parameters[name]:.8g}" for name in PARAMETERS)
    return f".model {CARD} {MODULE} {values}"


def fixture(two_tone=False):
    """The front-end fixture with the model in place of X1, and optionally a second RF tone."""
    text = frontend.FIXTURE.read_text()
    lines = text.splitlines()
    for wanted in (TOP_LINE, RF_LINE):
        if lines.count(wanted) != 1:
            raise ValueError(f"{frontend.FIXTURE.name} no longer holds the line '{wanted}' exactly once")
    replaced = []
    for line in lines:
        if line == TOP_LINE:
            line = f"N1 rfin lop lon ifp ifn t3 t2 t1 t0 hg en vdd 0 {CARD}"
        elif line == RF_LINE and two_tone:
            line = ("Vrf rf_emf rf_second dc 0 sin(0 {rf_emf} 2.4g)\n"
                    f"Vrf2 rf_second 0 dc 0 sin(0 {{rf_emf}} {SECOND_TONE_HZ:g})")
        replaced.append(line)
    return "\n".join(replaced) + "\n"


def deck(parameters, vdd, temp, two_tone=False, **changes):
    return "\n".join([
        "* Micobal behavioural model in the front-end fixture",
        f".param vdd={vdd:.6g}",
        f".temp {temp:.6g}",
        card(parameters),
        frontend.body(**changes).replace(f".include {frontend.FIXTURE}\n", ""),
        fixture(two_tone),
        ".end",
        "",
    ])


def transient(folder, name, text, stop_s, vectors="v(ifp) v(ifn)", osdi=None):
    """Run a model deck's transient in its own session and return its raw vectors.

    Under signoff the compiled model is loaded already; elsewhere osdi names it.
    """
    path = folder / f"{name}.cir"
    path.write_text(text)
    with Session(folder, log_name=f"{name}.log") as session:
        if osdi is not None:
            session.command(f"osdi {osdi}")
        session.source(path.name)
        session.command(f"save {vectors}")
        session.command(f"tran 1p {stop_s:.6g} 0 {STEP_S:.6g}")
        session.command(f"write {name}.raw {vectors}")
    return raw.read(folder / f"{name}.raw")


def conversion_gain_db(vectors, prf_dbm):
    output = spectrum.tone(raw.vector(vectors, "time"), if_differential(vectors), IF_HZ)
    return float(spectrum.db(output / (spectrum.dbm_to_emf(prf_dbm) / 2.0)))


def gain_db(folder, parameters, vdd, temp, prf_dbm=-40.0, name="model_gain", osdi=None, **changes):
    text = deck(parameters, vdd, temp, prf_dbm=prf_dbm, **changes)
    vectors = transient(folder, name, text, 4 * spectrum.WINDOW_S, osdi=osdi)
    return conversion_gain_db(vectors, prf_dbm)


def two_tone(folder, parameters, vdd, temp, prf_dbm, name="model_two_tone", osdi=None):
    """Wanted IF and IM3 amplitudes (V) from tones at 2.40 and 2.45 GHz, prf_dbm each."""
    text = deck(parameters, vdd, temp, two_tone=True, prf_dbm=prf_dbm)
    vectors = transient(folder, name, text, TWO_TONE_SETTLE_S + 2 * TWO_TONE_WINDOW_S, osdi=osdi)
    time = raw.vector(vectors, "time")
    output = if_differential(vectors)
    wanted = spectrum.tone(time, output, IF_HZ, window=TWO_TONE_WINDOW_S)
    third = spectrum.tone(time, output, IM3_IF_HZ, window=TWO_TONE_WINDOW_S)
    return wanted, third


def intercept_dbm(prf_dbm, wanted, third):
    """Input third-order intercept from one two-tone level, each tone at prf_dbm."""
    return prf_dbm + 0.5 * float(spectrum.db(wanted / third))
