"""Wire capacitance of the core's mirrored net pairs, from the extracted netlist.

TA and TB swing at twice the LO frequency, so a capacitance difference between
them puts LO on the output in quadrature with the DC term, where no trim code
reaches it. The same holds, more weakly, for the quad gates and the IF pins.
"""

import os
import sys
from collections import defaultdict
from pathlib import Path

from . import netlist

PAIRS = (("ta", "tb"), ("gp", "gn"), ("ifp", "ifn"))
CELL = "core"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class WireError(RuntimeError):
    pass


def farads(text):
    word = text.lower()
    if word.endswith("ff"):
        word = word[:-1]
    try:
        return float(word)
    except ValueError:
        pass
    if word and word[-1] in SCALE:
        try:
            return float(word[:-1]) * SCALE[word[-1]]
        except ValueError:
            pass
    raise WireError(f"unreadable capacitance '{text}'")


def net_capacitance(text, cell=CELL):
    """Total capacitance on every net of cell, each coupling capacitor counted on both of its nets."""
    library = netlist.subcircuits(text)
    if cell not in library:
        raise WireError(f"no subcircuit {cell} in the netlist")
    totals = defaultdict(float)
    found = 0
    for line in library[cell][1]:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise WireError(f"short capacitor line '{line}'")
        value = farads(words[3].split("=")[-1])
        for net in {words[1].lower(), words[2].lower()}:
            totals[net] += value
        found += 1
    if found == 0:
        raise WireError(f"cell {cell} holds no capacitor: not an extracted netlist")
    return dict(totals)


def pair_figures(totals):
    figures = {}
    for first, second in PAIRS:
        if first not in totals or second not in totals:
            raise WireError(f"net {first if first not in totals else second} carries no extracted capacitance")
        figures[f"{first}_ff"] = 1e15 * totals[first]
        figures[f"{second}_ff"] = 1e15 * totals[second]
        figures[f"{first}_{second}_diff_ff"] = 1e15 * abs(totals[first] - totals[second])
    return figures


def main():
    try:
        path = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError:
        print("error: run through signoff, which sets SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    try:
        figures = pair_figures(net_capacitance(path.read_text()))
    except (WireError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
