"""Decks that command benches write around signoff's header and netlist."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class Corner:
    """The corner and sample that signoff hands a command bench."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.workdir = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"command bench started without {missing} (run it through signoff)")
        self.res = os.environ.get("SIGNOFF_RES", "typ")
        self.seed = os.environ.get("SIGNOFF_SEED", "")


# KLU factors the extracted core's matrix, dense with coupling capacitors,
# about 30 times faster than the default sparse solver (44.9 s against 1.6 s
# of a 6.7 ns transient at tt), which more than halves a transient's run time.
KLU = ".options klu"


def write(corner, title, body, name="bench.cir", klu=True):
    """Header, cells, top level and the bench's own circuit, in that order.

    The cells come first because ngspice keeps the first definition of a subcircuit.
    klu=False keeps ngspice's default solver, which .noise needs.
    """
    text = "\n".join([
        title,
        f".include {corner.header}",
        KLU if klu else "* default sparse solver",
        f".include {corner.netlist}",
        f".include {ROOT / 'ip' / 'frontend.spice'}",
        body.strip(),
        ".end",
        "",
    ])
    path = corner.workdir / name
    path.write_text(text)
    return path
