"""Flat copy of the schematic core, written the way an extraction writes it.

Run as a script it writes the copy to the file it is given:
python tests/flatten.py build/flat/core.spice
"""

import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from micobal import netlist  # noqa: E402

CORE_FILES = ["core.spice", "gm.spice", "quad.spice", "trim.spice"]


def schematic_text():
    return "\n".join((ROOT / "ip" / name).read_text() for name in CORE_FILES)


def _split(line):
    words = line.split()
    positional = [w for w in words[1:] if "=" not in w]
    parameters = [w for w in words[1:] if "=" in w]
    return words[0], positional[:-1], positional[-1], parameters


def flatten(text, seed=1):
    """The core as one subcircuit with renamed devices.

    Nets of the core's own level keep their names, inner nets of a block
    become BLOCK_NET (xgm_dn), wire estimates are dropped, and drain and
    source are swapped on a seeded half of the MOS devices.
    """
    library = netlist.subcircuits(text)
    ports, body = library["core"]
    elements = []

    def walk(lines, mapping, prefix):
        def net(name):
            name = name.lower()
            if name in ("0", "gnd"):
                return "0"
            if name in mapping:
                return mapping[name]
            return f"{prefix}_{name}" if prefix else name

        for line in lines:
            name, nets, model, parameters = _split(line)
            kind = name[0].lower()
            if kind == "c" and name.upper().startswith("CW"):
                continue
            if kind == "x" and model.lower() in library:
                inner_ports = library[model.lower()][0]
                inner = dict(zip(inner_ports, (net(n) for n in nets)))
                walk(library[model.lower()][1], inner, f"{prefix}_{name.lower()}" if prefix else name.lower())
            elif kind == "x":
                elements.append(("x", [net(n) for n in nets], model, parameters))
            elif kind == "c":
                elements.append(("c", [net(n) for n in nets], model, parameters))
            else:
                raise ValueError(f"no flat form for element {name}")

    walk(body, {}, "")
    draw = random.Random(seed)
    draw.shuffle(elements)
    lines = [f".subckt core {' '.join(ports)}"]
    for index, (kind, nets, model, parameters) in enumerate(elements):
        if kind == "x" and model.lower() in netlist.MOS_MODELS and draw.random() < 0.5:
            nets = [nets[2], nets[1], nets[0], *nets[3:]]
        lines.append(" ".join([f"{kind.upper()}{index}", *nets, model, *parameters]))
    lines.append(".ends core")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/flatten.py OUT")
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* Micobal core, flat copy of the schematic\n" + flatten(schematic_text()))
