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

## Reworked transconductor (revision 8eeba5c at tt, d8626db at the other corners)

The rework degenerates every matched source with matched rppd bypassed at 2.4 GHz (see the design failures). The run at tt was made on 2026-12-23 with the signoff command that `make mismatch300 CORNER=tt` runs, while CI ran beside it, and summarised as above. The runs at slow, fast and slow_cold were made on 2026-12-23 at revision d8626db (the same circuit, with the decks on KLU), the three corners side by side with `-j 2` each, by `make mismatch300 CORNER=...`. Each exits non-zero because the row trim_sense is missed in some samples; their summaries were written all the same, and what each run printed is kept beside this record in `mismatch300_slow.txt`, `mismatch300_fast.txt` and `mismatch300_slow_cold.txt`.

| Corner | Mean, uA | Sigma, uA | Least, uA | Greatest, uA | At 0000 or 1111 | Residual over 6 uA | Worst residual, uA | Sensed code off the true best |
|---|---|---|---|---|---|---|---|---|
| tt | -4.471 | 11.43 | -35.73 | 28.86 | 0 | 0 | 4.782 | 12 |
| slow | -3.559 | 9.602 | -28.80 | 26.14 | 0 | 0 | 4.549 | 10 |
| fast | -6.557 | 13.31 | -44.35 | 29.60 | 0 | 0 | 5.071 | 14 |
| slow_cold | -4.951 | 9.047 | -27.27 | 23.06 | 0 | 0 | 3.432 | 14 |

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 5 | 19 | 48 | 68 | 96 | 44 | 15 | 5 | 0 | 0 | 0 | 0 |
| slow | 0 | 0 | 0 | 0 | 2 | 14 | 42 | 79 | 102 | 45 | 14 | 2 | 0 | 0 | 0 | 0 |
| fast | 0 | 0 | 0 | 5 | 10 | 33 | 51 | 69 | 71 | 39 | 13 | 8 | 1 | 0 | 0 | 0 |
| slow_cold | 0 | 0 | 4 | 7 | 18 | 37 | 54 | 56 | 66 | 32 | 15 | 9 | 0 | 2 | 0 | 0 |

At tt the sigma fell from 20.6 uA to 11.4 uA, and with the LSB still near 8 uA the range of about plus or minus 62 uA now covers more than 5 sigma on either side. The codes chosen run from 0100 to 1011, and no sample is left with more than 4.8 uA.

No sample of the rework ends on a range end at any corner, and no residual
exceeds 6 uA (5.07 uA at worst, fast). The sigma is at most 13.3 uA (fast),
under the plan's 15 uA at every corner. The range that the trim covers
follows its LSB, the drain-difference step of one code averaged over codes
0000 to 1111 of each sample's table: 7.85 uA at slow, 8.13 uA at fast and
4.79 uA at slow_cold (means over the 300 seeds). From code 1000 the trim then
reaches 8 LSB down and 7 LSB up:

| Corner | LSB, uA | Reach below, uA | Reach above, uA | Sigmas below the mean | Sigmas above the mean |
|---|---|---|---|---|---|
| slow | 7.85 | -62.8 | 55.0 | 6.2 | 6.1 |
| fast | 8.13 | -65.0 | 56.9 | 4.4 | 4.8 |
| slow_cold | 4.79 | -38.3 | 33.5 | 3.7 | 4.2 |

At slow_cold the trim covers 3.7 sigma below the mean, short of the 4 sigma
that the review of the first cut asks for, because the trim units are
mirrored from MP's bias and their current falls with it there. The lowest of
the 300 seeds (-27.3 uA, code 0010) still leaves two codes of room. The case
is listed in `signoff/pending` with this figure. The sensed code is one off
the code of least drain-current difference in 10 to 14 samples of 300 at each
corner, which is the open row trim_sense.


## Trim bank on its own IBP reference (revision 2a454bd, slow_cold)

