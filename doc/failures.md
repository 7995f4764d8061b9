# Design failures

Each entry is a failure met while building the front-end, with its cause and
what was done about it. Figures name the run that showed them, and whether
it ran on the schematic or on the extracted core.

## Cascodes too narrow for the tails

With MCA, MCB and MD's cascode at 8 units of 4 um, MN kept no saturation margin
with the tails held at 0.45 V in the transconductor's block bench at tt. The
cascode needs a lower gate-source voltage at 600 uA. The units were widened to
8 um, which left 51 mV on MN and 54 mV on MCA at tt.

## Transconductance short of its budget

The first transconductor gave 9.9 mS in its block bench and 9.4 mS in the
`gm_ac` bench at tt (`signoff sim ... gm_ac --corner tt`), against the 13 mS of
the plan, and the two tail currents were only 143 degrees apart. MN lags 16
degrees from the pole at its drain behind the wide cascode, and MP about 38
degrees from the fold pole near 2.5 GHz instead of the planned 3 to 3.5 GHz.
Conversion gain still has margin (20.9 dB at tt in `conv_gain`), because the LNA
gives 15 dB.

## Bias currents fall at the cold corner

The first bias core ran in weak inversion, where its current follows (kT/q)²
over R instead of 1/R. At slow_cold IBN came out 175 uA against 295 uA at tt in
the bias block bench, so the whole front-end drew 2.55 mA against 4.67 mA
(`bias_enable` at slow_cold and tt). Conversion gain held 16.4 dB there
(`conv_gain` at slow_cold).

## LNA current falls at the slow corners

The LNA mirror's diode sits at 0.61 V while M1's drain sees only 0.40 V at
slow_cold, and with an early voltage near 1 V M1 carries 20% less than the
mirror ratio (1.60 mA against 2.02 mA at tt, LNA block bench with an ideal
50 uA reference). Gain and S11 hold at every corner, so no fix was made.

## VCAS kicked by the LO start

In the first integrated 20 ns transient at tt, VCAS jumped from 0.7994 V to
0.8127 V when the LO started and the tails rose from 0.43 V to 0.63 V through
the cascodes' gate-drain capacitance. It recovered with a time constant of
about 7.5 ns, because the VCAS replica drives its decoupling through about
8 kohm. The tail balance drifted by 0.3 uA per 3.333 ns window, enough to move
a well-trimmed LO tone by more than 0.5 dB between the last two windows, so two
of eight `lo_feedthrough` samples at tt and the `lo_only` bench gave no value.

## Random tail imbalance twice its budget

`lo_feedthrough` at tt with eight samples found code-1000 imbalances from
-76 uA to +13 uA, about 30 uA sigma against the 15 uA of the plan, and one
sample needed a code below 0000 (it ended at 0000 with 9.5 uA left and 24.2 dB
of LO rejection).

## Quad gates settling after the LO start

The LO starts on a sine, so LOP rises while LON falls in the first half cycle,
and the gate capacitance rectifies the two sides differently. The gate DC
levels of the quad then differed by 13 mV and decayed with the 2.6 ns time
constant of the gate bias network. At 10 ns the 0.3 mV that was left still
shifted the switching instants enough to move a well-trimmed LO tone by 0.7 dB
between the last two windows (`lo_feedthrough` at tt, sample 6, 51 dB of
rejection, no value). The gate resistors were cut from 3.7 kohm to 1.7 kohm,
which sets the time constant near 1.2 ns.

## Servo starved at enable

At slow_cold `bias_enable` gave 1.12 us against the 1 us limit. At enable the
replica sink pulls FPR to ground before MP's replica conducts, and FP sits
near the MD threshold because no PMOS current flows yet. Both servo inputs are
then below threshold, its resistor tail carries almost nothing, and VBP crept
from VDDA down to the 0.46 V it needs there in about 1 us. A detector on FPR
now pulls VBP down while FPR is under about 0.4 V, only while IBP is present.
The same bench then gave 0.61 us at slow_cold, and the replica loop kept its
phase margin (73.7 degrees at tt).

## Tail balance still settling at 20 ns

With the gate offset gone, a sample trimmed to 51 dB of LO rejection still
moved its LO tone by 0.48 dB between 13.3 and 20 ns, and a 30 ns run showed it
settling by 0.1 dB a window only after 23 ns. The tail balance drifts by less
than 0.1 uA there, which is enough when the LO tone is 50 dB under the IF.
The trimmed benches (`lo_feedthrough`, `lo_only`) now run eight IF periods
(26.7 ns) instead of six.

On the reworked, extracted core a 26.7 ns run at tt without mismatch (KLU,
2.5 ps, the window means of every bias node) shows where the late drift comes
from. VCAS, kicked up by 3.7 mV in the first window, is back within 0.3 mV by
the third, and VBP, VDDA and IBP are settled by the third. The last to settle
are the AC-coupled gates: the quad gates GP and GN (kicked by +13.6 mV and
-3.2 mV) and MN's gate, whose window means fall by a factor of about 2.4 a
window (a time constant near 3.8 ns, the R(Cc + Cgg) of the gate networks).
V(SA) - V(SB) follows MN's gate and still moves by 0.02 mV (0.16 uA) between
10 ns and 26.7 ns, which moves a 32 dB LO tone by 0.16 dB. A shorter gate
network would take more of the RF signal and add the resistors' noise, so the
circuit was left as it is and the runs keep eight periods.

## LO rejection short at the slow corners

`lo_feedthrough` with eight samples a corner gave 31.8 dB at worst at tt,
29.2 dB at slow and 30.2 dB at fast, against the specification's 30 dB. The
residual imbalance after trim reached 5 uA, within the budget, but the
conversion gain that the rejection rides on was 3 dB under the plan, because
the transconductance is 9.3 mS against 13 mS (`gm_ac` at tt). Attempt 1
raised the LNA's de-Q resistor from 150 ohm to 250 ohm, which puts 2.5 dB more
gain ahead of the mixer (22.2 dB at slow in `conv_gain`) and leaves S11 at
-14.5 dB or better at every corner.

## Trim range run out by the random imbalance

The plan holds the random tail imbalance to 15 uA sigma so that the plus or
minus 60 uA trim range covers four sigma. Attempt 1, the first
transconductor, gave about 30 uA sigma (`lo_feedthrough` at tt, eight
samples), and one sample needed a code below 0000. Attempt 2 moved the servo
reference to a long-device sink compared against FP itself, which took the
amplifier's offset out of the balance, and gave MN, its replica, MD and MM
1.5 times the gate area. It gave 24.5 uA sigma over 16 seeds at tt in the
assembled front-end (operating point, code 1000), with MN against its replica
(12.9 uA), MP against its replica (10.9 uA) and MD against MM (9.7 uA) the
largest parts. Sample 8 still ends on code 0000 at fast and slow_cold
(`lo_feedthrough` with eight samples), where it leaves 31.3 dB and 32.1 dB of
LO rejection. More gate area on the RF devices lowers the fold pole and the
transconductance, which the LO rejection cannot spare.

