Micobal 2.4 GHz supply ripple against a -30 dBm tone, LO running, code 1000
* KLU factors the extracted core's matrix far faster than the default solver.
.options klu
.param prf_dbm=-30 rf_on=1 ripple_v=0 ripple_hz=2.4g vdd_start={vdd} ramp_s=1p lo_amp=0.6 lo_delay_s=0
.param en_start=1 en_rise_s=1 t3=1 t2=0 t1=0 t0=0 hg=1
.include ../ip/frontend.spice
.include fixture.spice

* first the wanted tone, then 10 mV peak on VDD with RFIN terminated
* A 5 ps step moved the IF tone by 0.03 to 0.05 dB and the LO rejection by 0.04 dB from 2.5 ps
* (tt, fast and slow_cold, extracted core), and halves the run.
.control
set num_threads=1
save v(ifp) v(ifn)
tran 1p 13.34n 0 5p
write ripple_signal.raw v(ifp) v(ifn)
alterparam rf_on=0
alterparam ripple_v=0.01
reset
save v(ifp) v(ifn)
tran 1p 13.34n 0 5p
write ripple_supply.raw v(ifp) v(ifn)
.endc
.end
