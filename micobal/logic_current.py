"""Supply current of the trim loop's routed netlist on the kit's transistors, before and after DONE."""

import argparse
import hashlib
import math
import os
import re
import shutil
import string
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "logic_current.sp"
SUBCKT = "trimloop_cells"
KIT = "ihp-sg13g2"

CORNERS = {
    "tt": ("mos_tt", 1.2, 27.0),
    "slow": ("mos_ss", 1.08, 85.0),
    "fast": ("mos_ff", 1.32, -40.0),
    "slow_cold": ("mos_ss", 1.08, -40.0),
}
SUPPLY_HIGH = {"VDD", "VPWR", "VPB", "vdd"}
SUPPLY_LOW = {"VSS", "VGND", "VNB", "vss"}

# bench settings
EDGE_S = 100e-12
LOAD_F = 10e-15
CLOCK_DELAY_S = 10e-9
RESET_S = 200e-9
CODE_T = "0101"
CLOCKED_AFTER_DONE_S = 2e-6
STOPPED_S = 1e-6
WINDOW_SETTLE_S = 0.5e-6
STEP_S = 1e-9
LIMIT_S = 20e-6
DATASHEET_CLOCKS = ((16.0, 4), (48.0, 12))


class CurrentError(RuntimeError):
    pass


def kit():
    try:
        root = Path(os.environ["PDK_ROOT"]) / KIT
    except KeyError:
        raise CurrentError("PDK_ROOT is not set")
    if not root.is_dir():
        raise CurrentError(f"missing kit {root}")
    return root


def cell_library():
    return kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def cell_models():
    return kit() / "libs.ref" / "sg13g2_stdcell" / "verilog" / "sg13g2_stdcell.v"


def mos_models():
    return kit() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


# cell library

def cell_pins(path):
    """Pin order of every .subckt in the kit's cell SPICE file."""
    text = re.sub(r"\n\+", " ", path.read_text())
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise CurrentError(f"no .subckt in {path}")
    return pins


