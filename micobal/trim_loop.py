"""Trim loop bench: the whole loop co-simulated from a supply ramp, beside the sign-off search.

The sign-off search runs first, as in bench lo_feedthrough's session, without
the strobes of the loop's decisions, which bench lo_feedthrough prints for every
sample. Then the top level starts from a supply ramp with EN tied high and CAL
high, the logic as the flow's netlist on the kit's cell models in Icarus,
until DONE.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import deck, frontend, logic, raw
from .deck import ROOT
from .search import drain_difference, search_with_loop, swept
from .ngspice import Session, SimulationError
from .sense import sense_ohm

# whole loop: supply ramp with EN tied high, CAL high, the clock running
CLOCK_HZ = 16e6
QUARTER_CYCLES = 4
RAMP_S = 1e-6
# DONE comes at most 8.6 us after PG at any listed reference, and PG before the ramp's end
RUN_AFTER_RAMP_S = 9.2e-6
COSIM_STEP_S = 2e-9
COSIM_VIEW = ROOT / "benches" / "trimloop_cosim.spice"

# The kit's PSP cards switch on induced gate noise, and that internal node of one replica-sink
# unit rang from step to step at ss and 85 C after the ramp, which held the step near 0.3 ns
# and the run past 15 minutes. A teraohm from every node to ground damps it (2.4 us in under
# a minute there); the sense nets lose 0.06 pA to it.
SHUNT = ".options rshunt=1e12"
TOP_LEVEL = ROOT / "ip" / "micobal.spice"
COSIM_TOP = ("X1 rfin lop lon ifp ifn t3 t2 t1 t0 CQ_PINS hg en cal clk done q3 q2 q1 q0 vdd 0 micobal\n"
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


def cosim_body(clock_hz, quarter, ramp_s):
    cycle_s = 1 / clock_hz
    # the setting's pins tied to the supply rails
    pins = " ".join("vdd" if quarter >> bit & 1 else "0" for bit in (3, 2, 1, 0))
    top = (COSIM_TOP.replace("CQ_PINS", pins).replace("CLOCK_DELAY", f"{cycle_s / 4:.6g}")
           .replace("HALF_PERIOD", f"{cycle_s / 2 - 100e-12:.6g}").replace("PERIOD", f"{cycle_s:.6g}"))
    values = dict(frontend.DEFAULTS, rf_on=0, lo_amp=0, vdd_start=0, ramp_s=ramp_s)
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


def cosimulate(corner, units, lsb_v, clock_hz=CLOCK_HZ, quarter=QUARTER_CYCLES, ramp_s=RAMP_S):
    """The whole loop from a supply ramp; DONE time, code, residual and the sense's settling."""
    compile_logic(corner.workdir)
    body = cosim_body(clock_hz, quarter, ramp_s)
    path = deck.write(corner, "* Micobal trim loop from a supply ramp", body, name="cosim.cir")
    stop_s = ramp_s + RUN_AFTER_RAMP_S
    currents = units["mn"] + units["mm"]
    saved = COSIM_NETS + currents
    with Session(corner.workdir, log_name="cosim.log") as session:
        session.source(path.name)
        session.command("save " + " ".join(saved))
        session.command(f"tran 1n {stop_s:.6g} 0 {COSIM_STEP_S:.6g}")
        session.command("write cosim.raw " + " ".join(saved))
    az_s = 3 * max(quarter, 4) / clock_hz
    return cosim_figures(raw.read(corner.workdir / "cosim.raw"), corner.vdd, units, lsb_v, az_s)


def cosim_figures(vectors, vdd, units, lsb_v, az_s):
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
    supply = raw.vector(vectors, "v(vdd)")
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
    strobe_vdd = [supply[index] for index in strobes]
    return {
        # a DONE that never rises reads as the end of the run, which the row's 10 us fails
        "cosim_done_us": 1e6 * (done_at if done_at is not None else time[-1]),
        "cosim_done_seen": int(done_at is not None),
        "cosim_code": code,
        "cosim_residual_ua": 1e6 * residual,
        "cosim_residual_abs_ua": 1e6 * abs(residual),
        "cosim_strobes": len(strobes),
        "cosim_settle_ns": 1e9 * max(settle),
        "settle_window_ns": 1e9 * az_s,
        "cosim_strobe_shift_uv": 1e6 * max(kick),
        "cosim_pg_vdd": pg_supply(vectors, supply),
        "cosim_first_strobe_vdd": min(strobe_vdd) if strobe_vdd else 0.0,
        "cosim_last_strobe_vdd": max(strobe_vdd) if strobe_vdd else 0.0,
    }


def pg_supply(vectors, supply):
    """VDD where PG first rises past half of VDD, or 0 where it never does."""
    pg = raw.vector(vectors, "v(x1.pg)")
    rising = np.nonzero((pg > supply / 2) & (supply > 0.2))[0]
    return float(supply[rising[0]]) if len(rising) else 0.0