The trim bank now copies IBP through a reference of its own, with 4 x 1 um
units over 14 kohm and a 6 uA offset sink on FP (see the design failures).
The run is `make mismatch300 CORNER=slow_cold` at revision 2a454bd, on the
schematic, made on 2026-12-24 beside other runs; what it printed is kept in
`mismatch300_slow_cold_schematic_2a454bd.txt`. The transconductor is the
same, but the draws of every seed differ from the runs above because the
netlist holds other devices.

| Corner | Mean, uA | Sigma, uA | Least, uA | Greatest, uA | At 0000 or 1111 | Residual over 6 uA | Worst residual, uA | Sensed code off the true best |
|---|---|---|---|---|---|---|---|---|
| slow_cold | -8.855 | 8.557 | -29.16 | 15.80 | 0 | 0 | 3.274 | 14 |

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 0 | 0 | 1 | 5 | 24 | 50 | 68 | 81 | 44 | 21 | 4 | 2 | 0 | 0 | 0 | 0 |

The mean LSB over the 300 seeds is 5.66 uA (4.93 to 6.25 uA), against
4.79 uA before. From code 1000 the trim reaches 8 LSB down (45.3 uA) and
7 LSB up (39.6 uA), which is 4.26 sigma below the mean and 5.67 sigma above
it, so the slow_cold case now meets the 4 sigma a side. The step from 0111
to 1000 has a sigma of 0.0225 LSB (0.947 to 1.056 LSB), the largest step
error of any code in any seed is 0.086 LSB, and the half-LSB unit adds 0.50
to 0.52 LSB.

## Trim reference of the IBP mirror's own units (revision 6730e9d, tt and slow_cold)