def cell_directions(path):
    """Direction of every pin of every cell in the kit's Verilog models."""
    directions = {}
    text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", path.read_text(), flags=re.DOTALL)
    for name, body in re.findall(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", text, re.DOTALL):
        found = directions.setdefault(name, {})
        for direction, names in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
            for pin in re.findall(r"[A-Za-z_]\w*", re.sub(r"\[[^\]]*\]", " ", names)):
                found[pin] = direction
    return directions


# gate netlist

_TOKEN = re.compile(r"\s+|(\\\S+)|([A-Za-z_][\w$]*)|(\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+)|(\d+)|([()\[\]{}.,;:=#])")
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD"}


def tokens(text):
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    found = []
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise CurrentError(f"netlist line {line}: cannot read '{text[position:position + 20]}'")
        position = match.end()
        if match.lastindex:
            found.append((match.lastindex, match.group(match.lastindex)))
    return found


class Reader:
    ESCAPED, NAME, CONSTANT, NUMBER, SYMBOL = range(1, 6)

    def __init__(self, found):
        self.found = found
        self.index = 0

    def peek(self):
        return self.found[self.index] if self.index < len(self.found) else (None, None)

    def take(self, expected=None):
        kind, text = self.peek()
        if kind is None:
            raise CurrentError("netlist ends early")
        if expected is not None and text != expected:
            raise CurrentError(f"netlist: expected '{expected}', found '{text}'")
        self.index += 1
        return kind, text

    def name(self):
        kind, text = self.take()
        if kind == self.ESCAPED:
            return text[1:]
        if kind != self.NAME:
            raise CurrentError(f"netlist: expected a name, found '{text}'")
        return text

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        high = int(self.take()[1])
        self.take(":")
        low = int(self.take()[1])
        self.take("]")
        return high, low

    def reference(self):
        """A net as a key: name, name[bit] or a supply for a constant; None when empty."""
        kind, text = self.peek()
        if text == ")":
            return None
        if kind == self.CONSTANT:
            self.take()
            if text not in CONSTANTS:
                raise CurrentError(f"netlist: constant {text} is not one bit")
            return CONSTANTS[text]
        if text == "{":
            raise CurrentError("netlist: concatenations are not handled")
        name = self.name()
        if kind == self.NAME and self.peek()[1] == "[":
            self.take("[")
            bit = self.take()[1]
            if self.peek()[1] == ":":
                raise CurrentError(f"netlist: part select of {name} is not handled")
            self.take("]")
            name = f"{name}[{bit}]"
        return name


def bits(name, span):
    if span is None:
        return [name]
    high, low = span
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def read_netlist(path):
    """Ports, nets, instances and aliases of the one module in a flat gate netlist."""
    reader = Reader(tokens(path.read_text()))
    modules = [text for kind, text in reader.found if kind == Reader.NAME and text == "module"]
    if len(modules) != 1:
        raise CurrentError(f"{path}: {len(modules)} modules, expected one flat module")

    reader.take("module")
    design = {"name": reader.name(), "order": [], "ports": {}, "buses": {}, "nets": set(),
              "instances": [], "aliases": []}
    if reader.peek()[1] == "(":
        reader.take("(")
        while reader.peek()[1] != ")":
            design["order"].append(reader.name())
            if reader.peek()[1] == ",":
                reader.take(",")
        reader.take(")")
    reader.take(";")

    while True:
        _, word = reader.peek()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            reader.take()
            if reader.peek()[1] == "wire":
                reader.take()
            span = reader.range()
            while True:
                name = reader.name()
                if span is not None:
                    design["buses"][name] = span
                for bit in bits(name, span):
                    design["nets"].add(bit)
                if word != "wire":
                    design["ports"][name] = (word, span)
                if reader.peek()[1] != ",":
                    break
                reader.take(",")
            reader.take(";")
        elif word == "assign":
            reader.take()
            left = reader.reference()
            reader.take("=")
            right = reader.reference()
            reader.take(";")
            design["aliases"].append((left, right))
        elif word in ("supply0", "supply1", "reg", "tri", "parameter", "defparam"):
            raise CurrentError(f"netlist: '{word}' statements are not handled")
        else:
            cell = reader.name()
            instance = reader.name()
            reader.take("(")
            connections = {}
            while reader.peek()[1] != ")":
                if reader.peek()[1] != ".":
                    raise CurrentError(f"netlist: {instance} connects by position")
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                connections[pin] = reader.reference()
                reader.take(")")
                if reader.peek()[1] == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            design["instances"].append((cell, instance, connections))

    for name in design["order"]:
        if name not in design["ports"]:
            raise CurrentError(f"netlist: port {name} has no direction")
    for cell, instance, connections in design["instances"]:
        for pin, net in connections.items():
            if net in design["buses"]:
                raise CurrentError(f"netlist: bus {net} is connected whole to {instance}.{pin}")
    return design


# nets

class Nets:
    """Union of the nets that assign statements join."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(net):
    name = re.sub(r"[^A-Za-z0-9_]", "_", net)
    return name if name[0].isalpha() else "n" + name


def port_bits(design):
    """(net, SPICE pin, direction) for every port bit, in the module's order, buses MSB first."""
    found = []
    for name in design["order"]:
        direction, span = design["ports"][name]
        if name in SUPPLY_HIGH | SUPPLY_LOW:
            continue
        for bit in bits(name, span):
            pin = name.upper() + (bit[len(name) + 1:-1] if span else "")
            found.append((bit, pin, direction))
    return found


def node_names(design, nets):
    """SPICE node of every net class and the 0 V links that join ports sharing one class."""
    members = {}
    for net in design["nets"] | {net for _, _, c in design["instances"] for net in c.values() if net}:
        members.setdefault(nets.find(net), []).append(net)
    for pair in design["aliases"]:
        for net in pair:
            members.setdefault(nets.find(net), []).append(net)

    supplies = {}
    for name, (direction, span) in design["ports"].items():
        if name in SUPPLY_HIGH:
            supplies[name] = "VDD"
        elif name in SUPPLY_LOW:
            supplies[name] = "VSS"
    supplies.update({"VDD": "VDD", "VSS": "VSS"})

    port_of = {net: pin for net, pin, _ in port_bits(design)}
    nodes, links, taken = {}, [], {}
    for root, group in sorted(members.items()):
        group = sorted(set(group))
        rails = sorted({supplies[net] for net in group if net in supplies})
        pins = [port_of[net] for net in group if net in port_of]
        if len(rails) > 1:
            raise CurrentError(f"nets {', '.join(group)} join VDD to VSS")
        if rails:
            node = rails[0]
            links += [(pin, node) for pin in pins]
        elif pins:
            node = pins[0]
            links += [(pin, node) for pin in pins[1:]]
        else:
            node = spice_name(group[0])
        key = node.lower()
        if key in taken and taken[key] != root:
            raise CurrentError(f"nets {taken[key]} and {root} both map to SPICE node {node}")
        taken[key] = root
        for net in group:
            nodes[net] = node
    return nodes, links


# parasitics

def read_spef(path):
    """Total capacitance of every net in farads, coupling included, by the netlist's net name."""
    text = path.read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.MULTILINE)
    if not unit:
        raise CurrentError(f"{path}: no *C_UNIT")
    scale = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}.get(unit.group(2).upper())
    if scale is None:
        raise CurrentError(f"{path}: unknown capacitance unit {unit.group(2)}")
    scale *= float(unit.group(1))

    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|POWER_NETS|GROUND_NETS|D_NET|DEFINE)\b",
                        text, re.MULTILINE | re.DOTALL)
    if section:
        for key, name in re.findall(r"^(\*\d+)\s+(\S+)", section.group(1), re.MULTILINE):
            names[key] = name

    capacitance = {}
    for key, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        name = re.sub(r"\\(.)", r"\1", names.get(key, key))
        capacitance[name] = capacitance.get(name, 0.0) + float(total) * scale
    if not capacitance:
        raise CurrentError(f"{path}: no *D_NET")
    return capacitance


