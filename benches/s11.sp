Micobal input match from 2.35 to 2.45 GHz in both modes
.param prf_dbm=-40 rf_on=1 ripple_v=0 ripple_hz=300meg vdd_start={vdd} ramp_s=1p lo_amp=0.6 lo_delay_s=0
.param en_start=1 en_rise_s=1 t3=1 t2=0 t1=0 t0=0 hg=1
.include ../ip/frontend.spice
.include fixture.spice

* with 1 V of EMF behind 50 ohm, S11 = 2 V(RFIN) - 1
.control
set num_threads=1
ac lin 21 2.35g 2.45g
let s11 = 2*v(rfin) - 1
let s11_db = db(s11)
let worst = vecmax(s11_db)
echo "worst_db = $&worst"
* the curve for the datasheet
wrdata s11_curve.txt s11_db

* low gain
alterparam hg=0
reset
ac lin 21 2.35g 2.45g
let s11 = 2*v(rfin) - 1
let s11_db = db(s11)
let worst = vecmax(s11_db)
echo "worst_low_db = $&worst"
wrdata s11_low_curve.txt s11_db
.endc
.end
