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
below). The trim's LSB does not follow that current: it is a PMOS
gate-source voltage over rppd, 5.6 to 6.8 uA at every corner and
temperature, so the balance that a code finds moves little with temperature.

```
 VDD --+-- Rf --+-- VDDA (filtered) -----------+-------------+----------------+
       |        Cf                             |             |                |
       |                                       Ld     MP replica + servo   trim (flat LSB)
 RFIN - Cin - Lg - M1 - M2 cascode - RFOUT -+- Cn - MN - MCA - TA --+        |
              Ls                            +- Cp - MP - FP - MD/MM - MCB - TB +- quad -- IFP, IFN
                                                      ^ trim current into FP   |          (0.5 pF each)
 LOP, LON - Cc with shunt C - R to VLO - quad gates ---------------------------+
 EN - bias (beta multiplier, start-up) - IBLNA, IBN, IBP, VLO, VCAS, IBC, PG    loads RL to VDD
 SA, SB - comp (auto-zeroed, IBC) - CMP - trimloop (CLK, CQ3..0, EN, PG, CAL, T3..0) - TRIM3..0, TH - trim
                                                        DONE, Q3..Q0
 HG - trimloop (high gain while it searches) - PMOS switch and 8 ohm rppd across Ld, on in low gain
```

NMOS MN feeds tail TA through cascode MCA. PMOS MP sees the same RF voltage
and feeds the fold node FP, and the mirror MD/MM copies that current into
tail TB through cascode MCB. When the RF voltage rises, MN's current rises and
MP's falls, so TA and TB carry opposite signal currents. Their DC difference
is what the quad turns into LO feedthrough, so the trim adds current into FP
until the sense voltages V(SA) and V(SB) under MN and MM agree. The designed
part of that difference, which follows the bias, is cancelled by two more
units of MP on its DC gate bias, and a sink of eight LSB centres the bank,
so the trim only covers mismatch. The design carries
the front-end of "Toward Realization of 2.4 GHz Balunless Narrowband Receiver
Front-End for Short Range Wireless Applications" (El-Desouki, Qasim, BenSaleh
and Deen, Sensors 15(5), 2015, Section 2) from 0.18 um at 1.5 V to SG13G2 at
1.2 V.

An on-chip trim loop sets the code at start-up. An auto-zeroed comparator
reads V(SA) - V(SB), and a successive-approximation search in synthesisable
SystemVerilog (`rtl/trimloop.sv`, through the OpenROAD flow on the kit's
standard cells) decides the four bits, each at its trial code minus half an
LSB, and holds the nearest code with DONE high. It counts its phases in
quarter microseconds of CQ3..CQ0 cycles, so it runs from the SoC references
of 16, 24, 26, 32, 38.4, 40 and 48 MHz with DONE within 8.6 us of EN, and it
stops its own clock once DONE is high, so no clock edge reaches the shared
supply after the search. With CAL low the code comes from the pins T3..T0,
as in every row that predates the loop, and CAL rising always starts a new
search. PG flags only that the bias current flows, so with EN tied high the
supply must ramp within 4 us, and EN or CAL must follow a slower ramp. The top level
with the loop is `ip/micobal.spice`; `ip/frontend.spice` stays the analog top
level with the code on pins.

## Results

The datasheet, with the pins, the operating range, every row at every corner
from the extracted core and the model, its curves and what changed from the
published design, is `doc/datasheet.md`.

The table comes from the CI sign-off run at revision 0ec539c (`make test` on a
clean clone), with the core drawn by `layout/core.py`, extracted with
capacitance only and simulated with the LNA and bias in schematic. The model
column is the model bench of the same run, at the corner named. Rows with
samples show the worst of eight mismatch samples. The noise figure is an
estimate from `.noise` on the schematic blocks, not a measurement.

