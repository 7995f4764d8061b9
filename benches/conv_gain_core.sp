Micobal conversion gain at -40 dBm, code 1000, drawn core with the LNA and bias in schematic
* KLU factors the extracted core's matrix far faster than the default solver.
.options klu
.param prf_dbm=-40 rf_on=1 ripple_v=0 ripple_hz=300meg vdd_start={vdd} ramp_s=1p lo_amp=0.6 lo_delay_s=0
.param en_start=1 en_rise_s=1 t3=1 t2=0 t1=0 t0=0 hg=1
.include ../ip/lna.spice
.include ../ip/bias.spice
.include ../ip/frontend.spice
.include fixture.spice

* The IF settles within two IF periods, so four leave the last two to agree.
* A 5 ps step moved the IF tone by 0.03 to 0.05 dB and the LO rejection by 0.04 dB from 2.5 ps
* (tt, fast and slow_cold, extracted core), and halves the run.
.control
set num_threads=1
save v(ifp) v(ifn) v(vdd) i(vsupply) v(x1.xcore.gp)
tran 1p 13.34n 0 5p
write conv_gain.raw v(ifp) v(ifn) v(vdd) i(vsupply) v(x1.xcore.gp)
.endc
.end
