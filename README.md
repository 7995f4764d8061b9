# Micobal

Micobal is a balunless 2.4 GHz receiver front-end IP for the radio of a
low-power sensor-network SoC, on IHP SG13G2 at 1.2 V. A single-ended cascode
LNA drives a double-balanced mixer whose RF stage is a complementary
NMOS-PMOS pair, so the switching quad gets a differential drive without a
balun. The mixer converts 2.4 GHz to a 300 MHz IF with a 2.1 GHz LO. A
four-bit trim balances the DC currents of the two quad tails, a beta
multiplier with rppd biases everything, and the quad loads are rppd too.

The conversion gain is not held by that resistor ratio over the corners. The
LNA and the transconductor run in moderate inversion, where gm follows the
bias current rather than 1/R, and the beta multiplier's current falls at
slow_cold, so the supply current there is about half of that at tt and the
gain spreads by about 5 dB between slow_cold and fast (see the results
below). The trim LSB falls with the same current, since the trim units are
mirrored from MP's bias.

```
 VDD --+-- Rf --+-- VDDA (filtered) -----------+-------------+----------------+
       |        Cf                             |             |                |
       |                                       Ld     MP replica + servo   trim (IBP)
 RFIN - Cin - Lg - M1 - M2 cascode - RFOUT -+- Cn - MN - MCA - TA --+        |
              Ls                            +- Cp - MP - FP - MD/MM - MCB - TB +- quad -- IFP, IFN
                                                      ^ trim current into FP   |          (0.5 pF each)
 LOP, LON - Cc with shunt C - R to VLO - quad gates ---------------------------+
 EN - bias (beta multiplier, start-up) - IBLNA, IBN, IBP, VLO, VCAS        loads RL to VDD
```

NMOS MN feeds tail TA through cascode MCA. PMOS MP sees the same RF voltage
and feeds the fold node FP, and the mirror MD/MM copies that current into
tail TB through cascode MCB. When the RF voltage rises, MN's current rises and
MP's falls, so TA and TB carry opposite signal currents. Their DC difference
is what the quad turns into LO feedthrough, so the trim adds current into FP
until the sense voltages V(SA) and V(SB) under MN and MM agree. The design carries
the front-end of "Toward Realization of 2.4 GHz Balunless Narrowband Receiver
Front-End for Short Range Wireless Applications" (El-Desouki, Qasim, BenSaleh
and Deen, Sensors 15(5), 2015, Section 2) from 0.18 um at 1.5 V to SG13G2 at
1.2 V.

## Results

The datasheet, with the pins, the operating range, every row at every corner
from the schematic, the extracted core and the model, its curves and what
changed from the published design, is `doc/datasheet.md`.

The extracted columns come from the CI sign-off run of 2026-12-23 at
revision d9a66f1 (`make test` on a clean clone, with the decks on KLU), with
the core drawn by `layout/core.py`, extracted with capacitance only and
simulated with the LNA and bias in schematic. The circuit has not changed
since. The schematic column is the first cut's sign-off run of the same day
(revision b44838a, worst corner), before the transconductor rework and the
layout. The model column is the worst corner of the model bench in
`make model-sweeps` (2026-12-23), with the parameters fitted at each corner
on the extracted core. Rows with samples show the worst of eight mismatch
samples. The noise figure is an estimate from `.noise` on the schematic
blocks, not a measurement.

