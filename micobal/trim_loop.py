"""Trim loop bench: the whole loop co-simulated from a supply ramp, beside the sign-off search.

The sign-off search runs first, as in bench lo_feedthrough's session, without
the strobes of the loop's decisions, which bench lo_feedthrough prints for every
sample. Then the top level starts from a supply ramp with EN tied high and CAL
high, the logic as the flow's netlist on the kit's cell models in Icarus,
until DONE.
"""

import subprocess
import sys

import numpy as np

from . import deck, frontend, logic, raw
from .deck import ROOT
from .search import drain_difference, search_with_loop, swept
from .ngspice import Session, SimulationError
from .sense import sense_ohm
from .strobe import AZ_CYCLES, CYCLE_S

# whole loop: supply ramp with EN tied high, CAL high, the clock running
RAMP_S = 1e-6
COSIM_STOP_S = 10.2e-6
COSIM_STEP_S = 2e-9
COSIM_VIEW = ROOT / "benches" / "trimloop_cosim.spice"

# The kit's PSP cards switch on induced gate noise, and that internal node of one replica-sink
# unit rang from step to step at ss and 85 C after the ramp, which held the step near 0.3 ns
# and the run past 15 minutes. A teraohm from every node to ground damps it (2.4 us in under
# a minute there); the sense nets lose 0.06 pA to it.
SHUNT = ".options rshunt=1e12"
TOP_LEVEL = ROOT / "ip" / "micobal.spice"
COSIM_TOP = ("X1 rfin lop lon ifp ifn t3 t2 t1 t0 en cal clk done q3 q2 q1 q0 vdd 0 micobal\n"
             "Vcal cal 0 dc {vdd}\n"
             "Vclk clk 0 dc 0 pulse(0 {vdd} CLOCK_DELAY 100p 100p HALF_PERIOD PERIOD)\n"
             "Cdone done 0 10f\nCq3 q3 0 10f\nCq2 q2 0 10f\nCq1 q1 0 10f\nCq0 q0 0 10f")
COSIM_NETS = ["v(vdd)", "v(done)", "v(q3)", "v(q2)", "v(q1)", "v(q0)",
              "v(x1.th)", "v(x1.lat)", "v(x1.az)", "v(x1.cen)", "v(x1.cmp)", "v(x1.pg)", "v(en)",
              frontend.SA, frontend.SB]