| Row | Limit | tt | slow | fast | slow_cold | Model |
|---|---|---|---|---|---|---|
| Conversion gain, -40 dBm, differential IF | at least 13 dB at tt, 10 dB elsewhere | 20.0 dB | 17.8 dB | 21.3 dB | 14.8 dB | 20.1 dB at tt |
| S11, worst from 2.35 to 2.45 GHz | at most -9 dB | -21.2 dB | -16.6 dB | -18.8 dB | -14.7 dB | not modelled |
| LO feedthrough after trim, 8 samples | at least 30 dB | 39.2 dB | 39.1 dB | 40.8 dB | 35.9 dB | |
| 2.4 GHz supply ripple, before trim | at least 20 dB | 27.6 dB | 28.1 dB | 26.7 dB | 27.3 dB | |
| DSB noise figure (estimate, schematic blocks) | at most 10 dB | 4.3 dB | 5.2 dB | 3.5 dB | 4.8 dB | not modelled |
| Supply power, LO drive excluded | at most 8 mW at tt | 6.02 mW | | | | |
| Bias settling after enable | at most 1 us | 0.53 us | 0.64 us | 0.44 us | 0.78 us | not modelled |
| Supply current after a 10 us ramp, over its operating point | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 | not modelled |
| Replica servo phase margin | at least 60 deg | 74.9 deg | 77.9 deg | 71.7 deg | 73.7 deg | not modelled |
| 300 MHz supply ripple, 8 samples (stretch) | at least 40 dB | 46.9 dB | | | | not modelled |
| Model gain against transistors | at most 1 dB | 0.07 dB | 0.26 dB | 0.04 dB | 0.12 dB | |
| IIP3 on the model (stretch) | at least -20 dBm | -16.8 dBm | -16.2 dBm | -17.8 dBm | -17.4 dBm | |
| Gain step, high less low gain (own row) | at least 15 dB | 18.1 dB | 16.5 dB | 19.6 dB | 17.2 dB | 0.3 to 0.5 dB from the transistors in low gain |
| S11 in low gain (own row) | at most -9 dB | -23.7 dB | -17.2 dB | -17.5 dB | -14.6 dB | |
| Low gain, -20 dBm against -40 dBm (own row) | within 1 dB | 0.27 dB | 0.28 dB | 0.29 dB | 0.46 dB | |

Our own rows hold the gate stress while powered down (1.32 V against the
kit's 1.6 V), the trim residual (3.96 uA at worst against 6 uA), the
trim's largest step against its mean step (0.072 LSB at worst against
0.2 LSB), the trim's straightness against the line that the model assumes
(0.069 LSB at worst against 0.5 LSB) and, in `signoff/micobal_core.toml`,
the balance of the extracted TA and TB wires (0.008 fF apart against
1 fF). The core passes DRC with no
error and LVS with a match there, and its conversion gain with the LNA and
bias in schematic is the locked row gain_core.

