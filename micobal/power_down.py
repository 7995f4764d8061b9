"""Gate stress of the quad and transconductor devices with EN low and the LO running.

EN is held low for 2 us, so the bias is off and VLO rests on its hold divider,
then the LO runs for 10 ns. The figure is the largest gate-source, gate-drain
or gate-bulk voltage that any of these devices sees.
"""

import sys

import numpy as np

from . import deck, frontend, netlist, raw
from .ngspice import Session, SimulationError

BLOCKS = ("x1.xcore.",)
LO_START_S = 2e-6


def stressed_devices(cells_text):
    found = frontend.devices(cells_text)
    chosen = [device for device in found if device.path.startswith(BLOCKS)]
    if not chosen:
        raise SimulationError("no quad, transconductor or trim device found in the netlist")
    return chosen


def main():
    corner = deck.Corner()
    chosen = stressed_devices(netlist.read(corner.netlist))
    nets = sorted({n for d in chosen for n in (d.drain, d.gate, d.source, d.bulk)} - {"0"})
    body = frontend.body(rf_on=0, en_start=0, lo_delay_s=LO_START_S)
    path = deck.write(corner, "* Micobal gate stress while powered down", body)
    with Session(corner.workdir) as session:
        session.source(path.name)
        saved = " ".join(f"v({n})" for n in nets)
        session.command(f"save {saved}")
        session.command(f"tran 1n {LO_START_S + 10e-9:.6g} 0 1n")
        session.command(f"write power_down.raw {saved}")

    vectors = raw.read(corner.workdir / "power_down.raw")
    zero = np.zeros_like(raw.vector(vectors, "time"))

    def voltage(net):
        return zero if net == "0" else raw.vector(vectors, f"v({net})")

    worst = {"vgs": (0.0, ""), "vgd": (0.0, ""), "vgb": (0.0, "")}
    by_block = dict.fromkeys(BLOCKS, 0.0)
    for device in chosen:
        gate = voltage(device.gate)
        block = next(prefix for prefix in BLOCKS if device.path.startswith(prefix))
        for key, other in (("vgs", device.source), ("vgd", device.drain), ("vgb", device.bulk)):
            peak = float(np.max(np.abs(gate - voltage(other))))
            by_block[block] = max(by_block[block], peak)
            if peak > worst[key][0]:
                worst[key] = (peak, device.path)

    for key, (value, where) in worst.items():
        print(f"max_{key}_v = {value:.4g}")
        print(f"largest {key} at {where}", file=sys.stderr)
    for prefix, value in by_block.items():
        print(f"{prefix.split('.')[1][1:]}_max_v = {value:.4g}")
    print(f"max_gate_v = {max(v for v, _ in worst.values()):.4g}")
    print(f"devices = {len(chosen)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, raw.RawFileError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
