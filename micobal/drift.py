"""Balance over temperature: what moves the drain-current difference of MN and MM.

Bench balance_tc runs the trim search at -40, 27 and 85 C in one session, so at
one process, supply and mismatch draw, and prints at each temperature the
difference at code 0000, at code 1000 and the LSB, with the currents that make
them at code 1000: IBN and IBP from the bias block, MN and MM, and into the
fold node FP the current of MP, of MP's two units on its DC gate bias (MPC,
which cancel the designed branch offset), of the trim bank, of the sinks and
MD's through its cascode. The difference falls as the code rises, so its
drift at code 1000 is the designed offset's drift less MPC's and less that of
the bank's 8 LSB against the sinks.

The entry point record gathers make drift's runs (bench lo_far: bench
lo_feedthrough holding the code found at the far end of the range through its
LO transient) into a Markdown table.
"""

import argparse
import re
import sys
from pathlib import Path

from . import deck, frontend, mismatch, netlist, trim
from .ngspice import Session, SimulationError
from .search import drain_difference, search, sense_units, temperature

TEMPERATURES_C = (-40.0, 27.0, 85.0)
FP_NET = "x1.xcore.fp"
IBN_NET = "x1.ibn"
IBP_NET = "x1.ibp"


def label(temp):
    return f"m{abs(temp):g}" if temp < 0 else f"{temp:g}"


def groups(cells_text):
    """Channel-current vectors of the groups that set the balance, found by their nets.

    Into FP: MD's cascode is the largest set of NMOS that share their gate and their
    other diffusion, and the sinks the remaining NMOS; MP is the largest set of
    PMOS on one gate, MPC the PMOS on MP's DC gate bias VBP, and the trim bank's
    switches the remaining PMOS. IBN and IBP are the bias block's PMOS sources on
    those nets. An extracted core keeps the labelled nets, so the same rules hold.
    """
    found = frontend.devices(cells_text)
    units = sense_units(cells_text)
    into_fp = netlist.on_diffusion(found, FP_NET)
    nmos = [d for d in into_fp if "nmos" in d.model]
    pmos = [d for d in into_fp if "pmos" in d.model]
    gates = {}
    for device in pmos:
        gates.setdefault(device.gate, []).append(device)
    if not gates or not nmos:
        raise SimulationError(f"no PMOS or no NMOS with a diffusion on {FP_NET}")
    mp_gate = max(gates, key=lambda gate: len(gates[gate]))
    mpc_gates = [gate for gate in gates if gate != mp_gate and gate.lower().endswith("vbp")]
    sets = {}
    for device in nmos:
        other = device.source if device.drain == FP_NET else device.drain
        sets.setdefault((device.gate, other), []).append(device)
    md_set = max(sets, key=lambda key: len(sets[key]))
    chosen = {
        "mn": units["mn"],
        "mm": units["mm"],
        "md": sets[md_set],
        "sink": [d for key, members in sets.items() if key != md_set for d in members],
        "mp": gates[mp_gate],
        "mpc": [d for gate in mpc_gates for d in gates[gate]],
        "trim": [d for gate, members in gates.items() if gate != mp_gate and gate not in mpc_gates for d in members],
        "ibn": [d for d in netlist.on_diffusion(found, IBN_NET) if "pmos" in d.model],
        "ibp": [d for d in netlist.on_diffusion(found, IBP_NET) if "pmos" in d.model],
    }
    empty = [name for name, members in chosen.items() if not members]
    if empty:
        raise SimulationError(f"no devices found for {', '.join(empty)}")
    return {name: [netlist.channel_current(d) for d in members] for name, members in chosen.items()}


def figures_at(session, corner, currents, temp):
    sense = {"mn": currents["mn"], "mm": currents["mm"]}
    vectors = [v for names in currents.values() for v in names]
    with temperature(session, corner, temp):
        _, _, true = search(session, corner, sense)
        frontend.set_code(session, trim.DEFAULT_CODE, corner.vdd)
        session.command("op")
        values = session.many(vectors)
    sums = {name: sum(values[v] for v in names) for name, names in currents.items()}
    at_point = drain_difference(values, sense)
    found = {
        "offset_ua": 1e6 * true[0],
        "diff_1000_ua": 1e6 * true[trim.DEFAULT_CODE],
        "lsb_ua": 1e6 * trim.lsb(true),
        "check_1000_ua": 1e6 * at_point,
    }
    found.update({f"{name}_ua": 1e6 * value for name, value in sums.items()})
    return found


