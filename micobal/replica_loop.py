"""Phase margin of the servo loop that sets VBP, broken at the amplifier output.

The bench copies the netlist that signoff hands it and splits net VBP inside
the transconductor: the drains that drive VBP move to a new net, joined to VBP
by a probe source. Everything else of the netlist is left as it is.
"""

import sys

import numpy as np

from . import deck, frontend, loopgain, netlist
from .ngspice import Session, SimulationError

NET = "vbp"
SPLIT = "vbp_amp"
SWEEP = "ac dec 40 10k 20g"


def split_net(text):
    """The netlist with every MOS diffusion on VBP moved to a probed net.

    The devices with a drain or source on VBP are the servo's output pair, the
    shutdown pull-up and the start-up kick's pull-down; the trim units and MP's
    replica take VBP on their gates. The two helpers are off in the working
    state, so moving them with the servo leaves the loop as it is, and the
    break needs no device names. It serves the schematic's cell gm and the
    extracted core alike. Returns the new text, the cell that was split and
    the count.
    """
    library = netlist.subcircuits(text)
    cell = "gm" if "gm" in library else "core"
    out, inside, moved = [], False, 0
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif inside and keyword == ".ends":
            out.append(f"Vloop_probe {NET} {SPLIT} dc 0 ac 1")
            out.append(f"Iloop_inject 0 {SPLIT} dc 0 ac 0")
            inside = False
        elif inside and keyword.startswith(("x", "m")) and any(m in line.lower() for m in netlist.MOS_MODELS):
            for position in (1, 3):
                if len(words) > position and words[position].lower() == NET:
                    words[position] = SPLIT
                    moved += 1
            line = " ".join(words)
        out.append(line)
    if moved == 0:
        raise SimulationError(f"no drain on {NET} in cell {cell}: nothing to break the loop at")
    return "\n".join(out) + "\n", cell, moved


def main():
    corner = deck.Corner()
    text, cell, moved = split_net(netlist.read(corner.netlist))
    where = "x1.xcore.xgm" if cell == "gm" else "x1.xcore"
    probe, inject = f"v.{where}.vloop_probe", f"i.{where}.iloop_inject"
    cells = corner.workdir / "cells_loop.spice"
    cells.write_text(text)
    corner.netlist = cells
    path = deck.write(corner, "* Micobal replica servo loop gain", frontend.body(rf_on=0, lo_amp=0))
    with Session(corner.workdir) as session:
        session.source(path.name)
        session.command("op")
        session.command(SWEEP)
        session.command(f"let tv = -v({where}.{SPLIT})/v(x1.xcore.{NET})")
        session.command("wrdata loop_voltage.txt tv")
        session.command(f"alter @{probe}[acmag] = 0")
        session.command(f"alter @{inject}[acmag] = 1")
        session.command(SWEEP)
        session.command(f"let iy = -i({probe})")
        session.command("let ti = (1 - iy)/iy")
        session.command("wrdata loop_current.txt ti")

    voltage = np.loadtxt(corner.workdir / "loop_voltage.txt")
    current = np.loadtxt(corner.workdir / "loop_current.txt")
    loop = loopgain.middlebrook(voltage[:, 1] + 1j * voltage[:, 2], current[:, 1] + 1j * current[:, 2])
    margin, unity = loopgain.phase_margin(voltage[:, 0], loop)
    print(f"phase_margin_deg = {margin:.4g}")
    print(f"unity_mhz = {unity / 1e6:.4g}")
    print(f"dc_gain_db = {20 * np.log10(abs(loop[0])):.4g}")
    print(f"drains_split = {moved}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
