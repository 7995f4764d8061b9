"""Noise figure estimate, double sideband, at 300 MHz (see noise.py for the formula).

Tail-current noise comes from .noise of the chain with the quad in place and
its LO at rest; the output is I(TA) - I(TB), sensed by zero-volt sources
between the transconductor and the quad. The source resistor is noiseless in
.noise, and its share is added at 290 K from the .ac transfer. The load noise
comes from a second quad whose VLO is grounded, so its switches are off and
only its loads make noise at the IF pins.
"""

import math
import sys

from . import deck, noise
from .deck import ROOT
from .ngspice import Session, SimulationError

CIRCUIT = f"""
* the core's blocks in schematic, since the estimate needs the tails apart
.include {ROOT / 'ip' / 'gm.spice'}
.include {ROOT / 'ip' / 'quad.spice'}
.include {ROOT / 'ip' / 'trim.spice'}

Vsupply vdd 0 {{vdd}}
Vrf rf_emf 0 dc 0 ac 1
Rrf rf_emf rfin 50 noisy=0
Vlop lop_emf 0 0
Vlon lon_emf 0 0
Rlop lop_emf lop 50
Rlon lon_emf lon 50
Ven en_src 0 {{vdd}}
Ren en_src en 1k
Vhg hg 0 {{vdd}}
Vt3 t3 0 {{vdd}}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

Xlna rfin rfout iblna hg vdd vdda 0 lna
Xgm rfout ta_gm tb_gm fp vbp vcas ibn ibp sa sb sd vdda 0 gm
Xtrim t0 t1 t2 t3 0 ibp fp vcas vdda 0 trim
Xbias en iblna ibn ibp vlo vcas ibc pg vdd 0 bias
Vsense_a ta_gm ta 0
Vsense_b tb_gm tb 0
Xquad lop lon vlo ta tb gp gn ifp ifn vdd 0 quad
Cifp ifp 0 0.5p
Cifn ifn 0 0.5p

* I(TA) - I(TB) as a voltage for .noise
Htail_a tail_a 0 vsense_a 1
Htail_d tail_d tail_a vsense_b -1

* loads alone: a quad with its switches held off
Xquiet lopq lonq 0 taq tbq gpq gnq ifpq ifnq vdd 0 quad
Rlopq lopq 0 50
Rlonq lonq 0 50
Vtaq taq 0 0.45
Vtbq tbq 0 0.45
Cifpq ifpq 0 0.5p
Cifnq ifnq 0 0.5p
* a differential test current, because the IF capacitor joins the two pins
Iinj 0 ifpq dc 0 ac 0
Iinjn ifnq 0 dc 0 ac 0
"""


def tail_noise(session):
    """Noise of I(TA) - I(TB) at 2.4 GHz from all but the source, and the source's transfer to it."""
    session.command("noise v(tail_d) vrf lin 1 2.4g 2.4g")
    spectrum = session.values("onoise_spectrum")["onoise_spectrum"] ** 2
    session.command("ac lin 1 2.4g 2.4g")
    return spectrum, session.values("mag(v(tail_d))")["mag(v(tail_d))"]


def main():
    corner = deck.Corner()
    # KLU breaks .noise in ngspice 45, so this deck keeps the default solver.
    path = deck.write(corner, "* Micobal noise figure estimate", CIRCUIT, klu=False)
    with Session(corner.workdir) as session:
        session.source(path.name)
        session.command("op")

        s_other, transfer = tail_noise(session)
        session.command("alter vhg dc=0")
        s_other_low, transfer_low = tail_noise(session)

        session.command("noise v(ifpq,ifnq) vrf lin 1 300meg 300meg")
        s_load = session.values("onoise_spectrum")["onoise_spectrum"] ** 2
        session.command("alter @vrf[acmag] = 0")
        session.command("alter @iinj[acmag] = 1")
        session.command("alter @iinjn[acmag] = 1")
        session.command("ac lin 1 300meg 300meg")
        load_ohm = session.values("mag(v(ifpq))")["mag(v(ifpq))"]

    s_src = noise.source_tail_noise(50.0, transfer)
    s_rf = s_other + s_src
    s_src_low = noise.source_tail_noise(50.0, transfer_low)
    figures = {
        "nf_dsb_db": noise.nf_dsb_db(s_src, s_rf, s_load, load_ohm),
        "nf_dsb_low_db": noise.nf_dsb_db(s_src_low, s_other_low + s_src_low, s_load, load_ohm),
        "rf_to_tail_ms": 1e3 * transfer,
        "rf_to_tail_low_ms": 1e3 * transfer_low,
        "tail_noise_pa_rthz": 1e12 * math.sqrt(s_rf),
        "source_share": s_src / s_rf,
        "load_noise_nv_rthz": 1e9 * math.sqrt(s_load),
        "load_ohm": load_ohm,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
