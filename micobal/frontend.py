"""The front-end fixture as command benches use it."""

from . import netlist
from .deck import ROOT

FIXTURE = ROOT / "benches" / "fixture.spice"
TOP_LEVEL = ROOT / "ip" / "frontend.spice"

# nets of the fixture on the ports of X1, in port order
TOP_NETS = ["rfin", "lop", "lon", "ifp", "ifn", "t3", "t2", "t1", "t0", "en", "vdd", "0"]

# nets of the front-end that benches read
SA_NET = "x1.xcore.sa"
SB_NET = "x1.xcore.sb"
SA = f"v({SA_NET})"
SB = f"v({SB_NET})"
VDDA = "v(x1.vdda)"
FP = "v(x1.xcore.fp)"
CODE_SOURCES = ("vt3", "vt2", "vt1", "vt0")

DEFAULTS = dict(prf_dbm=-40, rf_on=1, ripple_v=0, ripple_hz="300meg", vdd_start="{vdd}", ramp_s="1p", lo_amp=0.6, lo_delay_s=0,
                en_start=1, en_rise_s=1, t3=1, t2=0, t1=0, t0=0)


def body(**changes):
    values = dict(DEFAULTS, **changes)
    parameters = " ".join(f"{name}={value}" for name, value in values.items())
    return f".param {parameters}\n.include {FIXTURE}\n"


def set_code(session, code, vdd):
    from .trim import code_bits
    for source, bit in zip(CODE_SOURCES, code_bits(code)):
        session.command(f"alter {source} dc = {bit * vdd:.6g}")


def devices(cells_text):
    """Every MOS of the front-end in the fixture, with its nets as ngspice names them."""
    library = netlist.subcircuits(cells_text + "\n" + TOP_LEVEL.read_text())
    return netlist.devices(library, "frontend", "x1", TOP_NETS)