# cells subcircuit

def cells_subckt(design, pins, directions, capacitance=None):
    """Text of .subckt trimloop_cells and a few counts for the log."""
    nets = Nets()
    for left, right in design["aliases"]:
        if left is None or right is None:
            raise CurrentError("netlist: assign with an empty side")
        nets.join(left, right)
    nodes, links = node_names(design, nets)

    unknown = sorted({cell for cell, _, _ in design["instances"] if cell not in pins})
    if unknown:
        raise CurrentError(f"cells without a SPICE subcircuit in the kit: {', '.join(unknown)}")

    lines, names = [], {}
    drivers, loads = {}, {}
    used = {node.lower() for node in nodes.values()}
    floating = 0
    for cell, instance, connections in design["instances"]:
        order = pins[cell]
        if "VDD" not in order or "VSS" not in order:
            raise CurrentError(f"cell {cell} has no VDD and VSS pins in the SPICE library")
        extra = sorted(set(connections) - set(order) - SUPPLY_HIGH - SUPPLY_LOW)
        if extra:
            raise CurrentError(f"{instance}: pins {', '.join(extra)} are not pins of {cell}")
        cell_direction = directions.get(cell, {})
        connected = []
        for pin in order:
            if pin in ("VDD", "VSS"):
                connected.append(pin)
                continue
            net = connections.get(pin)
            direction = cell_direction.get(pin)
            if direction is None:
                raise CurrentError(f"{cell} pin {pin} has no direction in the kit's Verilog models")
            if net is None:
                if direction != "output":
                    raise CurrentError(f"{instance}: input {pin} of {cell} is not connected")
                floating += 1
                if f"open{floating}" in used:
                    raise CurrentError(f"netlist net open{floating} clashes with the open outputs' nodes")
                connected.append(f"open{floating}")
                continue
            node = nodes[net]
            if direction == "output" and node in ("VDD", "VSS"):
                raise CurrentError(f"{instance}: output {pin} of {cell} is tied to {node}")
            if direction == "output":
                if node in drivers:
                    raise CurrentError(f"net {node} is driven by {drivers[node]} and {instance}.{pin}")
                drivers[node] = f"{instance}.{pin}"
            else:
                loads.setdefault(node, f"{instance}.{pin}")
            connected.append(node)
        name = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if name.lower() in names:
            raise CurrentError(f"instances {names[name.lower()]} and {instance} both map to {name}")
        names[name.lower()] = instance
        lines.append(f"{name} {' '.join(connected)} {cell}")

    ports = port_bits(design)
    for net, _, direction in ports:
        if direction == "input":
            if nodes[net] in drivers:
                raise CurrentError(f"input {net} is driven by {drivers[nodes[net]]}")
            drivers[nodes[net]] = f"port {net}"
    drivers.update({"VDD": "VDD", "VSS": "VSS"})
    for net, _, direction in ports:
        if direction == "output":
            loads.setdefault(nodes[net], f"port {net}")
    undriven = sorted(f"{node} ({load})" for node, load in loads.items() if node not in drivers)
    if undriven:
        raise CurrentError(f"nets without a driver: {', '.join(undriven)}")

    body = [f".subckt {SUBCKT} {' '.join(pin for _, pin, _ in ports)} VDD VSS", "", "* cells", *lines]
    if links:
        body += ["", "* ports that the netlist's assign statements join"]
        body += [f"Vlink{number} {pin} {node} 0" for number, (pin, node) in enumerate(links, 1)]

    wire_total = 0.0
    if capacitance is not None:
        lumped = {}
        for net, value in sorted(capacitance.items()):
            if net not in nodes:
                raise CurrentError(f"SPEF net {net} is not in the netlist")
            lumped[nodes[net]] = lumped.get(nodes[net], 0.0) + value
        body += ["", "* wire capacitance from the SPEF, lumped to VSS"]
        for number, (node, value) in enumerate(sorted(lumped.items()), 1):
            if node in ("VDD", "VSS") or value <= 0.0:
                continue
            body.append(f"Cwire{number} {node} VSS {value:.6g}")
            wire_total += value
    body += [f".ends {SUBCKT}", ""]

    cells = {}
    for cell, _, _ in design["instances"]:
        cells[cell] = cells.get(cell, 0) + 1
    supply_only = sum(number for cell, number in cells.items() if set(pins[cell]) <= {"VDD", "VSS"})
    counts = {"instances": len(design["instances"]), "cells": cells, "links": len(links),
              "floating_outputs": floating, "supply_only": supply_only, "wire_cap_f": wire_total}
    return "\n".join(body), ports, counts


