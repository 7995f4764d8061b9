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


def write(corner, title, body, name="bench.cir"):
    """Header, cells, top level and the bench's own circuit, in that order.

    The cells come first because ngspice keeps the first definition of a subcircuit.
    """
    text = "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'ip' / 'frontend.spice'}",
        body.strip(),
        ".end",
        "",
    ])
    path = corner.workdir / name
    path.write_text(text)
    return path
