"""Runs the trim loop's self-checking testbench on the RTL and on the flow's netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trimloop.sv"
BENCH = ROOT / "benches" / "trimloop_tb.sv"
NETLIST = ROOT / "build" / "logic" / "results" / "ihp-sg13g2" / "trimloop" / "base" / "6_final.v"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
TOP = "trimloop"
WRAPPER = "trimloop_netlist"
RUN_LIMIT_S = 600
SHOWN_FAILURES = 20

PORTS = {
    "clk": ("input", 1), "en": ("input", 1), "pg": ("input", 1), "cal": ("input", 1),
    "t": ("input", 4), "cq": ("input", 4), "hg": ("input", 1), "cmp": ("input", 1),
    "trim": ("output", 4), "th": ("output", 1), "az": ("output", 1), "lat": ("output", 1),
    "cen": ("output", 1), "done": ("output", 1), "q": ("output", 4), "lna_hg": ("output", 1),
}
SUPPLY_HIGH = {"VDD", "VPWR", "VPB", "vdd", "vccd1"}
SUPPLY_LOW = {"VSS", "VGND", "VNB", "vss", "vssd1"}

_DECLARATION = re.compile(
    r"\b(input|output|inout)\b\s*(?:wire\b|supply[01]\b)?\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*([^;]*);")
_IDENTIFIER = re.compile(r"\\\S+|[A-Za-z_][\w$]*")
_BIT = re.compile(r"^\\?([A-Za-z_]\w*)\[(\d+)\]$")
_INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)\s*$", re.DOTALL)
_SUPPLY_PIN = re.compile(r"\.\s*(?:%s)\s*\([^()]*\)" % "|".join(sorted(SUPPLY_HIGH | SUPPLY_LOW)))
_FAILURES = re.compile(r"^failures = (\d+)$", re.MULTILINE)
_FIGURE = re.compile(r"^(runs|longest_done_ns|gated_edges) = ([0-9.]+)$", re.MULTILINE)
FIGURES = {"runs", "longest_done_ns", "gated_edges"}
# the clock gate's output, by the instance name that the RTL gives it and the flow keeps
GATED_CLOCK = {"rtl": "dut.clock_gate.GCLK", "netlist": "dut.gates.clock_gate.GCLK"}


class BenchError(RuntimeError):
    pass


def tool(name):
    found = shutil.which(name)
    if not found:
        raise BenchError(f"missing tool: {name}")
    return found


def cell_models():
    try:
        folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    except KeyError:
        raise BenchError("PDK_ROOT is not set")
    paths = [folder / name for name in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"missing cell models: {path}")
    return paths


def without_comments(text):
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", "", text)


def module_text(text, name):
    """Body of module name, from its header to endmodule."""
    match = re.search(r"\bmodule\s+%s\b(.*?)\bendmodule\b" % re.escape(name), text, re.DOTALL)
    if not match:
        raise BenchError(f"no module {name} in the netlist")
    return match.group(1)


def ports(body):
    """Port bits of a netlist module, whether written as buses or bit by bit.

    Keys are (name, bit), with bit None for a scalar. Values are the direction,
    the identifier to connect (escaped names keep their closing space) and the
    index within a bus port, or None where each bit is a port of its own.
    """
    found = {}
    for direction, bus, high, low, names in _DECLARATION.findall(body):
        for identifier in _IDENTIFIER.findall(names):
            plain = identifier.rstrip()
            bit = _BIT.match(plain)
            if bus:
                first, last = sorted((int(high), int(low)))
                for index in range(first, last + 1):
                    found[(plain, index)] = (direction, plain, index)
            elif bit:
                found[(bit.group(1), int(bit.group(2)))] = (direction, plain + " ", None)
            elif plain.startswith("\\"):
                found[(plain[1:], None)] = (direction, plain + " ", None)
            else:
                found[(plain, None)] = (direction, plain, None)
    if not found:
        raise BenchError("the netlist module declares no ports")
    return found


def wrapper(found):
    """Module trimloop_netlist with the RTL's ports around the netlist's module."""
    connections = {}
    for (name, bit), (direction, identifier, index) in found.items():
        if name in SUPPLY_HIGH or name in SUPPLY_LOW:
            continue
        if name not in PORTS:
            raise BenchError(f"netlist port {name} is not one of the RTL's")
        expected_direction, width = PORTS[name]
        if direction != expected_direction:
            raise BenchError(f"netlist port {name} is an {direction}, not an {expected_direction}")
        if width == 1 and bit not in (None, 0):
            raise BenchError(f"netlist port {name} has a bit {bit}")
        if width > 1 and (bit is None or not 0 <= bit < width):
            raise BenchError(f"netlist port {name} has no bit index in 0..{width - 1}")
        connections.setdefault(name, []).append((bit, identifier, index))

    lines = []
    for name, (direction, width) in PORTS.items():
        if name not in connections:
            raise BenchError(f"netlist has no port {name}")
        bits = {bit for bit, _, _ in connections[name]}
        if width > 1 and bits != set(range(width)):
            raise BenchError(f"netlist port {name} has bits {sorted(bits)}, not 0..{width - 1}")
        for bit, identifier, index in connections[name]:
            if index is None and bit is not None:
                lines.append(f".{identifier}({name}[{bit}])")
            elif index is None:
                lines.append(f".{identifier}({name})")
        if any(index is not None for _, _, index in connections[name]):
            lines.append(f".{name}({name})")
    seen_supplies = sorted({name for name, _ in found if name in SUPPLY_HIGH | SUPPLY_LOW})
    for name in seen_supplies:
        lines.append(f".{name}({'supply_high' if name in SUPPLY_HIGH else 'supply_low'})")

    declarations = [f"    {direction} {'[%d:0] ' % (width - 1) if width > 1 else ''}{name};"
                    for name, (direction, width) in PORTS.items()]
    joined = ",\n        ".join(lines)
    return "\n".join([
        "`timescale 1ns/1ps",
        f"module {WRAPPER} ({', '.join(PORTS)});",
        *declarations,
        "    supply1 supply_high;",
        "    supply0 supply_low;",
        f"    {TOP} gates (\n        {joined}\n    );",
        "endmodule",
        "",
    ])


def defined_modules(paths):
    names = set()
    for path in paths:
        names.update(re.findall(r"^\s*(?:module|primitive)\s+(\w+)", path.read_text(), re.MULTILINE))
    return names


def prepared_netlist(text, known_cells):
    """The netlist with supply pins taken off the cells and unconnected cells without a model dropped.

    The kit's cell models have no supply pins, and filler or tap cells that
    connect nothing carry no logic, so neither changes what is simulated.
    A connected cell without a model is an error.
    """
    kept = []
    for statement in without_comments(text).split(";"):
        instance = _INSTANCE.match(statement)
        if instance and instance.group(1) != "module":
            cell, pins = instance.group(1), instance.group(3)
            pins = _SUPPLY_PIN.sub("", pins)
            pins = re.sub(r"^[\s,]+|[\s,]+$", "", pins)
            pins = re.sub(r",(\s*,)+", ",", pins)
            if cell != TOP and cell not in known_cells:
                if pins.strip():
                    raise BenchError(f"cell {cell} has no model in the kit's cell models")
                continue
            statement = statement[:instance.start(3)] + pins + statement[instance.end(3):]
        kept.append(statement)
    return ";".join(kept)


def compile_bench(name, sources, workdir, defines=()):
    target = workdir / f"{name}.vvp"
    target.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-o", str(target)]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"{name}: compile failed, see {workdir / f'{name}_compile.log'}")
    return target


def run_bench(name, compiled, workdir):
    """Failures, runs, the longest start-to-done time and the gated clock's edges that the testbench printed."""
    try:
        result = subprocess.run([tool("vvp"), "-n", str(compiled)], cwd=workdir, capture_output=True,
                                text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: no end within {RUN_LIMIT_S} s")
    output = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {result.returncode}")
    counts = _FAILURES.findall(result.stdout)
    if len(counts) != 1:
        raise BenchError(f"{name}: {len(counts)} lines 'failures = N' in the output, not one")
    figures = dict(_FIGURE.findall(result.stdout))
    if set(figures) != FIGURES or int(figures["runs"]) == 0:
        raise BenchError(f"{name}: the testbench ended before its last run")
    failed = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    for line in failed[:SHOWN_FAILURES]:
        print(f"{name}: {line}", file=sys.stderr)
    if len(failed) > SHOWN_FAILURES:
        print(f"{name}: {len(failed) - SHOWN_FAILURES} more in {workdir / f'{name}.log'}", file=sys.stderr)
    return int(counts[0]), int(figures["runs"]), float(figures["longest_done_ns"]), int(figures["gated_edges"])


def report(name, outcome):
    failures, runs, longest_ns, gated_edges = outcome
    print(f"{name}_failures = {failures}")
    print(f"{name}_runs = {runs}")
    print(f"{name}_done_us = {longest_ns / 1000:.3f}")
    print(f"{name}_gated_edges = {gated_edges}")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST,
                        help="gate netlist (default: the flow's 6_final.v)")
    options = parser.parse_args(arguments)

    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    tool("iverilog")
    tool("vvp")
    models = cell_models()
    for path in (RTL, BENCH):
        if not path.is_file():
            raise BenchError(f"missing {path}")

    compiled = compile_bench("rtl", [BENCH, RTL, *models], workdir,
                             defines=[f"GATED_CLOCK={GATED_CLOCK['rtl']}"])
    report("rtl", run_bench("rtl", compiled, workdir))

    netlist = options.netlist.resolve()
    if not netlist.is_file():
        raise BenchError(f"missing netlist {netlist}")
    if netlist.stat().st_mtime < RTL.stat().st_mtime:
        print(f"note: {netlist} is older than {RTL}", file=sys.stderr)
    text = without_comments(netlist.read_text())
    (workdir / "netlist.v").write_text(prepared_netlist(text, defined_modules(models)))
    (workdir / "wrapper.v").write_text(wrapper(ports(module_text(text, TOP))))
    sources = [BENCH, workdir / "wrapper.v", workdir / "netlist.v", *models]
    compiled = compile_bench("netlist", sources, workdir,
                             defines=[f"DUT={WRAPPER}", f"GATED_CLOCK={GATED_CLOCK['netlist']}"])
    report("netlist", run_bench("netlist", compiled, workdir))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
