Micobal bias start-up on a 10 us supply ramp with EN high
* KLU factors the extracted core's matrix far faster than the default solver.
.options klu
.param prf_dbm=-40 rf_on=0 ripple_v=0 ripple_hz=300meg vdd_start={vdd} ramp_s=10u lo_amp=0 lo_delay_s=0
.param en_start=1 en_rise_s=1 t3=1 t2=0 t1=0 t0=0 hg=1
.include ../ip/frontend.spice
.include fixture.spice

.control
set num_threads=1
op
let supply_op = -i(vsupply)
set supply_op = "$&supply_op"
alterparam vdd_start=0
reset
save i(vsupply)
tran 1n 15u 0 5n
meas tran supply_end avg i(vsupply) from=14u to=15u
let ratio = -supply_end/$supply_op
let supply_ma = -1000*supply_end
echo "current_ratio = $&ratio"
echo "supply_ma = $&supply_ma"
.endc
.end