The trim loop's figures are in the datasheet's section Trim loop, from the
CI run at revision d712d78 (extracted core). In 31 of the 32 mismatch samples
the loop's code equals the sign-off search's, and in tt sample 6 it is one
below, where the loop's code leaves 2.75 uA and the search's 3.57 uA. In the
CI run at 0ec539c, whose samples draw their mismatch anew (see below), the
one part is slow_cold sample 8 (3.57 uA at the loop's code, 2.07 uA at the
search's) and the loop leaves 3.96 uA at worst. The
whole loop from a supply ramp raises DONE at 8.7 to 9.0 us at every corner
with the search's code, at 16 MHz, and at 9.3 and 8.5 us at 26 and 48 MHz
at slow_cold (`make loop-clocks`). The comparator's error
after auto-zero is 94.8 uV at worst against 100 uV, most of it the noise
estimate.

The loop trims once, and the balance moves with temperature. The trim's LSB
is now a PMOS gate-source voltage over rppd, which holds within about 2%
from -40 to 85 C, because the imbalance that it cancels is mostly random and
barely moves with temperature, and the designed branch offset, which follows
the bias, is cancelled apart by two more units of MP. Held at the code that
the search finds at the far end of the range, some slow_cold samples of the
present circuit fall under 30 dB of LO rejection, where 14 of 32 did with an
LSB copied from the bias current (`make drift`, extracted core,
`doc/runs/drift_flat_lsb_6u3.md` at 259946d and `doc/runs/drift_after.md` at
6730e9d). One part still leaves more than 6 uA (6.94 uA at fast in the CI run at
259946d, 6.01 uA at slow_cold at 0ec539c), and the mean drift at code 1000
over the CI samples is +0.67, +2.16, -2.39 and +2.16 uA at tt, slow, fast and
slow_cold at 259946d and +1.18, +2.82, -1.26 and +2.82 uA at 0ec539c, against
2 uA, so rows trim_held_residual and
balance_drift stand open in `signoff/pending` with their figures; the
datasheet's section Temperature and supply gives the drift and when to
re-trim.

In one or two samples of 32 (tt sample 6 at 259946d, tt sample 8 and slow
sample 1 at 0ec539c) the code sensed from
V(SA) - V(SB) is one off the code of least drain-current difference, which
leaves row trim_sense open in `signoff/pending` as out of reach, with its
three attempts' records. The pending list also holds the LO minimum's offset
from the tail balance, the two rows of the balance over temperature, and two checks of the logic's layout that are not run (its LVS,
because the flow's make lvs fails as installed, and the kit's density deck,
which a small unfilled block cannot meet). The verdict is therefore SIGNOFF
OPEN.