# bench

class Clock:
    def __init__(self, mhz, cq):
        self.mhz = mhz
        self.cq = cq
        self.period = 1e-6 / mhz
        self.width = self.period / 2 - EDGE_S

    def reset_release(self):
        """First falling edge at or after RESET_S, so that EN rises half a period from a rising edge."""
        index = max(math.ceil((RESET_S - CLOCK_DELAY_S - self.period / 2) / self.period), 0)
        return CLOCK_DELAY_S + index * self.period + self.period / 2


def port_groups(ports):
    groups = {}
    for net, pin, direction in ports:
        groups.setdefault(net.split("[")[0], []).append((net, pin, direction))
    missing = [name for name in ("clk", "en", "th", "done", "q") if name not in groups]
    if missing:
        raise CurrentError(f"netlist has no port {', '.join(missing)}")
    return groups


def stimulus(ports, clock, cmp_level):
    """Sources for the input bits and 10 fF loads for the output bits."""
    sources, loads = [], []
    high = "{vdd}"
    for name, group in port_groups(ports).items():
        direction = group[0][2]
        if direction == "output":
            loads += [f"Cload_{pin} {pin} 0 {LOAD_F:.3g}" for _, pin, _ in group]
            continue
        if direction != "input":
            raise CurrentError(f"port {name} is an {direction}, no stimulus for it")
        if name == "clk":
            sources.append(f"Vclk {group[0][1]} 0 PULSE(0 {high} {CLOCK_DELAY_S:.6g} {EDGE_S:.3g} "
                           f"{EDGE_S:.3g} {clock.width:.9g} {clock.period:.9g})")
        elif name == "en":
            start = clock.reset_release()
            sources.append(f"Ven {group[0][1]} 0 PWL(0 0 {start:.6g} 0 {start + EDGE_S:.6g} {high})")
        elif name in ("pg", "cal"):
            sources.append(f"V{name} {group[0][1]} 0 {high}")
        elif name == "cmp":
            sources.append(f"Vcmp {group[0][1]} 0 {high if cmp_level else 0}")
        elif name in ("t", "cq"):
            value = int(CODE_T, 2) if name == "t" else clock.cq
            if value >= 1 << len(group):
                raise CurrentError(f"{name} = {value} does not fit in {len(group)} bits")
            for net, pin, _ in group:
                bit = int(net[len(name) + 1:-1]) if "[" in net else 0
                sources.append(f"V{pin.lower()} {pin} 0 {high if value >> bit & 1 else 0}")
        else:
            raise CurrentError(f"input {name} has no stimulus in this bench")
    return sources, loads