| Row | Limit | Schematic, first cut | Extracted, tt | slow | fast | slow_cold | Model, worst |
|---|---|---|---|---|---|---|---|
| Conversion gain, -40 dBm, differential IF | at least 13 dB at tt, 10 dB elsewhere | 19.7 dB | 23.5 dB | 21.8 dB | 24.2 dB | 19.0 dB | 19.2 dB |
| S11, worst from 2.35 to 2.45 GHz | at most -9 dB | -14.5 dB | -20.9 dB | -16.5 dB | -19.1 dB | -14.7 dB | not modelled |
| LO feedthrough after trim, 8 samples | at least 30 dB | 30.8 dB | 37.0 dB | 30.7 dB | 32.4 dB | 34.5 dB | 39.3 dB (no mismatch) |
| 2.4 GHz supply ripple, before trim | at least 20 dB | 27.4 dB | 27.6 dB | 28.2 dB | 26.8 dB | 27.5 dB | 26.8 dB |
| DSB noise figure (estimate, schematic blocks) | at most 10 dB | 5.3 dB | 4.3 dB | 5.2 dB | 3.5 dB | 4.8 dB | not modelled |
| Supply power, LO drive excluded | at most 8 mW at tt | 5.88 mW | 5.87 mW | | | | 5.83 mW |
| Bias settling after enable | at most 1 us | 0.61 us | 0.46 us | 0.53 us | 0.38 us | 0.62 us | not modelled |
| Supply current after a 10 us ramp, over its operating point | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | not modelled |
| Replica servo phase margin | at least 60 deg | 70.3 deg | 75.0 deg | 77.9 deg | 71.8 deg | 73.7 deg | not modelled |
| 300 MHz supply ripple, 8 samples (stretch) | at least 40 dB | 42.4 dB | 42.3 dB | | | | not modelled |
| Model gain against transistors | at most 1 dB | | 0.19 dB | 0.51 dB | 0.10 dB | 0.25 dB | |
| IIP3 on the model (stretch) | at least -20 dBm | | -17.1 dBm | -16.8 dBm | -17.9 dBm | -17.4 dBm | |

The last two rows are the model bench's, and their corners are those at
which the parameters were fitted on the extracted core.

