# Crossings

The locked corners move process, supply, temperature and passives together.
The crossings below pull them apart, and each block runs its shortest bench
there once. They are configured in `crossings/micobal.toml`, which includes
nothing locked and declares its own corners, and run outside CI with
`make crossings`.

| Crossing | Process | Resistors, capacitors, HBT | VDD | Temperature |
|---|---|---|---|---|
| ss_cold | ss | typical | 1.08 V | -40 C |
| ff_hot_low | ff | typical | 1.08 V | 85 C |
| ff_wcs | ff | wcs | 1.2 V | 27 C |
| ss_bcs | ss | bcs | 1.2 V | 27 C |

## Revision 7f3454c, schematic

Every figure comes from the schematic (the blocks with their wire-load
estimates, no layout). They were made with these two commands, which are
what `make crossings` runs. The trim search runs two mismatch samples,
because `signoff sim` takes no fewer.

    signoff sim crossings/micobal.toml s11 gm_ac conv_gain bias_startup bias_enable \
      --corner ss_cold,ff_hot_low,ff_wcs,ss_bcs --samples 0 -j 2 --out build/signoff/crossings
    signoff sim crossings/micobal.toml trim_search --corner ss_cold,ff_hot_low,ff_wcs,ss_bcs \
      --samples 2 -j 2 --out build/signoff/crossings_trim

| Block | Figure | Limit | ss_cold | ff_hot_low | ff_wcs | ss_bcs |
|---|---|---|---|---|---|---|
| LNA | s11.worst_db | at most -9 dB | -19.7 dB | -19.3 dB | -14.8 dB | -17.3 dB |
| Transconductor | gm_ac.gm_ms | none (13 mS budget) | 7.32 mS | 9.29 mS | 8.76 mS | 9.86 mS |
| Transconductor | gm_ac.phase_deg | none | 134.7 deg | 138.8 deg | 137.0 deg | 142.3 deg |
| Quad | conv_gain.gain_db | at least 10 dB | 20.1 dB | 23.6 dB | 24.0 dB | 23.5 dB |
| Quad | conv_gain.power_mw | at most 8 mW (tt only) | 3.30 mW | 6.39 mW | 5.77 mW | 6.05 mW |
| Quad | conv_gain.gate_peak_v | 1.6 V for the kit | 1.22 V | 1.29 V | 1.34 V | 1.34 V |
| Bias | bias_startup.current_ratio | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 |
| Bias | bias_startup.supply_ma | none | 3.02 mA | 5.86 mA | 4.77 mA | 5.00 mA |
| Bias | bias_enable.settle_us | at most 1 us | 0.557 us | 0.407 us | 0.451 us | 0.444 us |

The trim search, for samples 1 and 2 at each crossing:

| Crossing | Sample | Untrimmed | Code | Code of least drain difference | Residual |
|---|---|---|---|---|---|
| ss_cold | 1 | -11.5 uA | 0111 | 0110 | -2.75 uA |
| ss_cold | 2 | -25.7 uA | 0011 | 0011 | 0.75 uA |
| ff_hot_low | 1 | -5.75 uA | 1000 | 1000 | -5.75 uA |
| ff_hot_low | 2 | -15.5 uA | 0111 | 0111 | -3.80 uA |
| ff_wcs | 1 | -10.2 uA | 0111 | 0111 | 1.63 uA |
| ff_wcs | 2 | -18.1 uA | 0110 | 0110 | -0.29 uA |
| ss_bcs | 1 | -9.81 uA | 0111 | 0111 | 3.17 uA |
| ss_bcs | 2 | -26.7 uA | 0101 | 0101 | -0.35 uA |

No block stops working at a crossing, and every figure meets its row of the
specification. The margins that shrink most are these:

- The transconductance falls to 7.3 mS at ss_cold, against 9.3 mS at tt and
  the 12.4 mS that the plan gives the slow corner. The conversion gain still
  has 10 dB of margin there.
