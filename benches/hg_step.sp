Micobal settling after a gain step, LO and RF at rest
* KLU factors the extracted core's matrix far faster than the default solver.
.options klu
.param prf_dbm=-40 rf_on=0 ripple_v=0 ripple_hz=300meg vdd_start={vdd} ramp_s=1p lo_amp=0 lo_delay_s=0
.param en_start=1 en_rise_s=1 t3=1 t2=0 t1=0 t0=0 hg=1
.include ../ip/frontend.spice
.include fixture.spice

* HG pulled low at 0.1 us and released at 1.2 us, each mode held for longer than the row's 1 us.
* 1.2 mA into the fixture's 1 kohm takes the pin to 0 V.
Ihg hg 0 dc 0 pwl(0 0 100n 0 100.1n {hg*vdd/1e3} 1.2u {hg*vdd/1e3} 1.2001u 0)

* operating points in both modes, then the run
.control
set num_threads=1
op
write hg_step_high.raw i(vsupply) v(x1.sa) v(x1.sb) v(x1.vlo) v(x1.vcas) v(ifp) v(ifn) v(x1.rfout)
alterparam hg=0
reset
op
write hg_step_low.raw i(vsupply) v(x1.sa) v(x1.sb) v(x1.vlo) v(x1.vcas) v(ifp) v(ifn) v(x1.rfout)
alterparam hg=1
reset
save v(hg) i(vsupply) v(x1.sa) v(x1.sb) v(x1.vlo) v(x1.vcas) v(ifp) v(ifn) v(x1.rfout)
tran 100p 2.3u 0 1n
write hg_step.raw v(hg) i(vsupply) v(x1.sa) v(x1.sb) v(x1.vlo) v(x1.vcas) v(ifp) v(ifn) v(x1.rfout)
.endc
.end
