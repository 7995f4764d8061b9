Micobal power-good on a 100 us supply ramp with EN tied high
.param ramp_s=100u

Vsupply vdd 0 dc {vdd} pwl(0 0 {ramp_s} {vdd})
Xbias vdd iblna ibn ibp vlo vcas ibc pg vdd 0 bias

* loads, diodes like the inputs of the next stages
XLNA iblna iblna 0 0 sg13_lv_nmos w=1u l=0.13u ng=8
XIBN ibn ibn 0 0 sg13_lv_nmos w=20u l=0.16u ng=8
XIBP ibp ibp 0 0 sg13_lv_nmos w=10u l=0.16u ng=4
XIBC ibc ibc 0 0 sg13_lv_nmos w=2u l=1u
CVLO vlo 0 2p
CVCAS vcas 0 1p
CPG pg 0 10f

* PG counts as high once it passes half of VDD
Bpg above 0 v = v(pg) - 0.5 * v(vdd) - 0.01

.control
set num_threads=1
tran 10n 110u 0 20n
meas tran pg_s when v(above)=0 rise=1
meas tran pg_vdd find v(vdd) at=pg_s
meas tran vdd_final find v(vdd) at=109u
let pg_us = 1e6 * pg_s
let pg_fraction = pg_vdd / vdd_final
echo "pg_vdd = $&pg_vdd"
echo "pg_us = $&pg_us"
echo "pg_fraction = $&pg_fraction"

* PG stays up once it has risen
let after = pg_s + 1e-6
meas tran pg_low_end min v(above) from=$&after to=110u
let pg_drops = pg_low_end lt -0.05
echo "pg_drops = $&pg_drops"
.endc
.end