Our own rows hold the gate stress while powered down (1.32 V against the
kit's 1.6 V), the trim residual (4.95 uA at worst against 6 uA), the trim's
straightness against the line that the model assumes (0.025 LSB at worst
against 0.5 LSB) and, in `signoff/micobal_core.toml`, the balance of the
extracted TA and TB wires (46.8 fF and 47.1 fF, 0.22 fF apart against 1 fF).
The core passes DRC with no error and LVS with a match there, and its
conversion gain with the LNA and bias in schematic is the locked row
gain_core.

Every row is measured on the extracted core at all its corners and samples.
In one sample of 32 (tt, sample 1) the code sensed from V(SA) - V(SB) is one
off the code of least drain-current difference, which leaves row trim_sense
open in `signoff/pending`, with the trim's reach at slow_cold, the logic
fault and the later trim loop. The verdict is therefore SIGNOFF OPEN.

The rework of the transconductor put matched, bypassed rppd under every
matched source. Over 300 seeds at tt on the schematic the untrimmed tail
imbalance fell from 20.6 uA to 11.4 uA sigma (9.6, 13.3 and 9.0 uA at slow,
fast and slow_cold), and none of the 1,200 seeds ends on a range end
(`doc/runs/mismatch300.md`). At slow_cold the trim's LSB falls to 4.8 uA, so
it reaches only 3.7 sigma below the mean there, which stays open. The
transconductance is still 9.8 mS at tt
against the 13 mS of the plan (`make bench-gm_ac`, schematic blocks). The
plan wants 33 dB of LO rejection on the schematic, which the schematic run at
revision c147164 reaches at every corner and sample (33.0 dB at worst, tt
sample 1). On the extracted core slow gives 30.7 dB, above the
specification's 30 dB but short of the plan's 31.5 dB at the worst-corner
gain. The design failures met so far, with their causes and fixes, are
in `doc/failures.md`, and the review of the plan with the test of each
finding is in `doc/design_review.rst`.

## Model

`model/micobal.va` is a Verilog-A model of the whole front-end with the pins
of `ip/frontend.spice`, compiled by OpenVAF (`make model`, into
`build/model/`). Bench `model` (`python -m micobal.model`) fits its
parameters at each corner from block runs of the transistors through
signoff's header and netlist: AC runs of the LNA, of the transconductor into
a steered quad and from VDD to the tails, a DC sweep of the quad's gates, an
LO-driven run of the quad with a test current in its tails, the trim search,
the operating point, and the conversion gain at -40 and -30 dBm for the
third-order term. It then runs the model beside the transistors at -40 dBm
and a two-tone test on the model. `make model-sweeps` runs longer sweeps on
the fitted models (gain and IM3 against RF power, gain against LO amplitude,
supply ripple from 0.1 to 3 GHz) and keeps them in `doc/runs/`, and
`make curves` draws the datasheet's curves from the records there.

Two planted circuit faults in `tests/faults/` are caught by signoff's fault
check. With the trim's bit pins reversed in `ip/core.spice` the model bench's
row trim_linearity reads 9.0 LSB, and the fitted trim step falls from 8.28 to
3.12 uA. With the LNA's source coil mistyped as 8.5 nH, row s11 reads about
-4 to -5 dB.

## Layout

![Drawn core](doc/core_layout.png)

The core (transconductor, quad and trim) is one cell of 124.9 x 576.6 um
(72,022 um2, signoff's core.area_um2), drawn by `make layout` from the kit's
PCells with one PCell for each schematic unit. Matched groups sit in
interleaved rows with dummies at their ends, the switches form a
cross-coupled array, and TA, TB, GP, GN, IFP and IFN are drawn as mirror
images about the cell's axis. The four 5.4 pF bypass capacitors at the
bottom take about a fifth of the area. The picture is made from the GDS by
`make picture`.

## Running it

Two commands set up and run everything on a fresh machine with the tools
below. The first runs the main job, the conversion-gain bench at the typical
corner, and prints the gain. The second passes the tests: the measurement
tests and the whole sign-off run.

    make gain
    make test

Both create a Python environment in `build/venv` from `requirements.txt`
(numpy, scipy, spicelib, matplotlib and pytest) and compile the model. `make bench-NAME CORNER=slow`
runs one bench at one corner, and `bash .ci/run` is what CI runs.
Four longer runs stay outside CI. `make crossings` runs each block's
shortest bench at the crossings of `crossings/micobal.toml`,
`make mismatch300 CORNER=tt` runs the trim search on 300 seeds and keeps its
summary in `doc/runs/`, `make model-sweeps` runs the sweeps on the model, and
`make flat-core` runs the benches at tt twice, on the schematic and on a flat
copy of the core that is named the way an extraction names it
(`tests/flatten.py`).

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2
kit under `$PDK_ROOT` (its OSDI models and KLayout PCells), OpenVAF (the
model), KLayout, Magic and Netgen (signoff's DRC, extraction and LVS),
Python 3.11 with venv, and
`signoff`, the project's sign-off command, which runs every bench at every
corner and sample and holds each figure to the specification. The last line
of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which CI
prints.

## Files

| Path | Contents |
|---|---|
| `model/` | `micobal.va`, the Verilog-A model of the front-end |
| `ip/` | One SPICE subcircuit a block: `lna`, `gm`, `trim`, `quad`, `bias`, the coil model, the drawn cell `core` (gm, quad and trim) and the top level `frontend` |
| `layout/` | `core.py`, the KLayout script that draws the core from the kit's PCells (`make layout`), and `picture.py`, which makes `doc/core_layout.png` (`make picture`) |
| `benches/` | Plain ngspice decks and the shared fixture (`fixture.spice`) |
| `micobal/` | Measurement code and the command benches (trim search, noise estimate, loop gain, gate stress, the model's fit), the model sweeps and the datasheet's curves |
| `signoff/` | `micobal.toml` with the benches and our own rows, `micobal_core.toml` for the drawn core (DRC, LVS, extraction, its gain and wire balance), the locked limits, and `pending` |
| `tests/` | pytest tests of the measurement code, the model's fits and the compiled model, and of each bench's netlist handling; inputs we wrote are in `tests/cases/`, the planted faults in `tests/faults/` |
| `crossings/` | The configuration of the crossing runs, with its own corners |
| `doc/` | The datasheet with its curves, the design review table, the design failures met so far, and the records of long runs in `doc/runs/` |

## Measurements

Raw files are read with spicelib's `RawRead`, which reads ngspice's binary
and ASCII files. The tests check it on files that ngspice writes from
`tests/cases/tone_deck.cir`, and on truncated and garbled copies of them,
which must raise an error. Tone amplitudes come from an FFT over one IF
period (3.333 ns, which holds whole periods of 300 MHz, 2.1 GHz, 2.4 GHz and
4.2 GHz), and a tone gives no value unless the last two windows agree within
0.5 dB. The trimmed benches run the code search and the transient in one
ngspice session, driven through ngspice's pipe mode, so that a mismatch
sample keeps its draw.

The noise figure is an estimate, not a measurement, because ngspice has no
periodic noise analysis. It takes the tail-current noise from `.noise` at
2.4 GHz with the quad in place and the load noise from `.noise` at 300 MHz,
and applies the ideal switching gain 2/pi with equal gain in both sidebands.
Switch noise and harmonic folding are left out.

## Run time

Every transient runs with a maximum step of 2.5 ps and saves only the vectors
that its measurement reads. The step was checked on the first cut's schematic
(revision 7f3454c). Against a 1 ps run the step moved LO rejection by
0.07 dB at 46.8 dB (lo_feedthrough, slow, sample 2) and by 0.005 dB at
27.4 dB (sample 1), and a 5 ps step moved the first by 0.32 dB. The 300 MHz
ripple moved 0.005 dB at 42.1 dB (ripple_if, slow, sample 4), while at 61.8 dB
(sample 1, 8 uV at the IF) it scatters over 0.5 dB between steps of 1 to
2.5 ps with no trend, which is the numerical floor of that bench. The
conversion gain and the 2.4 GHz ripple settle within two IF periods, so their
runs end after four (13.3 ns) and move by less than 0.01 dB. The LO
feedthrough runs keep eight IF periods and the 300 MHz ripple run keeps six,
because both residuals settle with the tail balance (the LO tone still moved
0.07 dB between 20 ns and 26.7 ns).

| Bench | Runs in sign-off | Seconds a run, 1 ps | Seconds a run, 2.5 ps |
|---|---|---|---|
| lo_feedthrough | 32 | 182 | 86 |
| lo_only | no row | 259 | 82 |
| conv_gain | 4 | 134 | 44 |
| ripple_rf | 4 | 260 | 82 |
| ripple_if | 8 | 123 to 163 | 57 |

The times are wall seconds of single runs at slow on a shared machine with
its load near 14, from `python -m micobal.times`, all on the schematic.

With the core extracted, a CI run of 2026-12-23 summed 309.8 core-minutes of
benches (189 of them in the 32 LO-feedthrough runs) and took 43 minutes. The
coupling capacitors of the extraction make the circuit matrix dense, and
ngspice's default sparse solver spent half of each transient factoring it.
Every deck but the noise estimate (KLU breaks `.noise`) now sets
`.options klu`, which left the figures unchanged (32.42 dB and -3.807 uA
against -3.806 uA in one LO-feedthrough run at tt) and halved the run. The
CI run of 2026-12-23 on a clean clone with KLU summed 128.6 core-minutes
(79 of them in the 32 LO-feedthrough runs, at most 2.9 minutes a run) and
took 17 minutes on 8 cores. A second clean-clone CI run later that day, at
revision d9a66f1 with the same circuit and decks, gave the same figures but
summed 166.9 core-minutes (108 in the LO-feedthrough runs, at most 3.8
minutes a run) and took 22 minutes, every bench about 30% slower on the same
otherwise idle machine. Both are within the 200 core-minutes that a 2-core
machine finishes inside CI's 120 minutes, the second with 33 to spare. The model bench adds four runs of
about 3.5 minutes each. The first clean-clone CI run with it (2026-12-24,
revision db24ebe) summed 170.6 core-minutes, 14.4 of them in the model
bench, and the one at revision 913fccf, with the same figures, summed
153.6 core-minutes (13.0 in the model bench) and took 1,413 s on 8 cores,
faults included.

The trimmed runs keep eight IF periods because the tail balance settles with
the AC-coupled gates: on the extracted core at tt, VCAS recovers from the LO
start within three windows, while MN's gate network and the quad gates
settle with about 3.8 ns and still move the balance by 0.16 uA between 10 ns
and 26.7 ns (see the design failures).