## Sensed code one off near ties

`trim_search` with eight samples a corner showed the code chosen from
V(SA) - V(SB) one code away from the least drain-current difference of MN and
MM in one sample at slow and fast and two at slow_cold. The sensed and true
residuals differ by up to 1.2 uA, about what 0.15% of mismatch between the
two 20 ohm sense resistors gives at 600 uA, so the choice flips where two
neighbouring codes leave residuals within that of each other. The residual
left is still within 5.1 uA at every corner, so no fix was made, and row
`trim_residual` now holds it to the 6 uA of the plan.

Attempt 3 tried three changes on the transconductor alone, each with 16 seeds
at tt in the assembled front-end (operating point, code 1000). MP's replica at
2:1 instead of 1:2 left the sigma at 23.8 uA against 24.2 uA and cost 0.78 mA.
About 120 ohm more of matched rppd under MD and MM gave 21.7 uA but took the
transconductance from 9.3 mS to 7.6 mS at tt. A full-size MN replica fed by a
doubled IBN gave 20.0 uA, but its uncascoded doubler moved the systematic
imbalance to +43 uA at tt and +93 uA at fast. None of them was taken. With the
fold pole already near 2.4 GHz, MD and MM cannot take more area, and the other
terms alone add up to about 18 uA, so the plan's 15 uA is not reached with the
replicas alone. The row `trim_in_range` stays on the pending list with its
best figure.

## Cascodes in triode at the search's operating point

Raising VCAS to 0.93 V at tt, which the LO-running tails (0.59 to 0.61 V on
average) need, leaves MCA and MCB in triode at the DC operating point where
the trim search runs, because with the LO at rest all four switches conduct
and the tails sit at 0.43 V (bias block bench with the front-end, operating
point). MN and MM stay saturated and both sides move together, so the
balance found there moves by about 1 uA once the LO runs (`imbalance_ua`
against `imbalance_lo_running_ua` in `lo_feedthrough`). No fix was made. The
VLO source keeps only 16 mV of saturation margin at slow, and the bias draws
about 250 uA of its own at tt against the 150 uA of the plan.

## Degenerated sources against the random imbalance

Attempt 4 put matched rppd under every matched source and shorted the
resistors at 2.4 GHz with 5.4 pF of cmim each (SA, SB, SD to VSS, MP's
sources to VDDA), so the DC current sees the degeneration and the RF
transconductance does not. The replicas and trim units got scaled copies.
With 100 ohm under MN, MM and MD and 200 ohm under MP, `trim_search` with 32
samples at tt gave 12.8 uA sigma against 21.5 uA for the first cut on the same
seeds, and `gm_ac` gave 9.59 mS and 142 degrees (9.31 mS and 140 degrees
before). The servo lost phase margin (61.6 degrees at fast in
`replica_loop`) because MPR's lower gm pulls the second pole down; the Miller
capacitor was raised from 30 um to 46 um square, which gave 70.1 degrees at
fast.

That version moved the balance by +1.2 to +1.6 uA once the LO ran (four
samples of `lo_feedthrough` at tt, 34.2 dB worst). A nominal run without
mismatch showed that the shift does not come from the cascodes. At the search
MCA and MCB are in triode, and MN and MM both lose 10.1 uA against their
references, which cancels. With the LO running and the RF source off, the
balance moves by under 0.1 uA. With -40 dBm of RF, MN rectifies 3.0 uA into
tail A and MP 1.9 uA into tail B, because each device gets about 40 mV of RF
on its gate and the DC part is reduced by its own 1 + gm R. MP's resistor was
therefore cut to 100 ohm and MN's raised to 120 ohm, which left a nominal shift
of +0.08 uA (100 and 100 ohm gave +0.36 uA). The sigma stayed at 12.8 uA.

Over 300 seeds of this version on the schematic (`make mismatch300`, the
record in `doc/runs/mismatch300.md`) the sigma is 11.4 uA at tt, 9.6 uA at
slow, 13.3 uA at fast and 9.0 uA at slow_cold, and no seed ends on a range
end. The trim reaches 4.4 sigma or more on either side of the mean at tt,
slow and fast, but at slow_cold only 3.7 sigma below it: the LSB falls there
to 4.8 uA, since the trim units are mirrored from MP's bias, whose current
falls at the cold corner, while the mean of -5.0 uA takes one LSB of the
range below. Centring the mean would give 4.0 sigma at best, so a wider reach
at slow_cold needs trim units whose current does not fall with MP's. That is
not built, and the case stays in `signoff/pending`.

## Shorter mirror devices for the fold pole

MD and MM at L = 0.13 um (2.03 um units, the same W/L) gave 9.78 mS and 146.5
degrees in `gm_ac` at tt, and 1.6 um units gave 9.82 mS and 148.4 degrees.
It was not taken. MM then has 5 to 10 mV more saturation voltage than MN and
sits at the edge of triode at the search at slow_cold, so the two no longer
lose the same current there. The mismatch of MD and MM also grows by about
1.2 times, and the gain in Gm is only 0.2 dB.

## Layout traps of the drawn core

These were met while drawing the core with `layout/core.py` and checking it
with `signoff extract` and `signoff run signoff/micobal_core.toml --only
drc,lvs,pex`. Each is fixed in the script.

| Check | What failed | Cause | Fix |
|---|---|---|---|
| build | make went on with an old GDS | `klayout -r` swallows SystemExit and returns 0 | the script deletes the old GDS first and leaves through `os._exit(1)` with its message on stderr |
| LVS | the top plate of the servo's Miller cmim was open | the PCell insets its TopMetal1 plate by an amount that grows with size (0.22 um at 8 um, 0.51 um at 30 um) | the connecting tab overlaps the plate by 2 um |
| DRC LU.a | a well tie more than 20 um from the 16 um servo PMOS | one tie row above the gate tracks | a second tie under the tracks of the lowest PMOS row of each stack |
| DRC NW.b | wells of stacked PMOS rows 0.18 um apart | each row drew its own well | the NWell runs to the row edges, so stacked rows merge |
| DRC NBL.b | notches in the nBuLay of a merged well | ntap1 draws its own nBuLay, even at 1 um wide | PMOS well ties are drawn from Activ, Cont and Metal1 inside the NWell, without pSD |
| DRC V1.a, V1.b | dummy gate stubs put a via on the tap track over the tap's own vias | | rail gates join the tap's Metal1 directly |
| DRC M2.d | a track of a one-terminal net 0.4 x 0.3 um | minimum area | tracks are at least 0.8 um long |
| LVS | FPR and VDDA shorted to VSS | a spine crossed the Metal3 pad of a cap connection | spines are placed clear of cap connection points in the rows they span |
| symmetry | TA and TB packed on different tracks | left-edge packing saw two extents 0.3 um apart as overlapping | TA/TB, GP/GN, IFP/IFN and DN/DM are packed as pairs |