The trim bank's reference is now three of MRF's units behind a cascode (see
the design failures, section Balance moved with temperature), which changes
the LSB's temperature coefficient. Both runs were made by `make mismatch300
CORNER=tt` and `CORNER=slow_cold` at revision 6730e9d on 2026-12-25, side by
side with `-j 2` each, on the schematic; what each printed, with its summary,
is kept in `mismatch300_tt_schematic_6730e9d.txt` and
`mismatch300_slow_cold_schematic_6730e9d.txt`. The 100-seed run on the
extracted core at tt (`make mismatch100-extracted CORNER=tt`) is in
`mismatch100_tt_extracted_6730e9d.txt`.

| Corner | Mean, uA | Sigma, uA | Least, uA | Greatest, uA | At 0000 or 1111 | Residual over 6 uA | Worst residual, uA | Sensed code off the true best |
|---|---|---|---|---|---|---|---|---|
| tt | 0.410 | 11.16 | -32.27 | 29.03 | 0 | 0 | 5.277 | 12 |
| slow_cold | -2.144 | 8.817 | -24.76 | 22.68 | 0 | 0 | 3.207 | 13 |
| tt, extracted core, 100 seeds | -0.232 | 10.98 | -23.54 | 27.48 | 0 | 0 | 4.824 | 6 |

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 1 | 5 | 34 | 60 | 86 | 77 | 24 | 13 | 0 | 0 | 0 | 0 |
| slow_cold | 0 | 0 | 0 | 3 | 11 | 29 | 39 | 59 | 71 | 43 | 28 | 13 | 3 | 1 | 0 | 0 |
| tt, extracted core, 100 seeds | 0 | 0 | 0 | 0 | 0 | 2 | 10 | 22 | 39 | 14 | 7 | 6 | 0 | 0 | 0 | 0 |

At slow_cold the mean LSB over the 300 seeds is 4.87 uA (3.99 to 5.42 uA),
against 5.66 uA before, and the mean untrimmed difference is -2.1 uA
rather than -8.9 uA, because the bank now follows IBP to -40 C. From code 1000
the trim reaches 8 LSB down (39.0 uA) and 7 LSB up (34.1 uA), 4.18 sigma
below the mean and 4.11 sigma above it, so the range still holds 4 sigma a
side, with less to spare above than before (5.67 sigma). At tt the loop's
code is one off the search's in 6 of 300 seeds and leaves 5.28 uA at worst;
at slow_cold it equals the search's in every seed.

## Flat LSB (revisions e4db181 and 259946d)

The trim's LSB is now a PMOS gate-source voltage over rppd, which holds over
temperature, the designed branch offset is cancelled apart by two more units
of MP, and sinks from the bank's own reference centre it (see the design
failures, section The held code and the LSB's coefficient). Each run was
made by `make mismatch300 CORNER=tt` and `CORNER=slow_cold` (schematic) and
`make mismatch100-extracted CORNER=tt` with `MISMATCH_JOBS=8`, one after
another, on 2026-12-25; what each printed, with its summary, is kept beside
this record in the files named with the corner and the revision. At
revision e4db181 the LSB was 5.62 uA at tt with a one-LSB offset sink; at
259946d it is 6.29 uA at tt and the offset sink is gone.

| Corner, revision | Mean, uA | Sigma, uA | Least, uA | Greatest, uA | At 0000 or 1111 | Residual over 6 uA | Worst residual, uA | Sensed code off the true best |
|---|---|---|---|---|---|---|---|---|
| tt, e4db181 | 1.711 | 11.27 | -32.34 | 32.61 | 0 | 0 | 3.543 | 22 |
| slow_cold, e4db181 | 0.746 | 9.054 | -26.13 | 24.29 | 0 | 0 | 2.906 | 13 |
| tt, 259946d | -4.027 | 10.95 | -37.56 | 30.46 | 0 | 0 | 3.809 | 16 |
| slow_cold, 259946d | -4.356 | 8.945 | -30.42 | 20.64 | 0 | 0 | 3.276 | 10 |
| tt, 259946d, extracted core, 100 seeds | -5.228 | 10.48 | -35.98 | 16.04 | 0 | 0 | 3.566 | 6 |

| Corner, revision | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, e4db181 | 0 | 0 | 1 | 2 | 4 | 18 | 30 | 44 | 65 | 65 | 23 | 25 | 18 | 3 | 2 | 0 |
| slow_cold, e4db181 | 0 | 0 | 0 | 2 | 6 | 15 | 25 | 69 | 55 | 59 | 40 | 17 | 9 | 3 | 0 | 0 |
| tt, 259946d | 0 | 0 | 2 | 3 | 11 | 23 | 50 | 76 | 60 | 43 | 20 | 9 | 2 | 1 | 0 | 0 |
| slow_cold, 259946d | 0 | 0 | 0 | 3 | 10 | 21 | 68 | 69 | 64 | 44 | 13 | 6 | 2 | 0 | 0 | 0 |
| tt, 259946d, extracted core, 100 seeds | 0 | 0 | 1 | 1 | 4 | 9 | 20 | 22 | 23 | 10 | 9 | 1 | 0 | 0 | 0 | 0 |

From code 1000 the trim reaches 8 LSB down and 7 LSB up, with the mean LSB
of each run's seeds:

| Corner, revision | LSB, uA | Reach below, uA | Reach above, uA | Sigmas below the mean | Sigmas above the mean |
|---|---|---|---|---|---|
| tt, e4db181 | 5.58 | -44.6 | 39.0 | 4.11 | 3.31 |
| slow_cold, e4db181 | 4.95 | -39.6 | 34.6 | 4.46 | 3.74 |
| tt, 259946d | 6.25 | -50.0 | 43.7 | 4.20 | 4.36 |
| slow_cold, 259946d | 5.54 | -44.3 | 38.7 | 4.46 | 4.82 |

At e4db181 the codes reached only 3.31 sigma above the mean at tt, which is
why the LSB was raised and the offset sink removed at 259946d; there the
range holds more than 4 sigma either side at both corners. The mid-scale
step's sigma is 0.021 LSB at tt and 0.022 LSB at slow_cold (259946d). The
loop's code is one off the search's in 4 of 300 seeds at tt and 3 of 300 at
slow_cold, leaving 4.15 and 3.21 uA at worst, and in 2 of 100 extracted
seeds. The sensed choice disagrees with the least drain-current difference
more often than with the 8.3 uA LSB of 6730e9d (12 of 300 at tt) because a
smaller LSB puts more parts near a tie between two codes; the residual left
stays within 4 uA.
