Micobal transconductor at 2.4 GHz, tails into the quad through sense sources
Vsupply vdd 0 {vdd}
.include ../ip/gm.spice
.include ../ip/quad.spice
.include ../ip/trim.spice
Ven en_src 0 {vdd}
Ren en_src en 1k
Vt3 t3 0 {vdd}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vlop lop_emf 0 0
Vlon lon_emf 0 0
Rlop lop_emf lop 50
Rlon lon_emf lon 50

* RF straight onto the transconductor input, LNA supplying VDDA only
Vrf rfin 0 dc 0
Xlna rfin rfout iblna vdd vdd vdda 0 lna
Vgm_in gm_in 0 dc {vdd} ac 1
Xgm gm_in ta_gm tb_gm fp vbp vcas ibn ibp sa sb sd vdda 0 gm
Xtrim t0 t1 t2 t3 0 ibp fp vcas vdda 0 trim
Xbias en iblna ibn ibp vlo vcas ibc pg vdd 0 bias
Vsense_a ta_gm ta 0
Vsense_b tb_gm tb 0
Xquad lop lon vlo ta tb gp gn ifp ifn vdd 0 quad
Cifp ifp 0 0.5p
Cifn ifn 0 0.5p

.control
set num_threads=1
op
let tail_a_ua = 1e6*i(vsense_a)
let tail_b_ua = 1e6*i(vsense_b)
echo "tail_a_ua = $&tail_a_ua"
echo "tail_b_ua = $&tail_b_ua"
ac lin 1 2.4g 2.4g
let gm_total = mag(i(vsense_a) - i(vsense_b))
let gm_ms = 1000*gm_total
let between = 180/pi*ph(i(vsense_a)/i(vsense_b))
let phase_deg = abs(between)
echo "gm_ms = $&gm_ms"
echo "phase_deg = $&phase_deg"
.endc
.end
