# Trim loop logic, clk at 48 MHz, the highest reference that the logic takes
set clk_period 20.833

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 0.5 [get_ports clk]

# drivers and loads
set data_inputs [get_ports {en pg cal cmp t[*] cq[*] hg}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_load 0.05 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# No input is synchronous to clk. The zero delay only gives every port a reference,
# and the exceptions below decide how each one is timed.
set_input_delay 0 -clock clk $data_inputs

# Nothing samples the outputs on clk. We ask for each one within half a period of the
# edge, so that the comparator and the trim bank keep the other half of every phase.
set_output_delay [expr {$clk_period / 2}] -max -clock clk [all_outputs]
set_output_delay 0 -min -clock clk [all_outputs]

# en, pg, cal and cmp change at any phase of clk. en, pg and cal assert the reset at
# once and are released through two flops, and cmp has a synchroniser of its own. cq
# is static and read once a search, after the release. We bound their wires instead
# of timing them against the clock, and drop hold for the same reason.
set async_inputs [get_ports {en pg cal cmp cq[*]}]
set_max_delay 5 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# In manual mode cal selects t onto trim and q through gates alone, and hg reaches
# lna_hg through gates whenever no search runs. The output delay above still applies
# to these paths, so this bound leaves 5 ns for the gates.
set_max_delay [expr {$clk_period / 2 + 5}] -from [get_ports {t[*] cal hg}] -to [all_outputs]
set_false_path -hold -from [get_ports {t[*] hg}]