- S11 is -14.8 dB at ff_wcs, where the wcs capacitors detune the input match.
- At ss_cold, sample 1, the code chosen from V(SA) - V(SB) is one above the
  code of least drain-current difference, so our own row trim_sense is missed
  there. The residual of 2.75 uA stays within the 6 uA of row trim_residual.
- At ff_hot_low, sample 1, the search stays on the default code with 5.75 uA
  left, 0.25 uA inside the 6 uA of row trim_residual.

## Revision d8626db, schematic, reworked transconductor

The same two commands (`make crossings`), run on 2026-12-23 at revision
d8626db: the degenerated transconductor of the rework, the core cell and the
decks with KLU. The configuration lists the core without its layout, so every
figure again comes from the schematic (the LNA and bias with their wire-load
estimates, the core's blocks without theirs, which the drawn core replaced).
The runs shared the machine with three 300-seed runs.

| Block | Figure | Limit | ss_cold | ff_hot_low | ff_wcs | ss_bcs |
|---|---|---|---|---|---|---|
| LNA | s11.worst_db | at most -9 dB | -19.7 dB | -19.2 dB | -14.8 dB | -17.5 dB |
| Transconductor | gm_ac.gm_ms | none (13 mS budget) | 7.41 mS | 9.97 mS | 9.60 mS | 10.1 mS |
| Transconductor | gm_ac.phase_deg | none | 137.4 deg | 143.3 deg | 141.5 deg | 144.6 deg |
| Quad | conv_gain.gain_db | at least 10 dB | 20.8 dB | 24.9 dB | 25.3 dB | 24.4 dB |
| Quad | conv_gain.power_mw | at most 8 mW (tt only) | 3.30 mW | 6.36 mW | 5.75 mW | 6.04 mW |
| Quad | conv_gain.gate_peak_v | 1.6 V for the kit | 1.23 V | 1.30 V | 1.35 V | 1.35 V |
| Bias | bias_startup.current_ratio | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 |
| Bias | bias_startup.supply_ma | none | 3.03 mA | 5.85 mA | 4.76 mA | 5.01 mA |
| Bias | bias_enable.settle_us | at most 1 us | 0.559 us | 0.410 us | 0.456 us | 0.448 us |

The trim search, for samples 1 and 2 at each crossing:

| Crossing | Sample | Untrimmed | Code | Code of least drain difference | Residual |
|---|---|---|---|---|---|
| ss_cold | 1 | -14.9 uA | 0101 | 0101 | 0.38 uA |
| ss_cold | 2 | -14.2 uA | 0101 | 0101 | 1.38 uA |
| ff_hot_low | 1 | -11.9 uA | 0111 | 0111 | -2.81 uA |
| ff_hot_low | 2 | -5.88 uA | 0111 | 0111 | 3.67 uA |
| ff_wcs | 1 | -13.0 uA | 0110 | 0110 | 1.78 uA |
| ff_wcs | 2 | -8.60 uA | 0111 | 0111 | -1.15 uA |
| ss_bcs | 1 | -14.4 uA | 0110 | 0110 | 1.79 uA |
| ss_bcs | 2 | -12.6 uA | 0110 | 0110 | 4.13 uA |

No block stops working at a crossing, and every figure meets its row of the
specification. Against the first cut:

- The transconductance rose by 0.1 to 0.8 mS at every crossing, and the
  conversion gain by 0.7 to 1.3 dB. ss_cold is still the lowest at 7.4 mS
  and 20.8 dB.
- The sensed code now agrees with the code of least drain-current
  difference in all eight searches (the first cut missed at ss_cold,
  sample 1), and the largest residual is 4.13 uA (ss_bcs, sample 2) against
  the 6 uA of row trim_residual.
- Both samples now end 1 to 3 codes below the default code 1000 at every
  crossing, with untrimmed imbalances of -5.9 to -14.9 uA. Two samples cannot
  tell the mean; the 300-seed runs give it at each locked corner.
- S11 at ff_wcs is unchanged at -14.8 dB, since the LNA was not changed.

The drawn core was not run at the crossings: its conversion gain and trim
search run on the extracted core at the four locked corners in CI.
