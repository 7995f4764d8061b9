"""A small reader of SPICE subcircuits, enough to list the MOS devices of a
hierarchy with their nets as ngspice names them after flattening."""

import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


@dataclass
class Device:
    path: str          # x1.xquad.xs1
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


def read(path, depth=0):
    """Text of a netlist file with each .include replaced by the file it names.

    signoff inlines schematic cells but includes a given netlist by its path.
    """
    path = Path(path)
    if depth > 8:
        raise ValueError(f"{path}: includes nested too deep")
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the netlist ({error.strerror})") from None
    lines = []
    for line in text.splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            name = Path(words[1].strip().strip("'\""))
            lines.append(read(name if name.is_absolute() else path.parent / name, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw_line in text.splitlines():
        line = raw_line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} for every .subckt in text, names lower-case."""
    result = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current[0]} has no .ends before {words[1]}")
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            result[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return result


def _instance(line):
    words = [w for w in re.split(r"\s+", line) if w]
    positional = [w for w in words[1:] if "=" not in w]
    return words[0].lower(), [w.lower() for w in positional[:-1]], positional[-1].lower()


def devices(library, cell, path, nets):
    """MOS devices below an instance of cell at path, whose ports connect to nets."""
    ports, body = library[cell]
    if len(ports) != len(nets):
        raise ValueError(f"{path}: {cell} has {len(ports)} ports, given {len(nets)}")
    mapping = dict(zip(ports, nets))

    def net(name):
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{path}.{name}")

    found = []
    for line in body:
        if not line[0].lower() == "x":
            continue
        name, connections, model = _instance(line)
        if model in MOS_MODELS:
            drain, gate, source, bulk = (net(c) for c in connections[:4])
            found.append(Device(f"{path}.{name}", model, drain, gate, source, bulk))
        elif model in library:
            found.extend(devices(library, model, f"{path}.{name}", [net(c) for c in connections]))
    return found


def on_diffusion(found, net):
    """Devices with one diffusion on net, whichever of drain and source it is.

    A device with both diffusions on net carries no current into it and is left out.
    """
    return [d for d in found if (d.drain == net) != (d.source == net)]


def channel_current(device):
    """ngspice vector of a MOS's channel current.

    The kit's PSP reports ids positive whichever way round drain and source
    are connected, so the sum over a group is the current it carries.
    """
    return f"@n.{device.path}.n{device.model}[ids]"
