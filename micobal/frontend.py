"""The front-end fixture as command benches use it."""

from . import netlist
from .deck import ROOT

FIXTURE = ROOT / "benches" / "fixture.spice"
TOP_LEVEL = ROOT / "ip" / "frontend.spice"
FIXTURE_TOP = "X1 rfin lop lon ifp ifn t3 t2 t1 t0 hg en vdd 0 frontend"

# the front-end's top level ties TH low; the trim testbench's copy brings it out
CORE_HEADER = ".subckt frontend RFIN LOP LON IFP IFN T3 T2 T1 T0 HG EN VDD VSS"
CORE_HEADER_TH = ".subckt frontend_th RFIN LOP LON IFP IFN T3 T2 T1 T0 TH HG EN VDD VSS"
CORE_TIED = " T0 T1 T2 T3 VSS VCAS "
CORE_TH = " T0 T1 T2 T3 TH VCAS "

# nets of the fixture on the ports of X1, in port order
TOP_NETS = ["rfin", "lop", "lon", "ifp", "ifn", "t3", "t2", "t1", "t0", "hg", "en", "vdd", "0"]

# nets of the front-end that benches read
SA_NET = "x1.sa"
SB_NET = "x1.sb"
SA = f"v({SA_NET})"
SB = f"v({SB_NET})"
VDDA = "v(x1.vdda)"
FP = "v(x1.xcore.fp)"
CODE_SOURCES = ("vt3", "vt2", "vt1", "vt0")
HALF_SOURCE = "vth"

DEFAULTS = dict(prf_dbm=-40, rf_on=1, ripple_v=0, ripple_hz="300meg", vdd_start="{vdd}", ramp_s="1p", lo_amp=0.6, lo_delay_s=0,
                en_start=1, en_rise_s=1, t3=1, t2=0, t1=0, t0=0, hg=1)


def body(**changes):
    values = dict(DEFAULTS, **changes)
    parameters = " ".join(f"{name}={value}" for name, value in values.items())
    return f".param {parameters}\n.include {FIXTURE}\n"


def body_with_half_unit(**changes):
    """The fixture with the half-LSB unit's pin TH on a source of its own, held low.

    The front-end ties TH low, so the trim testbench runs a copy of its top level
    with TH as a pin, under the same instance names.
    """
    values = dict(DEFAULTS, **changes)
    parameters = " ".join(f"{name}={value}" for name, value in values.items())
    fixture = FIXTURE.read_text()
    top_level = TOP_LEVEL.read_text()
    if fixture.count(FIXTURE_TOP) != 1:
        raise ValueError(f"{FIXTURE} does not instantiate the front-end as '{FIXTURE_TOP}'")
    for tied in (CORE_HEADER, CORE_TIED):
        if top_level.count(tied) != 1:
            raise ValueError(f"{TOP_LEVEL} holds no '{tied}'")
    top_level = top_level.replace(CORE_HEADER, CORE_HEADER_TH).replace(CORE_TIED, CORE_TH)
    source = ("Vth th_src 0 dc 0\nRth th_src th 1k\n"
              "X1 rfin lop lon ifp ifn t3 t2 t1 t0 th hg en vdd 0 frontend_th")
    return f".param {parameters}\n{top_level}\n{fixture.replace(FIXTURE_TOP, source)}\n"


def set_code(session, code, vdd, half=None):
    from .trim import code_bits
    for source, bit in zip(CODE_SOURCES, code_bits(code)):
        session.command(f"alter {source} dc = {bit * vdd:.6g}")
    if half is not None:
        session.command(f"alter {HALF_SOURCE} dc = {int(half) * vdd:.6g}")


def devices(cells_text):
    """Every MOS of the front-end in the fixture, with its nets as ngspice names them."""
    library = netlist.subcircuits(cells_text + "\n" + TOP_LEVEL.read_text())
    return netlist.devices(library, "frontend", "x1", TOP_NETS)
