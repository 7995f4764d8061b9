# Benches on a flat core

Until the core is drawn, `make flat-core` checks that every bench runs
unchanged on a core netlist named the way an extraction names it.
`tests/flatten.py` writes the schematic core as one flat subcircuit with new
device names, inner nets such as xgm_dn, the labelled nets kept, drain and
source swapped on half of the MOS devices (with their junction areas), and no
wire estimates. signoff hands that file to the benches by an include, as it
will hand the extracted core. Both runs are at tt without mismatch.

## Revision 032218f

| Bench | Figure | Schematic | Flat copy |
|---|---|---|---|
| conv_gain | gain_db | 23.75 dB | 24.32 dB |
| s11 | worst_db | -20.47 dB | -20.43 dB |
| lo_feedthrough | rejection_db | 37.30 dB | 36.88 dB |
| ripple_rf | rejection_db | 28.23 dB | 28.25 dB |
| noise | nf_dsb_db | 4.39 dB | 4.39 dB |
| bias_enable | settle_us | 0.453 us | 0.453 us |
| bias_startup | current_ratio | 1.00 | 1.00 |
| replica_loop | phase_margin_deg (loop broken at drains) | 73.7 deg (4) | 73.8 deg (4) |
| gm_ac | gm_ms | 9.31 mS | 9.31 mS |
| lo_only | ta_4g2_mv | 112.9 mV | 124.6 mV |
| power_down | max_gate_v (devices) | 1.2 V (324) | 1.2 V (324) |
| trim_search | residual_ua (MN and MM units) | -0.83 uA (32, 32) | -0.83 uA (32, 32) |

The differences come from the wire estimates that the flat copy leaves out,
mostly the 40 fF on each tail, which the extraction will put back. The noise
and gm_ac benches give the same figures because they include the schematic
blocks themselves. ripple_if is left out of the run, because without mismatch
its 300 MHz residual is numerical noise and the tone measurement gives no
value.