def compile_logic(workdir):
    """The flow's netlist on the kit's cell models, as the vvp file that the co-simulation loads.

    The netlist is prepared as the logic bench prepares it, inside a wrapper with
    the RTL's ports in its order, which is the order of the co-simulation's vectors.
    """
    if not logic.NETLIST.is_file():
        raise SimulationError(f"no flow netlist {logic.NETLIST}: run make logic")
    models = logic.cell_models()
    text = logic.without_comments(logic.NETLIST.read_text())
    (workdir / "netlist.v").write_text(logic.prepared_netlist(text, logic.defined_modules(models)))
    (workdir / "wrapper.v").write_text(logic.wrapper(logic.ports(logic.module_text(text, logic.TOP))))
    command = [logic.tool("iverilog"), "-g2012", "-s", logic.WRAPPER, "-o", "trimloop.vvp",
               "wrapper.v", "netlist.v", *[str(path) for path in models]]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    (workdir / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed on the flow's netlist; see {workdir / 'iverilog.log'}")


def cosim_body():
    top = (COSIM_TOP.replace("CLOCK_DELAY", f"{CYCLE_S / 4:.6g}")
           .replace("HALF_PERIOD", f"{CYCLE_S / 2 - 100e-12:.6g}").replace("PERIOD", f"{CYCLE_S:.6g}"))
    values = dict(frontend.DEFAULTS, rf_on=0, lo_amp=0, vdd_start=0, ramp_s=RAMP_S)
    parameters = " ".join(f"{name}={value}" for name, value in values.items())
    fixture = frontend.FIXTURE.read_text()
    if fixture.count(frontend.FIXTURE_TOP) != 1:
        raise ValueError(f"{frontend.FIXTURE} does not instantiate the front-end as '{frontend.FIXTURE_TOP}'")
    return (f"{SHUNT}\n.param {parameters}\n.include {TOP_LEVEL}\n.include {COSIM_VIEW}\n"
            + fixture.replace(frontend.FIXTURE_TOP, top))


def crossing(time, values, level):
    above = np.nonzero(values > level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return time[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def cosimulate(corner, units, lsb_v):
    """The whole loop from a supply ramp; DONE time, code, residual and the sense's settling."""
    compile_logic(corner.workdir)
    path = deck.write(corner, "* Micobal trim loop from a supply ramp", cosim_body(), name="cosim.cir")
    currents = units["mn"] + units["mm"]
    saved = COSIM_NETS + currents
    with Session(corner.workdir, log_name="cosim.log") as session:
        session.source(path.name)
        session.command("save " + " ".join(saved))
        session.command(f"tran 1n {COSIM_STOP_S:.6g} 0 {COSIM_STEP_S:.6g}")
        session.command("write cosim.raw " + " ".join(saved))
    return cosim_figures(raw.read(corner.workdir / "cosim.raw"), corner.vdd, units, lsb_v)


def cosim_figures(vectors, vdd, units, lsb_v):
    currents = units["mn"] + units["mm"]
    time = raw.vector(vectors, "time")
    half = vdd / 2

    done_at = crossing(time, raw.vector(vectors, "v(done)"), half)
    bits = [raw.vector(vectors, f"v(q{bit})")[-1] > half for bit in (3, 2, 1, 0)]
    code = sum(int(level) << bit for level, bit in zip(bits, (3, 2, 1, 0)))
    last = {name: swept(vectors, name)[-1] for name in currents}
    residual = drain_difference(last, units)

    # settling of the sense after each code step, to 0.1 LSB of its level when AZ falls, and how
    # far the comparator's switching has moved it by the strobe
    sense = raw.vector(vectors, frontend.SA) - raw.vector(vectors, frontend.SB)
    lat = raw.vector(vectors, "v(x1.lat)") > half
    az = raw.vector(vectors, "v(x1.az)") > half
    th = raw.vector(vectors, "v(x1.th)") > half
    # a bit starts where its trial code is applied: TH rising for the first, AZ rising for the rest
    starts = np.nonzero((th[1:] & ~th[:-1]) | (th[1:] & az[1:] & ~az[:-1]))[0] + 1
    ends = np.nonzero(~az[1:] & az[:-1])[0] + 1
    strobes = np.nonzero(lat[1:] & ~lat[:-1])[0] + 1
    settle, kick = [], []
    for start in starts:
        end = ends[ends > start]
        strobe_at = strobes[strobes > start]
        if len(end) == 0 or len(strobe_at) == 0:
            raise SimulationError("a bit of the co-simulated loop has no end of auto-zero or no strobe")
        held = sense[end[0] - 1]
        away = np.nonzero(np.abs(sense[start:end[0]] - held) > 0.1 * lsb_v)[0]
        settle.append(time[start + away[-1]] - time[start] if len(away) else 0.0)
        kick.append(abs(sense[strobe_at[0]] - held))
    return {
        # a DONE that never rises reads as the end of the run, which the row's 10 us fails
        "cosim_done_us": 1e6 * (done_at if done_at is not None else time[-1]),
        "cosim_done_seen": int(done_at is not None),
        "cosim_code": code,
        "cosim_residual_ua": 1e6 * residual,
        "cosim_residual_abs_ua": 1e6 * abs(residual),
        "cosim_strobes": len(strobes),
        "cosim_settle_ns": 1e9 * max(settle),
        "settle_window_ns": 1e9 * AZ_CYCLES * CYCLE_S,
        "cosim_strobe_shift_uv": 1e6 * max(kick),
    }


def main(arguments):
    if arguments:
        print("usage: python -m micobal.trim_loop", file=sys.stderr)
        return 2
    corner = deck.Corner()
    code, figures, units = search_with_loop(corner, loop=False)

    lsb_v = 1e-6 * figures["lsb_ua"] * sense_ohm(corner.res)
    cosim = cosimulate(corner, units, lsb_v)
    cosim["cosim_code_error"] = abs(cosim["cosim_code"] - code)
    figures.update(cosim)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, logic.BenchError, raw.RawFileError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