Two effects of the extraction are kept, not fixed. Magic lumps the diffusion
of a whole rail into the source area of one shorted dummy, which only the
dummies see. It also writes each two-finger unit as two one-finger devices,
so an extracted run draws mismatch for each finger, and the 2 nm length draw
of the kit then averages over twice as many instances as in the schematic.
The extracted mismatch rows are therefore slightly optimistic in that term,
and the schematic's 300-seed runs remain the reference for the trim range.

## Core area after the degeneration

The first drawn core was 103.6 x 298.8 um (30,953 um2). The degenerated
transconductor added four 5.4 pF bypass cmim of 60 x 60 um, sense resistors
six times longer (3 x 21.95 um a unit), sixteen source resistors under MP
with eight under its replica, and a source resistor for each of the fifteen
trim units. The core grew to 124.9 x 576.6 um (72,022 um2, `make layout`),
about half of it in the bypass capacitors. No attempt has been made yet to
place the capacitors over the device rows.

## LO rejection short of the 33 dB wanted on the schematic

The plan asks for 33 dB of LO rejection after trim at every corner and sample
on the schematic, to leave room for the drawn TA and TB wires. Three attempts
are recorded. Attempt 1, the first cut's LNA de-Q at 250 ohm, gave 30.8 dB at
slow (`lo_feedthrough`, 8 samples a corner, schematic). Attempt 2, the
degenerated transconductor with 100 ohm under MN and 200 ohm under MP, gave
34.2 dB at worst over four samples at tt, but its balance moved by +1.2 to
+1.6 uA once the LO ran, and the run was stopped there. Attempt 3, the
present 120 ohm and 100 ohm, gave 32.7 dB at worst at tt on the schematic
(sample 1, 3.5 uA left at the search, 8 samples). On the extracted core the
CI run of this revision gave 37.0 dB at worst at tt, 30.7 dB at slow
(sample 6, 4.5 uA left), 32.4 dB at fast and 34.5 dB at slow_cold, all above
the specification's 30 dB. The residual does not explain the whole LO tone.
In one sample of attempt 2, 1.7 uA should have given about 52 dB, yet it gave
34.2 dB, so a second term (the 4.2 GHz tail swing through the switches, or the
switches' own mismatch) sets a floor near 33 to 36 dB. The transconductance
is still 9.8 mS against the 13 mS of the plan (`gm_ac` at tt, schematic
blocks), so the IF tone that the rejection rides on is short as well.

The schematic run of every bench at revision c147164 (`signoff sim` with
`--schematic`, 2026-12-23, the same circuit with the decks on KLU) gave
33.0 dB at worst (tt, sample 1), 35.8 dB at slow, 35.2 dB at fast and
35.9 dB at slow_cold, so the 33 dB wanted on the schematic is now reached,
by 0.02 dB at tt. The drawn wires then take 2.4 to 5 dB at slow and fast,
and the extracted core's 30.7 dB at slow is short of the plan's 31.5 dB at
the worst-corner gain, while it meets the specification's 30 dB.

## Extracted transients slow, and one that stalled

With the core extracted, the CI run of 2026-12-23 summed 309.8 core-minutes
of benches against 200, and `lo_feedthrough` at slow, sample 2, ran past its
15-minute limit (18.5 minutes alone on an idle machine). A 6.7 ns transient at
tt, run once with `rusage all` on the extracted core, spent 44.9 s of its
89.7 s factoring the matrix and 37.9 s loading the devices: the coupling
capacitors make the matrix much denser than the schematic's, and ngspice's
default sparse solver factors it slowly. With `.options klu` in the deck the
same run took 37.4 s (1.6 s of factoring) at the same 2,680 time points, and
a whole `lo_feedthrough` run at tt fell from 4.8 to 2.5 minutes with the same
figures (32.42 dB, imbalance -3.807 uA against -3.806 uA). With KLU the eight
samples at slow, run side by side, each finished in 184 to 196 s, sample 2
among them at 37.92 dB, the value that the long run alone had given. Every deck now uses KLU
except the noise estimate, because KLU breaks `.noise`. With KLU the first
try at the operating point warns of a singular matrix at IBN, and ngspice's
dynamic gmin stepping then converges; the point it reaches gave the same
imbalance as the default solver's to 0.1 nA in the run at tt above, and the
CI run with KLU gave the same conversion gain, S11 and bias figures as the
one before it. Why the default
solver stalled on that one sample was not found.

## Model gain off by a dB with quasi-static switching

The model bench fits every parameter from block runs and then compares the
model's conversion gain with the transistors' at -40 dBm (row model_gain,
1 dB). Three attempts are recorded, all on the extracted core.

Attempt 1 took the IF load from the IF pins' admittance at the search's
operating point and the tanh width from the DC steering sweep. At tt the
model came out 0.92 dB under the transistors. At that point all four switches
conduct, and their output conductance takes the load from 500 ohm to 375 ohm,
which holds for only a few percent of an LO cycle.

Attempt 2 averaged the IF admittance of the steering sweep over the LO cycle
(481 ohm at tt). The model then came out 0.74 to 1.16 dB over the
transistors, 1.16 dB at slow, and the row was missed there. A held-IF
transient at tt showed where the rest went. A known differential current
injected into the tails came out at the IF with 0.553 of its amplitude, where
the DC width (124 mV between the gates) gives 0.63. The tails swing by
114 mV at 4.2 GHz and cannot follow the LO edges, so the switching is softer
than the DC sweep says.

Attempt 3 adds that LO-driven block run to the model bench. The quad converts
a 100 uA differential tail current with its LO running and the IF pins held,
and that switching gain over the same current's steered AC gain sets the tanh
width (326 mV at tt against the DC sweep's 124 mV, which is still printed).
The model then agrees with the transistors within 0.10 to 0.51 dB at the four
corners (0.19 dB at tt).

## Sensed code against the least drain-current difference

Row trim_sense asks that the code chosen from V(SA) - V(SB) is in every
sample the code of least drain-current difference of MN and MM. Three
attempts are recorded, each with bench trim_search on the schematic over
fixed seeds. Each record is a file in `doc/runs/`, made by a committed
command, and row trim_sense names them.

| Attempt | Sense resistors | Seeds off by one code | Record |
|---|---|---|---|
| 1, first cut (revision b44838a) | 20 ohm | 9 of 100 at tt (27 of 300 in the first cut's own run) | `trim_sense_first_cut.txt`, `make sense-records` |
| 2, the rework that the design keeps | 120 ohm, 16 units of 3 x 21.95 um a side | 10 of 300 at slow (12 of 300 at tt, whose record was not kept) | `mismatch300_slow.txt`, `make mismatch300 CORNER=slow` at revision d8626db |
| 3, an experiment, not taken (revision cb22b14 with `doc/runs/sense_area_x4.patch`) | the same, with units of 6 x 43.9 um (four times the area) | 2 of 100 at tt | `trim_sense_sense_area_x4.txt`, `make sense-records` |

The records of attempts 1 and 3 were remade for 100 seeds at their own
revisions, each in a git worktree with this checkout's Python packages
(`python -m micobal.attempts`). The flips fall with the sense error, as
expected. The sense error moves the choice only where two neighbouring codes
leave residuals within about that error of each other, so the rate of flips
falls with the error and never reaches zero. For the 32 samples of a CI run
to agree with a 95% chance, the rate must fall from about 4% (attempt 2) to
0.16%, which needs about 25 times less sense error, or about 600 times the
resistor area of attempt 2 (about 0.6 mm2 a side). That is out of reach.
What a flip costs is held by row trim_residual, and the trim loop will decide
on the same sense voltages. The row stays printed as unmet wherever a sample
flips, and attempt 2 stays in the design.

## Model bench stalled under the planted trim fault

The first clean-clone CI run with the planted faults (2026-12-24, revision
db24ebe) ran the model bench with the trim's bits reversed at every corner.
At slow_cold the operating point of the steered runs failed every stepping
with KLU (a singular matrix at a PSP noise node), and ngspice fell back to a
transient operating point, which crawled on the 1 H and 1 F of the IF holds
until the bench's 30-minute limit. A run that gives no value is no catch, so
the fault check failed. The steered runs hold no transient, so they now use
ngspice's default solver, which converges there by gmin stepping, and the
bench is cut off after 10 minutes. On the same copy the bench then gave
9.02 LSB at slow_cold, and the clean bench gave the same figures at all four
corners as with KLU.

## Trim step at mid-scale

Over the 32 samples of the CI run at revision 3219dcc the trim's step from
0111 to 1000, where most parts land, had a sigma of 0.14 LSB and reached
+0.37 LSB (slow_cold, sample 6). Fifteen units change at that step, so one
unit's current error was about 3.6%. Each unit was one 1.92 x 0.13 um PMOS
over a 0.5 um wide rppd that dropped 55 mV, and the PMOS threshold draw
(about 4 mV on that gate) set most of it. The units hung on MP's gate VBP,
so they had to keep MP's short length and small source drop to track it.

The bank now copies IBP through a reference of its own (two units as a diode,
fed by an NMOS sink at MRF's density), and each unit is a 4 x 1 um PMOS over
14 kohm that drops about 120 mV at tt. The larger gate and the larger drop
bring a unit's error near 1%. Without mismatch the trim search gives an LSB
of 8.7 uA at tt, 7.7 uA at slow, 9.1 uA at fast and 5.7 uA at slow_cold
(`trim_search --samples 0`, schematic), and with eight samples at tt and
slow_cold the mid-scale step has a sigma of 0.020 and 0.025 LSB and the
largest step error of any code is 0.054 LSB (schematic, revision 22523bf).
At slow_cold the units keep 90 mV between their drain-source voltage and
its saturation value; the first try with 2 x 1 um units left 50 mV, so the
units were widened. The step is now held by row trim_step.

## LO coupled into the IF by the IF capacitor's wires

The first drawing of the IF capacitor put its two cmim between the loads and
the gate resistors of the quad's resistor row. The IF wires then ran beside
the GP and GN wires of that row, and the extracted LO coupling lost its
balance: the differential term (C(GP, IFP) - C(GP, IFN)) - (C(GN, IFP) -
C(GN, IFN)) rose from 0.38 fF in the landed core to 2.47 fF. Four samples of
`lo_feedthrough` at slow on that extraction gave 30.2 to 32.6 dB with
residuals of 1.1 to 3.4 uA, about 10 dB under the schematic. The capacitors
now have a row of their own under the quad, where the LO spines do not reach,
and the term is 0.15 fF. The same four samples then gave 38.1 to 51.3 dB
(revision baef0cd, extracted core). We check this term on every new
drawing of the quad's rows.

## Noise estimate's load with the IF capacitor

The noise estimate takes the IF load impedance from a test current into IFP
alone. With the differential capacitor between the pins, part of that current
flows through it into IFN's load, so a single-ended test gives more than the
impedance that a differential signal sees, and the estimate would have come
out optimistic. The test current now goes into IFP and out of IFN. At tt the
estimate is 4.29 dB with the capacitor (schematic blocks).

## LO minimum off the tail balance

On the extracted core of the landed circuit the LO tone at the IF was least
at a running tail difference I(MN) - I(MM) of +1 to +2.4 uA rather than at
zero, so parts left below the balance lost up to 4 dB. LO-only runs without
mismatch with a test current into FP, fitted as a complex line in the running
difference, put that minimum at +2.12, +1.72, +2.26 and +0.14 uA at tt, slow,
fast and slow_cold on the schematic, and +1.55, +1.11, +1.87 and +0.65 uA on
the extracted core (study runs of the landed circuit, outside the project's
benches), so the circuit makes it. The tails swing by about 120 mV at
4.2 GHz, equally on TA and TB, and that swing reaches the transconductor's
gates through the cascodes. MN's gate is a capacitive node on the RF input,
while FP, MM's gate, is the low-impedance node of a diode that also sees VCAS
through MD's cascode, so MN and MM carry different 4.2 GHz currents and the
quad mixes the difference into an LO term in phase with the balance. With
both gates held at AC ground in the study the minimum moved to +0.03 uA.

Attempt 1 bypasses VCAS in the core with 5.4 pF of cmim, and the quad's
drawing balances its LO-to-IF wire coupling (0.15 fF against 0.38 fF, see
the IF capacitor's wires above). `make lo-term` on the extracted core
(`doc/runs/lo_term_62aa71c.md`) now puts the minimum at +0.73, +0.45, +0.92
and +0.18 uA at tt, slow, fast and slow_cold, with 0.08 to 0.36 uA-equivalent
left there. That is within the 0.3 uA wanted only at slow_cold. What remains
comes in through the cascode sources, whose own 4.2 GHz swing is about
13 mV. A 4.2 GHz trap at the LNA output or less swing at the cascode
sources are the next attempts; neither is built.

## Trim's reach at slow_cold

Over 300 seeds at slow_cold the trim reached only 3.7 sigma below the mean of
the untrimmed imbalance, because its units were mirrored from MP's bias and
their LSB fell to 4.8 uA there. The reach below the mean is the imbalance at
code 0000 over sigma, and at code 0000 no unit conducts, so a larger LSB
alone does not move it. It moves with the fold current's own offset, the
part of MP's current that the trim replaces. The reworked bank (see the trim
step above) takes its current from IBP, whose share of the fold current
holds better at the cold corner (LSB 5.7 uA at slow_cold without mismatch),
and a 6 uA sink on FP at tt, mirrored from IBP, widens the offset at code
0000. Over 300 seeds at slow_cold on the schematic (`make mismatch300`,
revision 2a454bd, `doc/runs/mismatch300.md`) the trim now reaches 4.26 sigma
below the mean and 5.67 sigma above it, with no seed on a range end. The
other corners were not run with 300 seeds. Without mismatch their means and
LSBs put the reach at 4.4 sigma or more on either side, using the sigmas of
the transconductor's own 300-seed runs.

## LO rejection at the limit on the extracted core

The landed core gave 30.75 dB at worst in CI (slow, sample 6, 4.5 uA left)
and, over the 36 seeds of its yield run that finished, 30.75 dB at worst with
seven seeds under 33 dB (`doc/runs/lo_yield_slow_landed.md`). At equal
residuals the samples scattered by several dB, because the LO minimum sat off
the balance (see above) and the switches add their own term. Attempt 1, the
IF capacitor as first drawn, gave 30.2 to 32.6 dB over four samples at slow
because of its wires (see above). Attempt 2 moved the capacitor under the
quad and added the trim rework: 35.8 dB at worst over eight samples at slow
(extracted core, revision baef0cd). Attempt 3 added the VCAS bypass. Over 100
seeds at slow on the extracted core (`make lo-yield`, revision 62aa71c) the
worst part gives 35.7 dB, the median 44.5 dB, and none is under 33 dB
(`doc/runs/lo_yield_slow_reworked.md`). The conversion gain paid about 3 dB
for the capacitor.

## Bench time over the budget after the rework

The CI runs of the reworked circuit summed 315.9 and 269.4 core-minutes of
benches against 200 (revisions 1ebd384 and c15cb30), `lo_feedthrough`'s 32
runs 153 to 186 of them. The rework was not the cause: run side by side on
this machine on 2026-12-24, eight samples of `lo_feedthrough` at tt took 45.7
core-minutes at revision 3219dcc (the landed circuit) and 45.7 at revision
2753ba9 (the reworked one). One run at tt with `rusage all` spent 299 s in
the transient, 265 s of it loading devices: 10,680 time points at the 2.5 ps
limit, 2.8 iterations each, and 820 MOS to evaluate, 229 of them the bias
block's unit instances. Eight runs side by side each took about 40% longer
than one alone. The search's cold operating point at each code needed gmin
stepping at slow_cold, 3.6 s a code.

Four changes, each measured on the extracted core before it was taken:

- The bias's arrays of equal units are written as one device each with the
  units' fingers, 40 MOS instead of 229. The kit scales its threshold and
  mobility draws by the whole gate area, as for separate units; its 2 nm
  width and length draws fall once a device rather than once a unit, so the
  bias levels spread a little more than drawn units would (ip/bias.spice
  says so). The transient's load time fell from 250 s to 199 s.
- A 5 ps step instead of 2.5 ps in every front-end transient. Against 2.5 ps
  it moved the rejection by 0.04 dB (tt sample 1 trimmed, 42.22 against
  42.18 dB; fast and slow_cold sample 1 at code 1000, 0.03 and 0.04 dB) and
  the IF tone by 0.03 to 0.05 dB; 3.33 ps moved it 0.01 dB, and leaving the
  step to the error control with a 10 ps limit moved it 0.3 dB. It halves the
  time points.
- The search steps the codes as four DC sweeps of T0 and T1, one for each
  setting of T3 and T2, so each code starts from its neighbour's solution:
  17.3 s for the sixteen codes at slow_cold against 60.6 s, and the same trim
  table to the printed digit.
- `lo_feedthrough` runs six IF periods instead of eight: over the eight
  trimmed samples at tt the rejection in the sixth window was within 0.06 dB
  of the eighth's, and 0.04 dB at slow_cold at code 1000. Rows trim_sense,
  trim_step and trim_residual read the figures of `lo_feedthrough`'s own
  search, which prints what bench `trim_search` printed, so CI no longer runs
  the search twice; `trim_search` stays for the long mismatch runs.

With the first three changes, eight samples of `lo_feedthrough` at tt took
22.6 core-minutes (was 45.7), with every row met. The bias change gives the samples other draws, so
their figures are not the earlier ones. The CI run's sum is in the README.

## Comparator error over its 100 uV

The comparator has to resolve 0.17 LSB at slow_cold (100 uV between SA and
SB), counting what is left of its offset after auto-zero and its noise. Its
first cuts missed that in bench `comp` on the schematic, each for its own
reason, and each was fixed before the next:

- Stage 2's 100 ns pole, which limits the noise bandwidth, carried the last
  decision into the next one: about 30 uV of memory at slow. Its outputs are
  now shorted from the strobe to the next auto-zero.
- With the latch inputs reset to VSS the latch's input pair began each
  evaluation with 0.6 V of overdrive, and one slow sample showed a 30 mV
  latch offset, 180 uV at the input. They are reset to the bias node pb,
  one PMOS Vsg below VDD, and that sample reads 5 uV.
- qp and qn drove unequal loads, which made a systematic latch offset. Both
  now drive equal inverters.

The noise estimate then dominates (69 to 77 uV of the 71 to 95 uV at the four
corners, 8 samples each). A clock of 24 MHz shortens the amplification to
167 ns and gave 137 uV at slow sample 5 (102 uV of it noise), so the loop
runs at 16 MHz and the datasheet states that.

## Comparator's first auto-zero too short

The comparator stores stage 1's offset on 10 pF through a 40 kohm filter
(400 ns), which keeps the sampled noise down. From a cold start it needs
about 4 us: at slow in one sample the stored error was 10 uV at 3 us, 3.4 uV
at 4 us and 0.3 uV at 6 us, input-referred. The first cut of the logic held
AZ high only in the 12 cycles of each bit, so the MSB would have been decided
on a half-charged store. AZ is now high through the bias wait as well, which
grew from 32 to 48 cycles, so the first decision follows 3.75 us of
auto-zero. DONE moved from 8.08 to 9.08 us at slow_cold in bench `trim_loop`.
The logic testbench's stopped-clock case moved with the wait, so that the
clock still stops between bit 2's auto-zero and its strobe.

## Bench time of the trim loop

Bench `comp` took about 55 s a run, 32 runs at 8 samples a corner, so about
30 core-minutes. It searched the threshold at two common modes after each
sign of the first input. At tt without mismatch those four thresholds lay
within 1.25 uV and depended on the sign only, so the bench now pairs the low
common mode with the negative first input and the high one with the
positive: 37 s a run, and at slow over 8 samples the worst error was
94.78 uV, as with all four pairings.

The first strobe transients inside `lo_feedthrough`'s session took about
9 s each with a 2 ns step limit (about 290 points each, tt sample 1); with
5 ns they use fewer points. A whole `trim_loop` run at slow_cold (search,
the comparator's decisions and the co-simulation from a supply ramp to DONE)
took 4 minutes 41 s with the first comparator and 5 minutes 1 s with the
final one, on a machine shared with other runs. The co-simulation ends at
10.2 us, just past the 10 us that DONE is allowed. The CI run's times are in
the README.

## Settling figure taken from the wrong edge

The first settling figure of the co-simulation measured V(SA) - V(SB) from
each rise of AZ to the strobe. That caught the comparator's switching kick
when AZ falls (0.5 mV for a moment, 5 uV left at the strobe), and once AZ was
also high in the bias wait it measured the supply ramp (3044 ns). The
figure now runs from the edge that applies each trial code (TH rising for the
first bit, AZ rising for the others) to the fall of AZ, and the kick is a
figure of its own (`cosim_strobe_shift_uv`, the change from the end of
auto-zero to the strobe). At slow_cold the code steps settle to 0.1 LSB in
44 ns of the 750 ns.

## Trim loop over the bench-time budget, and its slow corner

The first CI run with the loop (revision ce8c39b, stopped during its fault
checks) summed 246.0 core-minutes of benches against 200.
`lo_feedthrough` took 229 s a run against 133 s before: its four strobes were
transients of the whole extracted front-end with the comparator on the sense
nets, and the comparator rode along in the LO transient. At slow_cold sample
6 the operating point before the LO transient failed (timestep too small),
because the switched-off comparator left its storage nodes floating at DC.
The strobes now run on a second circuit in the same session, the comparator
and its bias alone, fed with V(SA) and V(SB) from the front-end's operating
point at each trial through the sense resistance; the front-end's deck is the
one from before the loop. At slow_cold samples 1 and 2 on a quiet machine the
four strobes took 26 s and the run met every row.

In the same CI run the co-simulation at slow did not finish within 15
minutes, while tt, fast and slow_cold took about 7 minutes each on the loaded
machine. After the supply ramp the time steps fall to 0.2 to 0.5 ns at ss
and 85 C (2,180 points in the first 1.6 us, against about a thousand a
microsecond at slow_cold). A behavioural comparator in place of the
transistor one ran as slowly, so the comparator is not the cause; a
tolerance of 1e-3 instead of 1e-4 halved the time, which is still too slow,
and was not taken. The cause was found later (next section); the budget
stood open in `signoff/pending` until the CI run that the README names.

## The slow co-simulation's small steps

The kit's PSP cards switch on induced gate noise, which gives each transistor
an internal node of its own. In one unit of the transconductor's replica sink
that node rang from step to step after the supply ramp at ss and 85 C, and
ngspice held its step near 0.3 ns to follow it, although no terminal voltage
moved. The co-simulation's deck now sets `rshunt=1e12`, a teraohm from every
node to ground, which damps that node; the sense nets lose 0.06 pA to it. The
first 2.4 us at slow then took 54 s, against more than 10 minutes before.
Bench `trim_loop` at tt (extracted core, no mismatch) gave the same figures
with and without the shunt. With it, the four corners (`signoff sim ...
trim_loop --corner tt,slow,slow_cold,fast -j 4`, with the strobes still in) took 13.6
core-minutes and met every row: DONE at 8.95, 9.08, 9.08 and 8.83 us, the
whole loop on the search's code at each corner (1000, 1000, 0111, 0111),
residuals of -1.84, 3.40, -2.37 and 0.91 uA, and code steps settled to
0.1 LSB in 40, 32, 44 and 36 ns. A run at slow alone took 2 minutes 34 s.

The bench also stopped repeating the loop's strobes at the start of its run:
bench `lo_feedthrough` prints the loop's decisions for every mismatch sample,
and the co-simulation needs only the search's code and its drain currents.
In the CI run at revision b648265 bench `trim_loop` took 654.6 s over the
four corners (167 s at its longest), every whole-loop row was met, and the
benches summed 111.6 core-minutes against the 200 allowed. The machine of
that run was faster than that of the run at ce8c39b: bench `lo_feedthrough`,
with the same strobes as at 70e4b9e, took 84 s a run against 151 s.

## Balance moved with temperature

The loop trims once, at start-up, so the balance it finds has to hold while
the part warms or cools. Bench `balance_tc` (`make balance-tc`) runs the
search at -40, 27 and 85 C in one session at each process and prints the
difference of MN's and MM's drain currents at code 0000 (the designed offset
that the trim cancels), the LSB, and the currents that set them. At revision
83adf62, without mismatch, extracted core and schematic alike (to 0.01 uA):

| Process, supply | Offset at -40 / 85 C, uA | LSB at -40 / 85 C, uA | Drift at 1000, uA |
|---|---|---|---|
| tt, 1.2 V | 51.75 / 82.90 | 7.38 / 9.97 | +10.39 |
| ss, 1.08 V | 38.14 / 65.82 | 5.73 / 7.72 | +11.51 |
| ff, 1.32 V | 64.64 / 97.23 | 9.09 / 12.16 | +8.16 |

IBP rose by a factor 1.556 from -40 to 85 C at tt, the offset by 1.60 and
the bank's current at code 1000 by only 1.355. The bank's reference XNT, one
4.6 um wide device drawn as 2.75 units of MRF, carried 3.43, 3.16 and 3.00
times an MRF unit at -40, 27 and 85 C: it is wider than MRF's 1.67 um units,
and its drain sat on the PMOS diode's gate, 0.49 V at -40 C falling to
0.37 V at 85 C, while MRF's sits behind its cascode at 0.28 to 0.39 V. That
took about 9 of the 10.4 uA at tt. `make drift LABEL=before` (8 samples at
every corner, extracted core, `doc/runs/drift_before.md`) shows what it costs:
held at the code found at the far end of the range, the worst part at slow
leaves 20.3 uA and 24.9 dB of LO rejection, and 22 of 32 parts leave more
than 6 uA.

The first far-end search ran with the half unit still on from the search's
half-unit operating point, which shifted the far table by half an LSB (slow
and slow_cold, the same process, then gave drifts of +14.5 and +7.7 uA for
one sample). The search now switches TH off again after its half-unit
operating point, and the record above is from a run with TH off for the far
search.

Attempts at the drift, `balance_tc` at tt without mismatch on the schematic
unless named:

1. XNT as three units of MRF (1.67 x 2 um) over two of MRF's source
   resistors in series, its source drop at an eighth of MRF's current:
   +6.83 uA. A unit of XNT still carried 1.066, 1.021 and 0.995 MRF units,
   from its drain voltage.
2. As 1, with a cascode on VCAS (4 um, an eighth of MRF's cascode) under
   the PMOS diode: +4.54 uA at tt, +6.63 at ss and +1.26 at ff on the
   extracted core. The cascode's drain room runs out at 85 C, where the
   diode's gate falls to 0.37 V, so XNT's drain sits at 0.32 to 0.35 V
   against MRF's 0.28 to 0.39 V and the bank still loses 2.8% against IBP
   over the range. This is the circuit kept.
3. As 2, with a cascode on the offset sink XNO as well: the sink then
   follows IBP within 0.1%, but the drift grew to +4.73 uA, because its
   lower coefficient had been offsetting part of the rest. Not kept.
4. As 3, with the bias block's IBN and IBP mirrors at twice their length:
   the ratio of IBN to IBP moved +0.36% over the range instead of +0.56%,
   and the drift fell to +4.39 uA. Not kept: it moves every bias current for
   a small gain.

What is left at tt comes from the ratio of MN's current to IBP, which rises
0.8% over the range (IBN against IBP through the bias block's 1 um mirrors,
+0.56%, and MN against its replica, +0.25%), while MP's rises 0.4% and the
bank's falls 2.8%. With the reference kept, the LSB at ss and -40 C is
4.89 uA (5.73 before), and the balance there sits at 7.8 codes rather than
6.7, so the range below and above the mean is about 36 uA either way.

`make drift LABEL=after` at revision 6730e9d (`doc/runs/drift_after.md`)
halved the mean drift at code 1000 (+4.02, +5.95 and +1.36 uA at tt, ss and
ff, from +10.83, +11.86 and +8.89), but the codes found at the far end of the
range still leave more than 6 uA in 21 of 32 parts (24 before), up to
20.3 uA at slow, and LO rejection down to 23.2 dB. The drift at a fixed code
is not what moves the code. Slow and slow_cold are the same process, supply
and draw at 85 and -40 C, and a sample's own code moves by one to three
codes between them (sample 5: 0110 at 85 C, 0011 at -40 C). The random part
of the tail difference, set by the matched devices' threshold and
geometry draws over the degeneration resistors, changes little with
temperature (about -21 uA at 85 C and -23 uA at -40 C in sample 5, from its
codes and the LSB), while the LSB, a copy of IBP, grows 1.53 times from
-40 to 85 C at ss. A random part of k LSB at one end is 1.53 k or k/1.53 LSB
at the other, so a code held from the far end leaves about a third of the
random part. Holding the code over the range needs an LSB whose coefficient
follows the random part, nearly flat, while the designed offset follows
IBP; that asks for the offset built of its own units and a trim reference
with a flat coefficient, which the bias block's beta multiplier does not
give. Rows balance_drift and trim_held_residual stay open in
`signoff/pending` with these figures.

## The held code and the LSB's coefficient

The figures above put the cause of the held code's residual in the LSB, so
the next step measured how the random part of the tail difference moves over
temperature. Bench `balance_tc` with 8 samples at tt, slow and fast
(schematic, revision 88613b2), less the same bench without mismatch, gives
each sample's random part at -40, 27 and 85 C. At tt it moves by -4.6 to
+1.8 uA over the range in parts of -35 to +11 uA: sample 8 goes from -30.6 to
-35.2 uA, sample 6 from +11.1 to +9.2 uA. For a code found at one end and
held at the other, with an LSB that changes by a ratio rho over the range,
the worst of |r(85) - rho r(-40)| and |r(-40) - r(85)/rho| over the 8 samples
is, at tt, 10.7 uA for rho = 1.5 (the IBP copy), 4.6 uA for rho = 1.0 and
4.2 uA for rho = 1.1, before quantisation; slow and fast give the same
picture (4.7 and 5.4 uA at rho = 1.0). No single coefficient follows every
sample, because each random part mixes draws that follow the bias (mirror
ratios) with draws that do not (thresholds over the degeneration), but a
nearly flat LSB leaves less than half of what the IBP copy leaves.

Attempts at the held residual (row trim_held_residual), the first being the
reference's rework above:

1. Revision 6730e9d (three MRF units behind a cascode): 21 of 32 parts over
   6 uA, up to 20.3 uA (`make drift LABEL=after`).
2. A flat LSB (uncommitted prototype on 88613b2, schematic): the bank's
   diode takes C = Vsg/R, a wide PMOS's gate-source voltage over three unit
   resistors, formed as a copy of IBP less XM1's share of another equal
   copy. The designed offset is cancelled by two units of MP on its DC gate
   bias VBP (MPC), and an NMOS copy of two bank units takes eight LSB back
   out of FP, so the bank trims only the random part around code 1000. The
   LSB was 5.51, 5.62 and 5.61 uA at -40, 27 and 85 C at tt (5.01 to 5.12 at
   ss, 5.93 to 6.06 at ff). Estimated from each sample's table (the far
   end's code held at the other end, the difference taken as linear in the
   code), the worst residual fell to 6.6, 7.7 and 6.6 uA at tt, slow and
   fast, from 17.9, 15.0 and 17.7 uA for revision 88613b2 by the same
   estimate. The mean drift at code 1000 was +2.42, +3.25 and -0.07 uA.
   An earlier form of it, with the offset still cancelled by eight copied
   units, failed its first DC sweep at -40 C and code 0100 with KLU in 1 of
   36 trial sweeps; the kept form passed all 36.
3. As 2, with the 6 uA offset sink XNO, a copy of IBP that drifted by
   2.2 uA over the range, replaced by one unit from the flat reference
   (revision 0d7a272, core redrawn at e4db181). The schematic estimate gave
   5.4, 5.2 and 7.0 uA. A sign-off run of revision 0d7a272 (extracted core,
   the CI's 8 samples at every corner) left more than 6 uA in 2 of 32 parts
   (7.21 and 6.14 uA at fast); the CI run at e4db181, whose redrawn core
   extracts to other devices and so to other draws, left it in 1 of 32
   (7.64 uA, fast sample 4), with 2.48, 3.91 and 3.91 uA at worst at tt,
   slow and slow_cold. `make drift LABEL=flat_lsb` at e4db181
   (`doc/runs/drift_flat_lsb.md`) gives 30.45 dB of LO rejection at worst
   with the far end's code, none of 32 under 30 dB (7 of 8 at slow_cold
   before). The circuit kept is this one with a larger LSB (below).

The flat reference, MPC and the sinks load the fold node FP, which carries
MP's RF current into MD: the conversion gain at tt fell from 20.36 to
19.90 dB on the extracted core (21.79 to 21.67 dB on the schematic), with
58 fF more wiring on FP, much of it a 0.7 um track across the row of NMOS
sinks from the old offset sink at its left end to the new one at its right.
With MPC at the middle of MP's row and the sinks beside the servo pair,
FP's wiring fell by 12 fF and the gain came back to 19.97 dB (revision
e4db181), and to 20.03 dB at 259946d without the offset sink; the rest is
the added drain capacitance and coupling. Supply power rose from 5.88 to
6.02 mW for the reference's copies of IBP and the sinks.

The LSB of attempt 3, 5.62 uA at tt, reached 8 codes below code 1000 and 7
above it. Over 300 seeds at tt (`make mismatch300` at e4db181, schematic)
the untrimmed difference had a mean of +1.71 uA and a sigma of 11.27 uA, so
the codes reached 3.31 sigma above the mean, and 3.74 sigma at slow_cold,
short of the 4 sigma of the plan's range budget, although no seed ended on
a range end. Revision 259946d takes the LSB to 6.29 uA at tt (5.59 uA at
slow and slow_cold, 6.64 uA at fast) with three 36.5 um resistors under XM1
instead of 41.5 um ones, and removes the one-LSB offset sink, which puts a
part without mismatch at code 0111 and the mean of the random imbalance
near half an LSB below code 1000. Over 300 seeds at tt the codes then reach
4.20 sigma below the mean and 4.36 sigma above it (mean -4.03 uA, sigma
10.95 uA, `doc/runs/mismatch300.md`), no seed ends on a range end and the
worst residual is 3.81 uA. In the CI run at 259946d a code from the far end
leaves more than 6 uA in 1 of 32 samples (6.94 uA, fast sample 3, whose
difference at code 1000 drifts by -8.1 uA), with 4.65, 5.19 and 5.76 uA at
worst at tt, slow and slow_cold, and `make drift LABEL=flat_lsb_6u3`
(`doc/runs/drift_flat_lsb_6u3.md`) gives 30.05 dB of LO rejection at worst
with that code, none of 32 under 30 dB and 3 under 33 dB. The larger LSB
costs half an LSB more of quantisation in the held residual. This is the
circuit kept.

In the CI run at 259946d the mean drift at code 1000 over the 8 samples is
+0.67, +2.16, -2.39 and +2.16 uA at tt, slow, fast and slow_cold (-0.06,
+1.57, -2.88 and +1.57 uA at e4db181, whose extraction gave other draws;
without mismatch +0.41, +1.94 and -2.63 uA at tt, ss and ff), so row
balance_drift (its fifth attempt) is met only at tt. What is left follows the
supply more than the process: at tt without mismatch the drift is +0.41 uA at
1.2 V, +1.76 uA at 1.08 V and -1.71 uA at 1.32 V (schematic and extracted
alike; +0.52, +1.82 and -1.58 uA at 0d7a272). The currents of the run at
0d7a272 show where: from -40 to 85 C the ratio of
MN to MP rises by 1.09% at 1.08 V and by 0.29% at 1.32 V, made of IBN
against IBP (+0.67% and +0.49%, the bias block's mirrors), MN against IBN
(+0.37% and +0.21%) and MP against IBP (-0.05% and +0.40%, MP's servo and
its replica sink). The fold mirror moves the other way: MM's cascode MCB
runs at 57 mV of drain-source voltage at 1.08 V and -40 C (TB at 0.26 V),
so DM sits 26 to 44 mV below MD's DD, and the ratio of MM to MD rises by
0.37% at 1.08 V and 0.20% at 1.32 V. MPC follows MP, so none of these
ratios is cancelled; each is a few microamps of the 600 uA tails. Giving the
bias mirrors and MCB more room (a higher VLO for the quad's sources) moves
every RF row and is not attempted. Rows trim_held_residual and balance_drift stay in
`signoff/pending` with these figures.

## A CI run after the trim reference's rework

The first CI run of the reworked reference (revision 3b1c26c) failed three
ways. The noise estimate and bench `gm_ac` instantiate the trim themselves
and had not been given its new VCAS pin ("too few parameters for subcircuit
type trim"). The planted fault that reverses the trim's bit pins no longer
applied to the changed line of `ip/core.spice`. And in 6 of 32 LO-feedthrough
runs the LO tone still moved by 0.53 to 1.65 dB between the last two of six
windows, so the tone check gave no value: these parts are trimmed so well
that the LO tone sits 47 to 63 dB below the IF, and the tail balance's
settling (about 3.8 ns through the AC-coupled gates) is then a large part of
it. The pins and the patch are mended, and such a run is now repeated with
nine windows in its session, with the same 0.5 dB check: at slow_cold
samples 1 and 2 (extracted core) the repeated runs gave 63.4 and 50.3 dB.
The CI run at revision a9a07ef then met every row that is not in
`signoff/pending`, with the faults caught (4 of 4 and 1 of 1) and 135.8
core-minutes of benches; six LO runs (slow_cold samples 1 to 4 and 8, slow
sample 3) took the nine-period repeat. In that run and the one before,
signoff noted that an operating point of bench bias_enable converged only
through ngspice's transient fallback; its row bias_settle was met (0.77 us at
worst). That fallback was not looked into further.
The CI run at revision ccac691, after the search was made to turn the half
unit off itself, gave the same row figures as the one at a9a07ef (all 84
points that the curves draw agree) with 128.5 core-minutes of benches.

## Power-good on a slow supply ramp

PG was meant to keep the logic in reset until the supply is up, and the
plan took it to rise at about 0.8 V, which is where it rises on the 1 us
ramp of bench trim_loop. Bench bias_ramp, which ramps the bias block alone
from 0 V over 100 us with EN tied high, shows it rising at 0.28 to 0.46 V
(0.26 to 0.42 of the final VDD), because PG flags only that the beta
multiplier's current flows, and the multiplier starts in weak inversion far
below the operating range. With EN tied high the whole loop on a 20 us ramp
at slow ran its strobes at 0.76 to 0.97 V and held code 1100 against the
search's 1000, leaving 24 uA (`make loop-clocks`). A PG at the operating
range was considered and not built. Without a bandgap its threshold would
come from device thresholds and the multiplier's current, which spread by
more than 0.1 V either way over the corners and -40 to 85 C, and the window
between a start that is safe for the search and the 1.08 V floor is
narrower than that. The datasheet therefore states the ramp that works with
EN tied high (4 us from 0 V, since the first auto-zero starts at least 3 us
after PG and PG rises at a quarter of the final VDD or later) and that EN or
CAL must follow a slower ramp. Rows pg_ramp_fraction and pg_ramp_steady
hold the PG fraction on which that rests.

## ngspice ran on two threads

A helper timing the logic's transistor netlist saw ngspice at 200% CPU.
ngspice evaluates the device models on two OpenMP threads unless its
variable num_threads says otherwise, and OMP_NUM_THREADS does not change
that, so every bench had been running two threads while the bench-time sum
counted one core a run. Every deck now sets num_threads=1 in its control
block and every command bench's session does so before it loads a circuit.
On one thread conv_gain at tt took 45.4 s against 29.0 s on two with the
machine otherwise idle; in CI's parallel runs, where the second threads had
competed for the same cores, the loss is smaller (45.2 s there before).

## The low-gain shunt's size

The plan put about 25 ohm of rppd in series with the switch. With 25 ohm of
rppd and a 140 um switch (0.08 pF open) the step of the LNA's gain was only
about 12.6 dB at tt, because the switch's own on-resistance adds to the
shunt and the plan's 25 ohm had meant the whole branch. The shunt kept is
8 ohm of rppd and a 200 um switch, about 19 ohm in all at tt. A 170 um switch
left 15.4 dB of step at slow, too close to the 15 dB row, so the wider one
stays. With the switch's gate held hard at VDD by its buffer, its
gate-drain capacitance loaded the tank and took about 0.2 dB off the high
gain; behind 10 kohm the gate follows the RF and the loss is about
0.02 dB. These sizes were found in AC and transient runs at tt and the
corners before the benches of the mode were written.

## The model bench's low-gain runs lost their vectors

The first model bench with the low-gain runs ran them after the conversion
gain transients, and ngspice failed with 'no writable vector found' on the
low-gain AC run: a transient's save list stays in force for every later
analysis of the session. The AC runs of both modes now come before any
transient.
