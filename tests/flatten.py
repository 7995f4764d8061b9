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
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# the kit's finger geometry, as its MOS subcircuits compute areas when none are given
Z1, Z2, W_MIN = 0.34e-6, 0.38e-6, 0.15e-6


def schematic_text():
    return "\n".join((ROOT / "ip" / name).read_text() for name in CORE_FILES)


def _split(line):
    words = line.split()
    positional = [w for w in words[1:] if "=" not in w]
    parameters = [w for w in words[1:] if "=" in w]
    return words[0], positional[:-1], positional[-1], parameters


def value(text):
    text = text.lower()
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def junctions(parameters):
    """as, ad, ps and pd of a MOS, which an extraction gives explicitly."""
    given = dict(p.lower().split("=", 1) for p in parameters)
    width, fingers = value(given["w"]), int(value(given.get("ng", "1")))
    finger = max(width / fingers, W_MIN)
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    source_area = finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2)
    drain_area = finger * Z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2)
    drain_perimeter = (finger + Z2) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def flatten(text, seed=1):
    """The core as one subcircuit with renamed devices.

    Nets of the core's own level keep their names, inner nets of a block
    become BLOCK_NET (xgm_dn), wire estimates are dropped, and drain and
    source are swapped on a seeded half of the MOS devices. Each MOS gets its
    junctions written out, swapped with its terminals, so that the copy
    simulates as the schematic does.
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
        if kind == "x" and model.lower() in netlist.MOS_MODELS:
            source_area, drain_area, source_perimeter, drain_perimeter = junctions(parameters)
            if draw.random() < 0.5:
                nets = [nets[2], nets[1], nets[0], *nets[3:]]
                source_area, drain_area = drain_area, source_area
                source_perimeter, drain_perimeter = drain_perimeter, source_perimeter
            parameters = [*parameters, f"as={source_area:.6g}", f"ad={drain_area:.6g}",
                          f"ps={source_perimeter:.6g}", f"pd={drain_perimeter:.6g}"]
        lines.append(" ".join([f"{kind.upper()}{index}", *nets, model, *parameters]))
    lines.append(".ends core")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/flatten.py OUT")
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* Micobal core, flat copy of the schematic\n" + flatten(schematic_text()))
