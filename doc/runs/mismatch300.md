# Trim search over 300 seeds

Each run is `make mismatch300 CORNER=...` (bench `trim_search` on the schematic core, 300 fixed seeds of the kit's mismatch draw, code search at the DC operating point) and its summary by `python -m micobal.mismatch build/signoff/mismatch300_CORNER`. All figures come from the schematic. The untrimmed imbalance is the drain-current difference of MN and MM at code 1000, and the residual is what the chosen code leaves, against the 6 uA of row trim_residual.

## First cut (revision b44838a, before the transconductor rework)

| Corner | Mean, uA | Sigma, uA | Least, uA | Greatest, uA | At 0000 or 1111 | Residual over 6 uA | Worst residual, uA | Sensed code off the true best |
|---|---|---|---|---|---|---|---|---|
| tt | -2.215 | 20.56 | -60.06 | 52.63 | 1 | 2 | 6.534 | 27 |
| slow | -1.275 | 17.42 | -48.91 | 45.53 | 0 | 0 | 5.911 | 30 |
| fast | -4.279 | 23.73 | -69.79 | 57.66 | 6 | 3 | 7.371 | 34 |
| slow_cold | -3.204 | 15.61 | -45.09 | 37.56 | 8 | 0 | 5.441 | 33 |

Codes chosen, from 0000 to 1111:

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2 | 5 | 6 | 19 | 21 | 36 | 47 | 47 | 45 | 35 | 16 | 13 | 6 | 1 | 1 |
| slow | 0 | 0 | 3 | 6 | 13 | 22 | 32 | 52 | 57 | 46 | 34 | 21 | 12 | 1 | 1 | 0 |
| fast | 4 | 2 | 7 | 17 | 18 | 24 | 32 | 41 | 44 | 33 | 35 | 16 | 13 | 8 | 4 | 2 |
| slow_cold | 6 | 4 | 13 | 14 | 15 | 35 | 34 | 32 | 41 | 29 | 22 | 24 | 12 | 11 | 6 | 2 |

The share of samples on a range end was 0.3% at tt, none at slow, 2.0% at fast and 2.7% at slow_cold. At slow_cold the sigma is the smallest, yet most samples end on a range end, because the trim units are mirrored from the same bias as the branches, whose current falls there, so the LSB and the range shrink with it (the trim table of sample 1 gives an LSB of 4.7 uA at slow_cold against 8.0 uA at tt, 7.8 uA at slow and 7.8 uA at fast). At fast the sigma is the largest (23.7 uA) and the range covers about 2.6 sigma on each side. These runs were made at revision b44838a with `-j 3`, one corner after another, on 2026-12-23.

## Reworked transconductor (revision 8eeba5c, tt only so far)

The rework degenerates every matched source with matched rppd bypassed at 2.4 GHz (see the design failures). The run at tt was made on 2026-12-23 with the signoff command that `make mismatch300 CORNER=tt` runs, while CI ran beside it, and summarised as above. The runs at slow, fast and slow_cold on the rework have not been made yet.

| Corner | Mean, uA | Sigma, uA | Least, uA | Greatest, uA | At 0000 or 1111 | Residual over 6 uA | Worst residual, uA | Sensed code off the true best |
|---|---|---|---|---|---|---|---|---|
| tt | -4.471 | 11.43 | -35.73 | 28.86 | 0 | 0 | 4.782 | 12 |

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 5 | 19 | 48 | 68 | 96 | 44 | 15 | 5 | 0 | 0 | 0 | 0 |

At tt the sigma fell from 20.6 uA to 11.4 uA, and with the LSB still near 8 uA the range of about plus or minus 62 uA now covers more than 5 sigma on either side. The codes chosen run from 0100 to 1011, and no sample is left with more than 4.8 uA.