def measures(ports, clock, vdd):
    """Control lines after the stop at DONE: the clock's last pulse, the resumed run and the windows.

    ngspice pauses when DONE rises. The clock then gets a pulse count that ends it a whole period
    after a rising edge, at least 2 us after DONE, and the run resumes to 1 us past that point.
    """
    half = f"{vdd / 2:g}"
    q_bits = [pin for _, pin, _ in port_groups(ports)["q"]]
    return [
        f"meas tran t_th when v(TH)={half} rise=1",
        f"meas tran t_done when v(DONE)={half} rise=1",
        f"let pulses = ceil((t_done + {CLOCKED_AFTER_DONE_S:g} - {CLOCK_DELAY_S:g}) / {clock.period:.9g})",
        f"let t_stop = {CLOCK_DELAY_S:g} + pulses * {clock.period:.9g}",
        f"let clocked_from = t_stop - floor((t_stop - t_done - {WINDOW_SETTLE_S:g}) / {clock.period:.9g})"
        f" * {clock.period:.9g}",
        f"let stopped_from = t_stop + {WINDOW_SETTLE_S:g}",
        f"let t_end = t_stop + {STOPPED_S:g}",
        "print pulses t_stop clocked_from stopped_from t_end",
        f"alter @Vclk[pulse] = [ 0 {vdd:g} {CLOCK_DELAY_S:g} {EDGE_S:g} {EDGE_S:g} {clock.width:.9g} "
        f"{clock.period:.9g} $&pulses ]",
        "delete all",
        "stop when time > $&t_end",
        "resume",
        "",
        "* windows",
        "meas tran i_search avg i(Vlogic) from=$&t_th to=$&t_done",
        "meas tran i_clocked avg i(Vlogic) from=$&clocked_from to=$&t_stop",
        "meas tran i_stopped avg i(Vlogic) from=$&stopped_from to=$&t_end",
        "meas tran clk_stopped max v(CLK) from=$&stopped_from to=$&t_end",
        "meas tran t_last when v(CLK)=" + half + " fall=last",
        *[f"meas tran level_{pin.lower()} find v({pin}) at=$&t_end" for pin in q_bits + ["DONE"]],
    ]


