Micobal bias settling after enable, LO and RF at rest
* KLU factors the extracted core's matrix far faster than the default solver.
.options klu
.param prf_dbm=-40 rf_on=0 ripple_v=0 ripple_hz=300meg vdd_start={vdd} ramp_s=1p lo_amp=0 lo_delay_s=0
.param en_start=1 en_rise_s=100n t3=1 t2=0 t1=0 t0=0 hg=1
.include ../ip/frontend.spice
.include fixture.spice

* operating point with EN high, then the run from EN low
.control
set num_threads=1
op
write bias_enable_op.raw i(vsupply) v(x1.sa) v(x1.sb) v(x1.vlo) v(x1.vcas)
alterparam en_start=0
reset
save v(en) i(vsupply) v(x1.sa) v(x1.sb) v(x1.vlo) v(x1.vcas)
tran 100p 3u 0 1n
write bias_enable.raw v(en) i(vsupply) v(x1.sa) v(x1.sb) v(x1.vlo) v(x1.vcas)
.endc
.end
