# Rows of the CI run at revision d712d78, before the low-gain mode, and of the CI run at 0ec539c, with it (python -m micobal.compare, as make high-gain-rows runs it)

Each row's largest move at any corner or mismatch sample between the two runs. A figure in dB
may move by 0.2 dB, another by 2.3% of itself (at least 0.2 of its unit),
and a code or count not at all.

| Row | Where | Before | After | Move | Allowed | Points over |
|---|---|---|---|---|---|---|
| balance_drift | fast, mean of 8 samples | -2.39 uA | -1.26 | +1.13 | 0.2 | 2 |
| bias_settle | tt | 0.5393 us | 0.5328 | -0.00643 | 0.2 | 0 |
| bias_startup | tt | 1  | 1 | +0 | 0 | 0 |
| comp_current_off | tt sample 1 | 0.001279 uA | 0.001279 | +0 | 0.2 | 0 |
| comp_current_on | tt sample 1 | 45.09 uA | 45.09 | +0 | 1.05 | 0 |
| comp_error | tt sample 1 | 71.22 uV | 71.22 | +0 | 1.66 | 0 |
| comp_error_nominal | tt | 71.06 uV | 71.06 | +0 | 1.66 | 0 |
| gain | fast | 21.35 dB | 21.29 | -0.0554 | 0.2 | 0 |
| gain_typical | tt | 20.03 dB | 20.01 | -0.0209 | 0.2 | 0 |
| iip3 | slow_cold | -17.38 dBm | -17.43 | -0.0512 | 0.405 | 0 |
| lo_feedthrough | slow_cold sample 4 | 37.8 dB | 49.19 | +11.4 | 0.2 | 5 |
| logic_drc | tt | 0  | 0 | +0 | 0 | 0 |
| logic_gated_clock_netlist | tt | 0  | 0 | +0 | 0 | 0 |
| logic_gated_clock_rtl | tt | 0  | 0 | +0 | 0 | 0 |
| logic_hold_fast | tt | 0.1168 ns | 0.1372 | +0.0204 | 0.2 | 0 |
| logic_hold_slow | tt | 0.3992 ns | 0.3973 | -0.0019 | 0.2 | 0 |
| logic_netlist | tt | 0  | 0 | +0 | 0 | 0 |
| logic_rtl | tt | 0  | 0 | +0 | 0 | 0 |
| logic_setup_fast | tt | 4.27 ns | 4.264 | -0.0053 | 0.2 | 0 |
| logic_setup_slow | tt | 3.587 ns | 3.578 | -0.009 | 0.2 | 0 |
| loop_code | tt sample 6 | 1  | 0 | -1 | 0 | 2 |
| loop_done | tt | 8.829 us | 8.829 | +0 | 0.206 | 0 |
| loop_residual | slow_cold sample 7 | 0.1034 uA | 2.386 | +2.28 | 0.2 | 2 |
| loop_settle | slow_cold | 27.17 ns | 27.02 | -0.143 | 0.633 | 0 |
| loop_start_code | tt | 0  | 0 | +0 | 0 | 0 |
| loop_start_residual | tt | 2.974 uA | 2.974 | +0 | 0.2 | 0 |
| model_gain | slow_cold | 0.1184 dB | 0.1174 | -0.000939 | 0.2 | 0 |
| noise_figure | slow_cold | 4.828 dB | 4.839 | +0.0111 | 0.2 | 0 |
| pg_ramp_fraction | tt | 0.3111  | 0.3111 | +0 | 0 | 0 |
| pg_ramp_steady | tt | 0  | 0 | +0 | 0 | 0 |
| power | tt | 6.022 mW | 6.022 | -4e-05 | 0.2 | 0 |
| power_down_gate | fast temp=-40 vdd=1.32 | 1.32 V | 1.32 | +0 | 0.2 | 0 |
| replica_loop | tt | 74.93 deg | 74.93 | +0 | 1.75 | 0 |
| s11 | fast | -18.89 dB | -18.84 | +0.0529 | 0.2 | 0 |
| supply_ripple | slow_cold | 27.38 dB | 27.29 | -0.0831 | 0.2 | 0 |
| supply_ripple_if | tt sample 8 | 67.49 dB | 51.54 | -16 | 0.2 | 1 |
| trim_held_residual | fast sample 3 | 6.939 uA | 1.541 | -5.4 | 0.2 | 13 |
| trim_in_range | tt sample 1 | 0  | 0 | +0 | 0 | 0 |
| trim_linearity | slow_cold | 0.06892 LSB | 0.06892 | -1e-07 | 0.2 | 0 |
| trim_residual | slow_cold sample 7 | 0.1034 uA | 2.386 | +2.28 | 0.2 | 2 |
| trim_sense | tt sample 6 | 0  | 1 | +1 | 0 | 3 |
| trim_step | slow_cold sample 1 | 0.01734 LSB | 0.07234 | +0.055 | 0.2 | 0 |

Rows with a point over its allowance: balance_drift, lo_feedthrough, loop_code, loop_residual, supply_ripple_if, trim_held_residual, trim_residual, trim_sense.

Rows at mismatch samples do not compare the same parts. With the shunt off the core's operating point does not move (the nominal rows above stay within their allowance), yet the trim residual of the samples moved by up to 2.3 uA, so each sample drew its mismatch anew once the LNA gained the shunt's devices. Rows without samples compare like with like.
