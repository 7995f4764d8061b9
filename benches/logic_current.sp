Micobal trim loop logic supply current, $corner, CLK at $mhz MHz, cq = $cq
$source
.lib $models $section
.include $cells_library
.include $cells
.temp $temperature
.param vdd=$vdd
.options method=gear klu

* logic supply, its current measured
Vlogic vdd 0 {vdd}
$instance

* inputs
$sources

* output loads
$loads

.control
* ngspice starts two OpenMP threads for the models unless told otherwise
set num_threads=1
save $save
stop when v(DONE) > $done
tran $step $limit
$measures
.endc
.end