def deck(corner, clock, ports, cells_path, cmp_level, source):
    section, vdd, temperature = CORNERS[corner]
    sources, loads = stimulus(ports, clock, cmp_level)
    saved = ["i(Vlogic)", "v(CLK)"] + [f"v({pin})" for _, pin, direction in ports if direction == "output"]
    values = {
        "corner": corner, "mhz": f"{clock.mhz:g}", "cq": clock.cq, "models": mos_models(), "section": section,
        "cells_library": cell_library(), "cells": cells_path, "temperature": f"{temperature:g}",
        "source": source, "vdd": f"{vdd:g}", "instance": f"Xlogic {' '.join(pin for _, pin, _ in ports)} vdd 0 {SUBCKT}",
        "sources": "\n".join(sources), "loads": "\n".join(loads), "save": " ".join(saved),
        "done": f"{vdd / 2:g}", "step": f"{STEP_S:.3g}", "limit": f"{LIMIT_S:.6g}",
        "measures": "\n".join(measures(ports, clock, vdd)),
    }
    return string.Template(TEMPLATE.read_text()).substitute(values)


_RESULT = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def ngspice(workdir, name, text, minutes):
    """Run one deck in batch mode and return what it printed as name = value."""
    path = workdir / f"{name}.sp"
    path.write_text(text)
    shutil.copy(kit() / "libs.tech" / "ngspice" / ".spiceinit", workdir / ".spiceinit")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    log = workdir / f"{name}.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=environment,
                                    stdout=output, stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise CurrentError(f"{name}: ngspice ran longer than {minutes:g} minutes, see {log}")
    printed = log.read_text(errors="replace")
    if result.returncode != 0:
        raise CurrentError(f"{name}: ngspice returned {result.returncode}, see {log}")
    for pattern in ("timestep too small", "simulation(s) aborted", "unknown subckt", "could not find"):
        if pattern in printed.lower():
            raise CurrentError(f"{name}: ngspice printed '{pattern}', see {log}")
    return {key.lower(): float(value) for key, value in _RESULT.findall(printed)}


def run(corner, clock, ports, cells_path, workdir, cmp_level, minutes, source):
    name = f"{corner}_{clock.mhz:g}mhz"
    results = ngspice(workdir, name, deck(corner, clock, ports, cells_path, cmp_level, source), minutes)
    return figures(corner, clock, ports, results, workdir / f"{name}.log")


def collected(corner, clock, ports, workdir, source):
    """Figures of an earlier run in workdir on the same netlist, or None if there is none."""
    name = f"{corner}_{clock.mhz:g}mhz"
    deck_path, log = workdir / f"{name}.sp", workdir / f"{name}.log"
    if not deck_path.is_file() or not log.is_file():
        return None
    if source not in deck_path.read_text().splitlines()[1:3]:
        raise CurrentError(f"{deck_path} was not run on this netlist")
    if f"cq = {clock.cq}" not in deck_path.read_text().splitlines()[0] and "cq" in port_groups(ports):
        raise CurrentError(f"{deck_path} was run with another cq")
    results = {key.lower(): float(value) for key, value in _RESULT.findall(log.read_text(errors="replace"))}
    return figures(corner, clock, ports, results, log)


def figures(corner, clock, ports, results, log):
    """The point's currents, times and code from what its deck printed, after checking the run."""
    vdd = CORNERS[corner][1]
    name = log.stem
    if "t_done" not in results:
        raise CurrentError(f"{name}: DONE did not rise within {LIMIT_S * 1e6:g} us")
    keys = ("t_th", "t_stop", "clocked_from", "stopped_from", "t_end", "t_last",
            "i_search", "i_clocked", "i_stopped", "clk_stopped", "level_done")
    missing = [key for key in keys if key not in results]
    if missing:
        raise CurrentError(f"{name}: no {', '.join(missing)} in {log}")
    if results["clk_stopped"] > 0.1 * vdd or results["t_last"] > results["t_stop"]:
        raise CurrentError(f"{name}: CLK did not stop at {results['t_stop']:.4g} s")
    if results["level_done"] < 0.8 * vdd:
        raise CurrentError(f"{name}: DONE fell after the clock stopped")

    q_bits = [pin for _, pin, _ in port_groups(ports)["q"]]
    levels = [results.get(f"level_{pin.lower()}") for pin in q_bits]
    if None in levels:
        raise CurrentError(f"{name}: a q level is missing from {log}")
    micro = 1e6
    return {
        "corner": corner, "mhz": clock.mhz, "cq": clock.cq,
        "search_ua": -results["i_search"] * micro,
        "clocked_ua": -results["i_clocked"] * micro,
        "stopped_na": -results["i_stopped"] * 1e9,
        "done_us": results["t_done"] * micro,
        "th_us": results["t_th"] * micro,
        "clocked_from_us": results["clocked_from"] * micro,
        "clock_stop_us": results["t_stop"] * micro,
        "stopped_from_us": results["stopped_from"] * micro,
        "end_us": results["t_end"] * micro,
        "code": "".join("1" if level > vdd / 2 else "0" for level in levels),
    }