A pin HG selects low gain, for signals up to the -20 dBm that 802.15.4
asks a receiver to take. A PMOS switch with 8 ohm of rppd shunts the LNA's
tank, the conversion gain falls by 16.5 to 19.6 dB over the corners, a
-20 dBm signal then compresses it by 0.27 to 0.46 dB, S11 stays at -14.6 dB
or better, and the IF settles within 8 ns of an HG change (CI run at
0ec539c, extracted core; the datasheet's section Low-gain mode). The
logic holds high gain while the loop searches. High gain moved by at most
0.06 dB at any corner against the CI run before the mode
(`doc/runs/high_gain_rows.md`). The shunt's devices change the mismatch that
each CI sample draws, so the sampled rows of the run at 0ec539c are other
parts than those of earlier runs.

The LO rejection rides on three things. A differential capacitor of 0.4 pF
between IFP and IFN puts the IF pole near 230 MHz, which costs about 3 dB of
IF gain and takes about 9 dB off every LO term at 2.1 GHz. The trim bank's
units are 4 x 1 um over 14 kohm, so the step from 0111 to 1000, where most
parts land, has a sigma of about 0.02 LSB (0.14 LSB with the first cut's
units). A 5.4 pF cmim holds the cascodes' gate VCAS still,
which keeps the 4.2 GHz tail swing off the fold node and moves the LO
minimum towards zero tail difference. Over 100 seeds at slow on the extracted
core (`make lo-yield`, revision 62aa71c) the worst part gives 35.7 dB and the
median 44.5 dB, and none is under 33 dB
(`doc/runs/lo_yield_slow_reworked.md`). The landed circuit gave 30.30 dB at
worst and 38.0 dB as the median over 100 seeds, nine of them under 33 dB
(`doc/runs/lo_yield_slow_landed.md`, revision 3219dcc, in two runs: 36 seeds
of the first and 64 further seeds drawn alone on the machine).

The rework of the transconductor put matched, bypassed rppd under every
matched source. Over 300 seeds on the schematic of the current circuit the
untrimmed tail imbalance is 10.95 uA sigma at tt and 8.9 uA at slow_cold
(9.6 and 13.3 uA at slow and fast before the trim reference's rework), no
seed ends on a range end, the codes reach more than 4.2 sigma either side of
the mean, and 100 seeds on the extracted core at tt give 10.5 uA
(`doc/runs/mismatch300.md`, revision 259946d).
Those statistics come from the schematic, whose matched units are two-finger
devices with one mismatch draw each. Magic extracts each of them as two
one-finger devices, and the kit draws the width and length offsets for each,
so the extracted samples average two draws where the schematic has one. The
per-device length offset (2 nm) then counts 1/sqrt(2) as much in the
extracted samples, while the threshold draw, which scales with each device's
own area, is the same. At tt the 100 extracted seeds give a sigma of
10.5 uA against the schematic's 10.95 uA over 300, so the difference is small
there. The design failures met so far, with their
causes and fixes, are in `doc/failures.md`, and the review of the plan with
the test of each finding is in `doc/design_review.rst`.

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
row trim_linearity reads 9.0 LSB, and the fitted trim step falls from 6.29 to
2.37 uA (model bench at tt on the extracted core, CI run at revision 259946d). With the LNA's source coil
mistyped as 8.5 nH, row s11 reads about -4 to -5 dB.

## Layout

![Drawn core](doc/core_layout.png)

The core (transconductor, quad and trim) is one cell of 127.8 x 763.5 um
(97,573 um2, signoff's core.area_um2), drawn by `make layout` from the kit's
PCells with one PCell for each schematic unit. Matched groups sit in
interleaved rows with dummies at their ends, the switches form a
cross-coupled array, and TA, TB, GP, GN, IFP and IFN are drawn as mirror
images about the cell's axis. The two plates of the IF capacitor are a
mirrored pair in a row of their own under the quad, where no LO wire runs,
because beside the GP and GN wires they coupled the LO into the IF. The five
bypass capacitors at the bottom take about a quarter of the area. The
picture is made from the GDS by `make picture`.

## Running it

Two commands set up and run everything on a fresh machine with the tools
below. The first runs the main job, the conversion-gain bench at the typical
corner, and prints the gain. The second passes the tests: the measurement
tests and the whole sign-off run.

    make gain
    make test

Both create a Python environment in `build/venv` from `requirements.txt`
(numpy, scipy, spicelib, matplotlib and pytest), compile the model and draw
the core, which every bench simulates extracted. `make bench-NAME CORNER=slow`
runs one bench at one corner (the loop's benches build the logic through the
flow first), and `bash .ci/run` is what CI runs: `make gain`, then `make test`.
Longer runs stay outside CI, and each keeps its record in `doc/runs/`, named
with the revision that made it:

| Target | Run |
|---|---|
| `make lo-yield LABEL=...` | bench lo_feedthrough over 100 seeds at slow on the extracted core (300 to 500 core-minutes) |
| `make mismatch300 CORNER=...` | the trim search over 300 seeds on the schematic |
| `make mismatch100-extracted CORNER=...` | the trim search over 100 seeds on the extracted core |
| `make sense-records` | the earlier attempts at row trim_sense, each at its own revision |
| `make lo-term` | the LO tone against a fine tail imbalance without mismatch, at every corner |
| `make drift LABEL=...` | bench lo_far: the LO rejection and residual with the code that the search finds at the far end of the temperature range, 8 samples at every corner on the extracted core (about 50 core-minutes) |
| `make balance-tc` | bench balance_tc: the branch offset, the trim's LSB and the currents that set them at -40, 27 and 85 C, at tt, slow and fast, extracted and schematic |
| `make crossings` | each block's shortest bench at the crossings of `crossings/micobal.toml` |
| `make model-sweeps` | the sweeps on the model |
| `make loop-clocks` | the whole loop at 26 and 48 MHz at slow_cold, on a 4 us supply ramp at every corner and on a 20 us ramp at slow, beside bench bias_ramp (about 50 core-minutes) |
| `make logic-current` | the logic's supply current on the kit's transistors during the search and after DONE, at tt with 16 and 48 MHz (about 50 and 150 core-minutes) |
| `make flat-core` | the benches at tt on the schematic and on a flat copy of the core named the way an extraction names it (`tests/flatten.py`) |

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2
kit under `$PDK_ROOT` (its OSDI models and KLayout PCells), OpenVAF (the
model), KLayout, Magic and Netgen (signoff's DRC, extraction and LVS),
Icarus Verilog 13 with ngspice's d_cosim library, Yosys and OpenROAD with
the OpenROAD flow scripts in `$FLOW_HOME` (the logic), Python 3.11 with venv, and
`signoff`, the project's sign-off command, which runs every bench at every
corner and sample and holds each figure to the specification. The last line
of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which CI
prints.

## Files

| Path | Contents |
|---|---|
| `model/` | `micobal.va`, the Verilog-A model of the front-end |
| `ip/` | One SPICE subcircuit a block: `lna`, `gm`, `trim`, `quad`, `bias`, the comparator `comp`, the coil model, the drawn cell `core` (gm, quad and trim), the analog top level `frontend` and the top level with the trim loop `micobal` |
| `rtl/` | `trimloop.sv`, the trim loop's logic |
| `flow/` | The OpenROAD flow's configuration for the logic (`make logic`, into `build/logic`) |
| `layout/` | `core.py`, the KLayout script that draws the core from the kit's PCells (`make layout`), and `picture.py`, which makes `doc/core_layout.png` (`make picture`) |
| `benches/` | Plain ngspice decks, the shared fixture (`fixture.spice`), the logic's testbench (`trimloop_tb.sv`) and its mixed-signal view for ngspice's d_cosim (`trimloop_cosim.spice`) |
| `micobal/` | Measurement code and the command benches (trim search with the loop's decisions, the loop's co-simulation, the logic's testbench and flow figures, noise estimate, loop gain, gate stress, the model's fit), the model sweeps and the datasheet's curves |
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

Every front-end transient runs with a maximum step of 5 ps, saves only the
vectors that its measurement reads, and factors its matrix with KLU, which
the extracted core's coupling capacitors make dense (the noise estimate keeps
ngspice's default solver, because KLU breaks `.noise`). Against 2.5 ps the
step moved LO rejection by 0.04 dB and the IF tone by 0.03 to 0.05 dB (tt,
fast and slow_cold, extracted core, 2026-12-24). The conversion gain and the
2.4 GHz ripple settle within two IF periods, so their runs end after four.
The LO-feedthrough runs keep six IF periods and the 300 MHz ripple run six,
because both residuals settle with the tail balance through the AC-coupled
gates. The trim search steps its codes as DC sweeps, each code starting from
its neighbour's solution, and the bias's arrays of equal units are
multi-finger devices (see the design failures for what each change moved).

The CI run at revision d712d78 on a clean clone with 8 cores summed 165.6
core-minutes of benches (wall seconds of each run, each ngspice run on one
thread) and took 2,680 s, `make gain` included. Runs before that revision
let ngspice evaluate the models on two threads (101.8 core-minutes counted
at 259946d), which the count did not see (design failures, section ngspice
ran on two threads).

| Bench | Runs | Seconds | Longest run, s |
|---|---|---|---|
| lo_feedthrough | 32 | 4,252.3 | 180.5 |
| model | 4 | 1,475.9 | 425.8 |
| comp | 36 | 1,014.9 | 34.9 |
| trim_loop | 4 | 909.5 | 230.2 |
| ripple_if | 8 | 581.2 | 80.7 |
| ripple_rf | 4 | 420.9 | 111.3 |
| conv_gain | 4 | 267.2 | 73.8 |
| bias_startup | 4 | 215.3 | 55.0 |
| bias_enable | 4 | 201.0 | 59.0 |
| power_down | 4 | 198.1 | 61.8 |
| micobal_core conv_gain | 4 | 167.5 | 46.7 |
| noise, replica_loop, s11, flow, logic, bias_ramp, core_wires | 19 | 229.4 | 39.3 |

Bench lo_feedthrough carries the searches at the far end of the temperature
range (one a run, two at tt) and repeats with nine IF periods any run whose
LO tone is still settling in its last window.