RECORD_NEEDED = ("code", "far_code", "far_temp_c", "far_residual_ua", "drift_1000_ua", "rejection_db")
RUN = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
CORNERS = ("tt", "slow", "fast", "slow_cold")
LIMIT_DB = 30.0
MARGIN_DB = 33.0
RESIDUAL_UA = 6.0


def read_far_runs(folder, bench="lo_far"):
    """{corner: {sample: figures}} from a signoff run of bench lo_far."""
    found = {}
    for run in sorted(Path(folder).glob(f"spec/{bench}/*_sample_*")):
        match = RUN.match(run.name)
        if not match:
            continue
        log = run / "command.log"
        if not log.is_file():
            raise mismatch.SummaryError(f"{run} has no command.log")
        found.setdefault(match["corner"], {})[int(match["sample"])] = mismatch.read_sample(log, RECORD_NEEDED)
    if not found:
        raise mismatch.SummaryError(f"no {bench} samples under {folder}")
    return found


def record(runs, title):
    lines = [f"# {title}", "",
             "Each sample is trimmed by the search at the far end of the temperature range (85 C, or -40 C",
             "for a corner at 85 C) at the corner's process and supply, and then runs at the corner's own",
             "temperature with that code: the drain-current difference of MN and MM that the code leaves",
             "there, and the LO rejection with it (-40 dBm RF). The drift is the difference at code 1000",
             "at 85 C less that at -40 C, in the same sample.", "",
             "| Corner | Samples | Mean drift at 1000, uA | Worst far-code residual, uA | Over 6 uA "
             "| Worst rejection, dB | Under 30 dB | Under 33 dB |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in [c for c in CORNERS if c in runs] + sorted(set(runs) - set(CORNERS)):
        samples = runs[corner]
        drift = sum(s["drift_1000_ua"] for s in samples.values()) / len(samples)
        residual = max(abs(s["far_residual_ua"]) for s in samples.values())
        over = sum(abs(s["far_residual_ua"]) > RESIDUAL_UA for s in samples.values())
        rejection = [s["rejection_db"] for s in samples.values()]
        lines.append(f"| {corner} | {len(samples)} | {drift:+.2f} | {residual:.2f} | {over} | {min(rejection):.2f} "
                     f"| {sum(r < LIMIT_DB for r in rejection)} | {sum(r < MARGIN_DB for r in rejection)} |")
    lines += ["", "| Corner | Sample | Own code | Far code (at C) | Residual at far code, uA | Drift at 1000, uA "
              "| Rejection, dB |", "|---|---|---|---|---|---|---|"]
    for corner in [c for c in CORNERS if c in runs] + sorted(set(runs) - set(CORNERS)):
        for sample, s in sorted(runs[corner].items()):
            lines.append(f"| {corner} | {sample} | {int(s['code']):04b} | {int(s['far_code']):04b} "
                         f"({s['far_temp_c']:g}) | {s['far_residual_ua']:+.2f} | {s['drift_1000_ua']:+.2f} "
                         f"| {s['rejection_db']:.2f} |")
    return "\n".join(lines) + "\n"


def record_main(arguments):
    parser = argparse.ArgumentParser(prog="python -m micobal.drift record")
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    options = parser.parse_args(arguments)
    try:
        text = record(read_far_runs(options.folder), options.title)
    except mismatch.SummaryError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    print(text, end="")
    return 0


def main(arguments):
    if arguments[:1] == ["record"]:
        return record_main(arguments[1:])
    if arguments:
        print("usage: python -m micobal.drift [record FOLDER OUTPUT --title TITLE]", file=sys.stderr)
        return 2
    corner = deck.Corner()
    currents = groups(netlist.read(corner.netlist))
    path = deck.write(corner, "* Micobal balance over temperature", frontend.body_with_half_unit(rf_on=0, lo_amp=0))
    by_temp = {}
    with Session(corner.workdir) as session:
        session.source(path.name)
        for temp in TEMPERATURES_C:
            by_temp[temp] = figures_at(session, corner, currents, temp)
    low, high = TEMPERATURES_C[0], TEMPERATURES_C[-1]
    figures = {}
    for temp, found in by_temp.items():
        figures.update({f"{name.removesuffix('_ua')}_{label(temp)}_ua": value for name, value in found.items()})
    figures["offset_span_ua"] = by_temp[high]["offset_ua"] - by_temp[low]["offset_ua"]
    figures["trim8_span_ua"] = 8 * (by_temp[high]["lsb_ua"] - by_temp[low]["lsb_ua"])
    figures["drift_1000_ua"] = by_temp[high]["diff_1000_ua"] - by_temp[low]["diff_1000_ua"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