# record

def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12]


def record(path, title, netlist, spef, counts, has_cq, results, cmp_level):
    rows = []
    for result in results:
        rows.append(f"| {result['corner']} | {result['mhz']:g} MHz, cq = {result['cq']} "
                    f"| {result['search_ua']:.2f} uA | {result['clocked_ua']:.2f} uA "
                    f"| {result['stopped_na']:.2f} nA | {result['done_us']:.3f} us | {result['code']} |")
    done = {(result["corner"], result["mhz"], result["cq"]) for result in results}
    skipped = [f"{corner} at {mhz:g} MHz" for corner in CORNERS for mhz, cq in DATASHEET_CLOCKS
               if (corner, mhz, cq) not in done]
    cq_note = ("The netlist has the cq bus, driven with the setting shown." if has_cq else
               "This netlist has no cq input, so cq was not driven and the search counts the same "
               "number of cycles at every clock (it takes a third of the time at 48 MHz).")
    if counts["supply_only"]:
        fillers = (f"The {counts['supply_only']} filler and decap cells in the netlist are kept "
                   "(the kit's fillers are empty subcircuits).")
    else:
        fillers = "The netlist holds no filler or decap cells (the flow writes them to the DEF only)."
    windows = [f"| {result['corner']} | {result['mhz']:g} MHz | {result['th_us']:.3f} to {result['done_us']:.3f} us "
               f"| {result['clocked_from_us']:.3f} to {result['clock_stop_us']:.3f} us "
               f"| {result['stopped_from_us']:.3f} to {result['end_us']:.3f} us |" for result in results]
    text = f"""# {title}

The figures are the average current drawn from the logic's own VDD source by the routed
netlist of `trimloop`, simulated on the kit's transistor models with the flow's wire
capacitance. Netlist `{netlist}` ({counts['instances']} cells, SHA-256 {digest(netlist)}) and
parasitics `{spef}` ({counts['wire_cap_f'] * 1e12:.3f} pF of wire in total, SHA-256 {digest(spef)})
were used. The q column is the code on Q3..Q0 at the end of the run.

| Corner | Clock | Search | After DONE, CLK running | After DONE, CLK stopped | DONE | q |
|---|---|---|---|---|---|---|
{chr(10).join(rows)}

## Method

Every cell of `6_final.v` is one instance of its subcircuit in the kit's
`sg13g2_stdcell.spice`, and each net's total capacitance from the SPEF (ground and coupling)
is lumped as one capacitor to VSS. {fillers}

EN is held low until the first falling edge of CLK after 200 ns, so every flop starts
reset, then PG and CAL stay high. T3..T0 = {CODE_T} and CMP is held {'high' if cmp_level else 'low'},
so every bit decides the same way. Inputs come from ideal sources with {EDGE_S * 1e12:.0f} ps edges
and every output is loaded by {LOAD_F * 1e15:.0f} fF. {cq_note}

Each point is one transient. It runs with CLK free until DONE rises, then ngspice pauses,
gives the CLK source a pulse count that ends it a whole period after a rising edge and at
least {CLOCKED_AFTER_DONE_S * 1e6:g} us after DONE, and runs on until {STOPPED_S * 1e6:g} us after the clock stop. The
currents are averages of the VDD source's current over three windows, which are listed below:

- search: from TH rising (the first bit) to DONE rising,
- CLK running: whole clock periods from at least {WINDOW_SETTLE_S * 1e6:g} us after DONE to the clock stop,
- CLK stopped: from {WINDOW_SETTLE_S * 1e6:g} us after the clock stop to the end of the run.

| Corner | Clock | Search | CLK running | CLK stopped |
|---|---|---|---|---|
{chr(10).join(windows)}

The current that the CLK source and the other inputs deliver into the cells' input pins is
not included, as it comes from the driving logic, not from the logic's VDD.

{'Points not run: ' + ', '.join(skipped) + '.' if skipped else 'Every corner was run at both clocks.'}
"""
    path.write_text(text)


