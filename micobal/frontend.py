"""The front-end fixture as command benches use it."""

from .deck import ROOT

FIXTURE = ROOT / "benches" / "fixture.spice"

# nets of the front-end that benches read (top-level instance X1)
SA = "v(x1.xcore.sa)"
SB = "v(x1.xcore.sb)"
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