# make loop-clocks: its benches and the figures that its record shows
RECORD_BENCHES = ("trim_loop_26mhz", "trim_loop_48mhz", "trim_loop_ramp", "trim_loop_ramp_20us")
RECORD_CORNERS = ("tt", "slow", "fast", "slow_cold")


def read_figures(log):
    """The 'name = value' lines of a bench's output."""
    found = re.findall(r"^(\w+) = ([-+0-9.eE]+)$", Path(log).read_text(), re.MULTILINE)
    return {name: float(value) for name, value in found}


def record(folders, ramp_folder, title):
    """The co-simulations of make loop-clocks and the 100 us ramps of bench bias_ramp, as markdown."""
    lines = [f"# {title}", "",
             "Whole loop from a supply ramp with EN and CAL tied high, without mismatch: the extracted core,",
             "the comparator and the bias on transistors, the flow's netlist in Icarus. The search's code is",
             "that of the settled supply, found in the same session before the co-simulation.", "",
             "| Bench | Corner | CLK, MHz | CQ | Ramp, us | PG at VDD, V | DONE, us | Strobes at VDD, V | Code, loop and search "
             "| Residual, uA | Settling, ns (window) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    found = 0
    for bench in RECORD_BENCHES:
        for folder, corner in [(folder, corner) for folder in folders for corner in RECORD_CORNERS]:
            log = Path(folder) / "spec" / bench / corner / "command.log"
            if not log.is_file():
                continue
            figures = read_figures(log)
            needed = ("cosim_done_us", "cosim_code", "code", "cosim_residual_ua", "cosim_settle_ns",
                      "settle_window_ns", "cosim_pg_vdd", "cosim_first_strobe_vdd", "cosim_last_strobe_vdd",
                      "clock_mhz", "cq", "ramp_us")
            missing = [name for name in needed if name not in figures]
            if missing:
                raise ValueError(f"{log} has no {', '.join(missing)}")
            found += 1
            lines.append(
                f"| {bench} | {corner} | {figures['clock_mhz']:g} | {figures['cq']:.0f} | {figures['ramp_us']:g} "
                f"| {figures['cosim_pg_vdd']:.3f} | {figures['cosim_done_us']:.2f} "
                f"| {figures['cosim_first_strobe_vdd']:.3f} to {figures['cosim_last_strobe_vdd']:.3f} "
                f"| {int(figures['cosim_code']):04b}, {int(figures['code']):04b} | {figures['cosim_residual_ua']:+.2f} "
                f"| {figures['cosim_settle_ns']:.0f} ({figures['settle_window_ns']:.0f}) |")
    if not found:
        raise ValueError(f"no co-simulation under {' or '.join(map(str, folders))}")
    lines += ["", "Bench bias_ramp, the bias block alone on a 100 us ramp from 0 V with EN tied high:", "",
              "| Corner | PG rises at VDD, V | at, us | PG falls again |", "|---|---|---|---|"]
    for corner in RECORD_CORNERS:
        log = Path(ramp_folder) / "spec" / "bias_ramp" / corner / "run.log"
        if not log.is_file():
            raise ValueError(f"missing {log}")
        figures = read_figures(log)
        if not {"pg_vdd", "pg_us", "pg_drops"} <= set(figures):
            raise ValueError(f"{log} has no pg_vdd, pg_us or pg_drops")
        lines.append(f"| {corner} | {figures['pg_vdd']:.3f} | {figures['pg_us']:.1f} "
                     f"| {'yes' if figures['pg_drops'] else 'no'} |")
    return "\n".join(lines) + "\n"


def record_main(arguments):
    parser = argparse.ArgumentParser(prog="python -m micobal.trim_loop record")
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    parser.add_argument("--runs", nargs="+", required=True, help="run folders of the co-simulations")
    parser.add_argument("--bias-ramp", required=True, help="run folder of bench bias_ramp")
    options = parser.parse_args(arguments)
    text = record(options.runs, options.bias_ramp, options.title)
    Path(options.output).write_text(text)
    print(text, end="")
    return 0


def main(arguments):
    if arguments[:1] == ["record"]:
        return record_main(arguments[1:])
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clock-mhz", type=float, default=CLOCK_HZ / 1e6, help="reference clock")
    parser.add_argument("--cq", type=int, default=QUARTER_CYCLES, choices=range(16),
                        help="cycles per quarter microsecond on pins CQ3..CQ0")
    parser.add_argument("--ramp-us", type=float, default=RAMP_S * 1e6, help="supply ramp from 0 V")
    options = parser.parse_args(arguments)
    corner = deck.Corner()
    code, figures, units = search_with_loop(corner, loop=False)

    lsb_v = 1e-6 * figures["lsb_ua"] * sense_ohm(corner.res)
    cosim = cosimulate(corner, units, lsb_v, options.clock_mhz * 1e6, options.cq, options.ramp_us * 1e-6)
    cosim["cosim_code_error"] = abs(cosim["cosim_code"] - code)
    cosim.update(clock_mhz=options.clock_mhz, cq=options.cq, ramp_us=options.ramp_us)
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