# command line

def clock_setting(text):
    try:
        mhz, cq = text.split(":")
        return Clock(float(mhz), int(cq))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected MHZ:CQ, got {text}")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="the flow's routed netlist (6_final.v)")
    parser.add_argument("--spef", type=Path, help="parasitics (default: 6_final.spef next to the netlist)")
    parser.add_argument("--corners", nargs="+", default=["tt"], choices=list(CORNERS))
    parser.add_argument("--clocks", nargs="+", type=clock_setting, default=[Clock(16, 4)],
                        help="clock settings as MHZ:CQ (default 16:4)")
    parser.add_argument("--cmp", type=int, choices=(0, 1), default=1, help="level held on CMP")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "logic_current")
    parser.add_argument("--record", type=Path, help="markdown record to write")
    parser.add_argument("--title", default="Trim loop logic supply current", help="the record's heading")
    parser.add_argument("--cells-only", action="store_true", help="write the subcircuit and stop")
    parser.add_argument("--collect", action="store_true",
                        help="run nothing, take the figures of earlier runs in the workdir")
    parser.add_argument("--minutes", type=float, default=360, help="limit of one ngspice run")
    options = parser.parse_args(arguments)

    netlist = options.netlist.resolve()
    spef = (options.spef or netlist.with_name("6_final.spef")).resolve()
    for path in (netlist, spef, TEMPLATE):
        if not path.is_file():
            raise CurrentError(f"missing {path}")
    if not shutil.which("ngspice") and not (options.cells_only or options.collect):
        raise CurrentError("missing tool: ngspice")

    design = read_netlist(netlist)
    text, ports, counts = cells_subckt(design, cell_pins(cell_library()), cell_directions(cell_models()),
                                       read_spef(spef))
    workdir = options.workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cells_path = workdir / f"{SUBCKT}.spice"
    if not options.collect:
        cells_path.write_text(f"* {design['name']} from {netlist}\n" + text)

    print(f"cells = {counts['instances']}")
    print(f"cell_types = {len(counts['cells'])}")
    print(f"port_links = {counts['links']}")
    print(f"floating_outputs = {counts['floating_outputs']}")
    print(f"wire_cap_pf = {counts['wire_cap_f'] * 1e12:.4f}")
    print(f"subckt = {cells_path}")
    if options.cells_only:
        return 0

    source = f"* netlist SHA-256 {digest(netlist)}"
    has_cq = "cq" in port_groups(ports)
    results = []
    for corner in options.corners:
        for clock in options.clocks:
            if options.collect:
                result = collected(corner, clock, ports, workdir, source)
                if result is None:
                    continue
            else:
                result = run(corner, clock, ports, cells_path, workdir, options.cmp, options.minutes, source)
            results.append(result)
            prefix = f"{corner}_{clock.mhz:g}mhz"
            for key in ("search_ua", "clocked_ua", "stopped_na", "done_us"):
                print(f"{prefix}_{key} = {result[key]:.4g}")
            print(f"{prefix}_code = {result['code']}")
            sys.stdout.flush()
            if options.record:
                record(options.record, options.title, netlist, spef, counts, has_cq, results, options.cmp)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CurrentError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
