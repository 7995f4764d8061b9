* Front-end test fixture. The deck sets prf_dbm, rf_on, ripple_v, ripple_hz,
* vdd_start, ramp_s, lo_amp, lo_delay_s, en_start, en_rise_s, t3, t2, t1, t0 and hg before including it.
* Every deck sets hg, 1 for high gain. A default here would override the deck's,
* because ngspice keeps the last .param.

.param rf_emf={rf_on*sqrt(8*50*1e-3*pow(10, prf_dbm/10))}

* supply with optional ramp and ripple
Vsupply vdd_dc 0 dc {vdd} pwl(0 {vdd_start} {ramp_s} {vdd})
Vripple vdd vdd_dc dc 0 sin(0 {ripple_v} {ripple_hz})

* RF from 50 ohm
Vrf rf_emf 0 dc 0 ac {rf_on} sin(0 {rf_emf} 2.4g)
Rrf rf_emf rfin 50

* LO, 0.6 V peak per side from 50 ohm each
Vlop lop_emf 0 dc 0 sin(0 {lo_amp} 2.1g {lo_delay_s})
Vlon lon_emf 0 dc 0 sin(0 {-lo_amp} 2.1g {lo_delay_s})
Rlop lop_emf lop 50
Rlon lon_emf lon 50

* enable, trim code and gain mode through 1 kohm, 100 ps edges; EN rides on the supply
* so that a pin tied high follows the start-up ramp
Ven en_src vdd_dc dc {(en_start-1)*vdd} pwl(0 {(en_start-1)*vdd} {en_rise_s} {(en_start-1)*vdd} {en_rise_s+100p} 0)
Ren en_src en 1k
Vt3 t3_src 0 dc {t3*vdd}
Vt2 t2_src 0 dc {t2*vdd}
Vt1 t1_src 0 dc {t1*vdd}
Vt0 t0_src 0 dc {t0*vdd}
Vhg hg_src 0 dc {hg*vdd}
Rt3 t3_src t3 1k
Rt2 t2_src t2 1k
Rt1 t1_src t1 1k
Rt0 t0_src t0 1k
Rhg hg_src hg 1k

* IF loads
Cifp ifp 0 0.5p
Cifn ifn 0 0.5p

X1 rfin lop lon ifp ifn t3 t2 t1 t0 hg en vdd 0 frontend
