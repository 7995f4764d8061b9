# Micobal datasheet

Micobal is a 2.4 GHz receiver front-end for the radio of a low-power sensor
SoC, in IHP SG13G2 with the 1.2 V core devices. It takes a single-ended RF
input from a 50 ohm antenna port and a differential 2.1 GHz LO, and gives a
differential 300 MHz IF. There is no balun. The LNA drives an NMOS and a
PMOS transconductor from the same node, and because one current rises when
the other falls, the switching quad gets a differential drive. A four-bit
trim balances the DC currents of the quad's two tails, which is what keeps
the LO out of the IF.

```
 VDD --+-- Rf --+-- VDDA (filtered) -----------+-------------+----------------+
       |        Cf                             |             |                |
       |                                       Ld     MP replica + servo   trim (flat LSB)
 RFIN - Cin - Lg - M1 - M2 cascode - RFOUT -+- Cn - MN - MCA - TA --+        |
              Ls                            +- Cp - MP - FP - MD/MM - MCB - TB +- quad -- IFP, IFN
                                                      ^ trim current into FP   |
 LOP, LON - Cc with shunt C - R to VLO - quad gates ---------------------------+
 EN - bias (beta multiplier, start-up) - IBLNA, IBN, IBP, VLO, VCAS, IBC, PG    loads RL to VDD
 SA, SB (MN's and MM's source resistors) - comp - CMP - trimloop (CLK, CQ3..0, CAL, T3..0) - TRIM3..0, TH - trim
 HG - trimloop (high gain while it searches) - PMOS switch and 8 ohm rppd across Ld, on in low gain
```

The transconductor, quad and trim are one drawn cell (`core`, 127.8 x
763.5 um). The LNA with its two coils and the bias are delivered as
schematics, and the coils are lumped models with a Q of 10, so their layout
and their coupling to the core are the integrator's.

## Pins

| Pin | Direction | Level and load |
|---|---|---|
| RFIN | input | 2.4 GHz from a 50 ohm source, DC-blocked on chip. Input resistance 44 to 55 ohm at 2.4 GHz over the corners |
| LOP, LON | input | 2.1 GHz sine, 0.6 V peak per side from 50 ohm each, AC-coupled on chip. Each pin is about 3.9 kohm in parallel with 0.19 pF |
| IFP, IFN | output | Differential 300 MHz IF. DC level 0.90 V at 1.2 V and 27 C (VDD less 0.3 V). Output resistance 440 to 540 ohm a pin over the corners (the load resistor and the switches, averaged over the LO cycle). The pins are joined on chip by 0.4 pF, which puts the IF pole near 230 MHz, and each pin is specified into 0.5 pF |
| T3, T2, T1, T0 | input | Manual trim code, CMOS levels, T3 is the MSB. Used while CAL is low. Code 1000 is mid-scale; a part without mismatch balances at 0111 or 1000 |
| HG | input | CMOS level. High: high gain, as in every row that predates the mode. Low: low gain, about 18 dB less at tt. The loop holds high gain while it searches |
| EN | input | CMOS level. High enables the bias and every branch. Low turns off the bias current and the signal branches (see Operating range and supply) and resets the trim loop |
| CAL | input | CMOS level. High: the trim loop finds the code after reset and holds it. Low: the code on T3..T0 is used (manual mode) and the loop is held in reset, so every rising edge of CAL starts a new search |
| CLK | input | The SoC's reference, 16 to 48 MHz, CMOS level. Needed only while the loop runs. The logic stops its own clock after DONE and in manual mode, so CLK may keep running or stop |
| CQ3, CQ2, CQ1, CQ0 | input | Cycles of CLK in a quarter microsecond, the reference in MHz over 4 rounded up (4 at 16 MHz, 12 at 48 MHz). Static; read when a search starts. Values below 4 act as 4 |
| DONE | output | High once the loop holds its code. Low in manual mode |
| Q3, Q2, Q1, Q0 | output | The code in use on the trim bank (the loop's, or T3..T0 in manual mode) |
| VDD, VSS | supply | 1.08 to 1.32 V |

The pin figures come from the model bench's block runs on the extracted core
(`micobal_model.spice` of `make model-sweeps` at revision 0ec539c).

## Operating range and supply

The front-end is specified from 1.08 to 1.32 V and from -40 to 85 C, with
the kit's slow and fast process corners and the rppd and cmim corners that
go with them. With the LO running at 1.2 V and 27 C it takes 6.02 mW
(5.02 mA, bench conv_gain on the extracted core, CI run at revision 259946d), LO drive excluded. At its
operating point it draws 4.99 mA there, and because the bias is a beta
multiplier the current follows the devices: 4.58 mA at the slow corner
(1.08 V, 85 C), 5.12 mA at the fast corner (1.32 V, -40 C) and 2.82 mA slow
and cold (1.08 V, -40 C), from the model bench's operating points.

EN low turns off the bias current and the signal branches. A divider then
holds the quad's gate bias near VDD/2, so the LO may keep running, and no
device sees more than 1.37 V between its gate and any other terminal at
1.32 V (row power_down_gate, against the kit's 1.6 V). The replica servo's
amplifier, whose tail is a resistor, and that divider still draw current, so
the supply current with EN low is not leakage alone, and it is not
specified. After EN rises the supply current and the bias nodes settle
within 0.77 us at worst.

## Setting the trim

The trim adds current into the PMOS branch's fold node in steps of one LSB,
from 0 to 15 codes. Without mismatch the search picks 0111 at tt, fast and
slow_cold and 1000 at slow, where it leaves +2.98, +1.10, +1.55 and
-2.10 uA (bench `trim_loop` of the CI run at revision 259946d), so the
mean of the random imbalance sits about half an LSB below code 1000, from
which the bank reaches 8 codes down and 7 up. The
LSB is 6.29 uA at 1.2 V and 27 C (5.59 uA slow, 6.64 uA fast and 5.59 uA
slow and cold, the same run), and it holds within about 2% from -40 to
85 C at each process corner (6.17, 6.29 and 6.25 uA at -40, 27 and 85 C at
tt; bench `balance_tc`, `make balance-tc`, without mismatch, extracted core
and schematic alike). It
is made as a PMOS gate-source voltage over rppd, not as a copy of the bias
current, because the imbalance that the trim cancels is mostly random and
barely moves with temperature. The designed offset between the branches,
which does follow the bias, is cancelled apart from the bank by two more
units of MP on its DC gate bias (MPC), and a sink of eight LSB from the
bank's own reference takes the bank's current at code 1000 back out of the
fold node. Each part needs its own code, because the random tail imbalance
has a sigma of about 11 uA at tt (300 seeds of the kit's mismatch draw,
schematic; `doc/runs/mismatch300.md`), and the LSB is sized so that the
codes reach 4 sigma of it either side of the mean. In sign-off the code is
chosen at the DC operating point, as the one that makes the voltages across
the matched source resistors of MN and MM equal. The on-chip trim loop does
the same at start-up (next section), so a part needs no search at test.
With CAL low the code comes from T3..T0 instead, and then it has to be found
at test or by the SoC, for example by stepping the code with the LO running
and no RF and keeping the code with the least 2.1 GHz tone at the IF.

The drawn core has one more trim input, TH, which adds half an LSB (0.51 LSB
at every corner without mismatch). The loop uses it to compare at the trial
code less one half. The analog top level without the loop (`ip/frontend.spice`)
ties it low.

## Temperature and supply

The loop trims once, at start-up (or at a later CAL pulse or EN), and the
balance that it finds then moves with the die's temperature and, less, with
the supply. Without mismatch the tail difference at code 1000 moves from
-40 to 85 C by (bench `balance_tc`, `make balance-tc`, extracted core; the
schematic gives the same to 0.01 uA):

| Process and supply | Before the trim reference's rework (83adf62) | Reference from IBP (6730e9d) | Flat LSB, now (259946d) |
|---|---|---|---|
| tt, 1.2 V | +10.39 uA | +4.54 uA | +0.41 uA |
| ss, 1.08 V | +11.51 uA | +6.63 uA | +1.94 uA |
| ff, 1.32 V | +8.16 uA | +1.26 uA | -2.63 uA |

At tt the same drift is +1.76 uA at 1.08 V and -1.71 uA at 1.32 V, and at
27 C the supply moves the difference by -0.18 uA at 1.08 V and -0.84 uA at
1.32 V from its value at 1.2 V (`balance_tc` at tt with `--at
vdd=1.08,1.32`, extracted core, 259946d). What is left follows the supply
through the ratios of the bias block's and the fold mirror's currents (see
the design failures). Over the 8 samples of the CI run at 259946d the mean
drift is +0.67, +2.16, -2.39 and +2.16 uA at tt, slow, fast and slow_cold;
the specification's row of our own asks at most 2 uA either way, which is
met only at tt (`signoff/pending`). The mean of 8 samples differs from the
drift without mismatch by up to 0.6 uA in these runs: the CI run at
e4db181, with the LSB at 5.62 uA and other draws, gave -0.06, +1.57, -2.88
and +1.57 uA.

Since the trim's LSB no longer follows the bias current, a code found at
one temperature mostly holds at another, but not in every part. `make drift`
holds each of the 8 samples at every corner at the code that the search
finds at the far end of the range (85 C, or -40 C for the corner at 85 C)
and runs it at the corner's own temperature (extracted core, `doc/runs/drift_flat_lsb_6u3.md` at revision
259946d; `doc/runs/drift_flat_lsb.md` at e4db181 with a 5.62 uA LSB,
`doc/runs/drift_after.md` at 6730e9d and `doc/runs/drift_before.md` at
dda5fd4 for the circuits before; the layout changed between them, so the
samples are other draws):

| Corner, trimmed at | Worst drain-current difference | Over 6 uA | Worst LO rejection | Under 30 dB | Under 33 dB |
|---|---|---|---|---|---|
| tt (27 C), trimmed at 85 C | 4.65 uA (7.47 at 6730e9d) | 0 of 8 (3) | 37.6 dB (33.3) | 0 (0) | 0 (0) |
| slow (85 C), trimmed at -40 C | 5.19 uA (20.34) | 0 of 8 (8) | 37.8 dB (25.8) | 0 (6) | 0 (7) |
| fast (-40 C), trimmed at 85 C | 6.94 uA (13.12) | 1 of 8 (3) | 38.6 dB (29.5) | 0 (1) | 0 (3) |
| slow_cold (-40 C), trimmed at 85 C | 5.76 uA (13.35) | 0 of 8 (7) | 30.05 dB (23.2) | 0 (7) | 3 (7) |

The table is from revision 259946d, whose samples drew other mismatch. One
part there (fast sample 3, code 0101 at -40 C and 0100 at 85 C) leaves
6.94 uA, more than the 6 uA of row trim_residual: that sample's difference
at code 1000 drifts by -8.1 uA over the range, more than one LSB (6.6 uA at
fast), so the far end's code is one lower; row trim_held_residual stays open
in `signoff/pending` with that figure. On the present circuit some slow_cold
samples trimmed at 85 C fall under the specification's 30 dB of LO
rejection at -40 C, so a part whose temperature moves across the range must
re-trim to keep it: a CAL pulse (low for at least 4 clock cycles) or EN low
then high runs the whole search again in about 9 us, with the LO at rest and
no RF, as at start-up.

## Trim loop

The loop is a successive-approximation search on the sign of V(SA) - V(SB).
An auto-zeroed comparator (`ip/comp.spice`) with a PMOS input pair reads the
two sense nets, which sit 40 to 75 mV above VSS, and the logic
(`rtl/trimloop.sv`, 463 cells of the kit's library and 5,828 um2 of cells
through the OpenROAD flow) decides the four bits MSB first. Each bit is decided at its
trial code minus one half: for bit k the bank gets the code so far with bit k
set, less one, with TH on, and the bit is kept if the comparator finds SA
still above SB. That lands on the code nearest the balance. After bit 0 the
code is held with TH off, the comparator is switched off (under 0.1 uA) and
DONE rises.

A start-up runs as follows. The logic counts every phase in quarter
microseconds, each CQ cycles of CLK, so the phases last about as long at any
reference:

| Phase | Length | What happens |
|---|---|---|
| Reset | until EN, PG and CAL are high, then 2 cycles | EN low, CAL low or the bias block's power-good PG low resets the logic at once; the reset leaves through two flops on the free-running CLK |
| Bias wait | 12 quarters (3 us) | The comparator is on (CEN) and auto-zeroes, while the bias settles and its 10 pF storage charges |
| Each of 4 bits | 4 quarters, CQ/2 cycles and 2 cycles | Trial code less one with TH on; 3 quarters of auto-zero while the code settles, 1 quarter of amplification, a strobe (LAT) of CQ/2 cycles rounded up (an eighth of a microsecond), and 2 cycles for the decision to pass the synchronising flops |
| Hold | | Code held with TH off, comparator off, DONE high, the logic's clock stopped |

The loop runs with the LO at rest and no RF, as at start-up.

CQ is the reference in MHz over 4, rounded up, so no phase is shorter than at
16 MHz. The listed references give:

| CLK, MHz | CQ | Bias wait | Auto-zero | Amplification | Strobe | Decision through the flops | DONE after EN, at most |
|---|---|---|---|---|---|---|---|
| 16 | 4 | 3.00 us | 750 ns | 250 ns | 125 ns | 125 ns | 8.25 us |
| 24 | 6 | 3.00 us | 750 ns | 250 ns | 125 ns | 83 ns | 8.00 us |
| 26 | 7 | 3.23 us | 808 ns | 269 ns | 154 ns | 77 ns | 8.62 us |
| 32 | 8 | 3.00 us | 750 ns | 250 ns | 125 ns | 63 ns | 7.88 us |
| 38.4 | 10 | 3.13 us | 781 ns | 260 ns | 130 ns | 52 ns | 8.13 us |
| 40 | 10 | 3.00 us | 750 ns | 250 ns | 125 ns | 50 ns | 7.80 us |
| 48 | 12 | 3.00 us | 750 ns | 250 ns | 125 ns | 42 ns | 7.75 us |
| Needed | | about 4 us with the first auto-zero | 34 ns of code settling | 250 ns for the error row | 21 ns to decide | two cycles | 10 us |

DONE comes (4 + 12 CQ + 4 (4 CQ + CQ/2 + 2)) cycles after EN at most, with
CQ/2 rounded up. The needs are the worst corner's: the settling of V(SA) -
V(SB) after a code step (row loop_settle), the comparator's error after
250 ns of amplification (row comp_error, bench `comp`, which runs its
amplification at 250 ns, the shortest that any setting gives) and its
decision at 0.145 mV. Only the listed references are specified. Rounding CQ
up keeps every phase long enough at any clock, but just above 16 MHz it
takes DONE past 10 us (16.1 MHz with CQ 5 gives 10.2 us). CQ below 4 acts as
4. CQ is read when a search starts, and a change during a search takes
effect at the next one.

The logic's testbench runs every listed setting, and CQ 0 and 3 at 16 MHz, on
the RTL and on the flow's netlist (bench `logic`). The whole loop was
co-simulated at 26 and 48 MHz at slow_cold without mismatch (`make
loop-clocks`, `doc/runs/loop_clocks_f707aae.md`): DONE came 9.32 and
8.51 us after the start of a 1 us supply ramp, on the search's code 0111.

![Start-up of the trim loop](loop_startup.png)

The picture is the co-simulation of bench `trim_loop` at slow_cold without
mismatch in the CI run at revision ce8c39b: a 1 us supply ramp from 0 V with EN
and CAL tied high, the extracted core and the comparator on transistors, and
the flow's netlist on the kit's cell models in Icarus. PG rises during the
ramp once the bias current flows, and DONE follows 133 cycles later.

### The clock after DONE

The logic shares VDD with the front-end, and 2.4 GHz is the 150th harmonic of
16 MHz, so its clock must not run once the code is held. The logic stops its
own clock with the kit's clock-gate cell (sg13g2_lgcp_1) on the edge that
raises DONE, and keeps it stopped in manual mode. Only the two reset flops,
the gate's enable flop, the gate's latch and the clock buffers in front of
them still see CLK. The logic bench counts the gated clock's edges after DONE
and in manual mode at every setting (rows logic_gated_clock_rtl and
logic_gated_clock_netlist, none).

| Logic's supply current at tt | 16 MHz | 48 MHz |
|---|---|---|
| During the search | 31.0 uA | 91.2 uA |
| After DONE, CLK running | 6.26 uA | 18.7 uA |
| After DONE, CLK stopped | 0.062 uA | 0.063 uA |

These come from the flow's routed netlist on the kit's transistor models in
ngspice, each net's wire capacitance from the flow's parasitics lumped to
VSS, with CQ set for the clock and the average of the logic's own VDD current
over whole clock periods (`make logic-current` at tt,
`doc/runs/logic_current_d712d78.md`). The netlist is that of revision
d712d78, ten cells short of the present one, which also passes HG to the LNA.
After DONE the current is that of the free-running flops and clock buffers,
so it follows the clock. The search's current lasts about 5 us at start-up.
The other corners were not run, at one to three hours a point on one thread.

The gate reopens without help from the stopped side. CAL low joins EN low and
PG low in the asynchronous reset, which clears the gate's enable and every
flop at once, and the enable rises again on the first free CLK edge after the
reset goes, one edge before the reset synchroniser releases the search. So a
CAL low pulse of any length starts a new search when CAL rises, and DONE
rises only at its end. An EN or PG pulse with CLK stopped leaves the logic in
reset (DONE low, code 0000 on the bank) until CLK runs again, and then a new
search runs. The testbench applies CAL pulses of 1 to 5 cycles at 25 phases
of CLK after DONE, and EN and PG pulses with CLK stopped high and low, at
every setting.

### Start-up on a supply ramp

PG marks that the bias current flows, not that VDD is in its operating
range. On a slow ramp it rises early: at 0.28 to 0.46 V of VDD on a 100 us
ramp from 0 V (bench `bias_ramp`, 0.26 to 0.42 of the final VDD). The first
auto-zero starts at least 3 us after PG, and the supply must have settled by
then. So with EN tied high VDD must rise from 0 V to its final value within
4 us. On a slower ramp EN must stay low until VDD is within its operating
range, or CAL must be pulsed after that, and the search then runs on the
settled supply.

On a 4 us ramp the whole loop ended on the search's code at every corner
(`make loop-clocks`, PG at 0.54 to 0.65 V, every strobe on the settled
supply, DONE 10.1 to 10.6 us after the ramp's start). On a 20 us ramp at
slow it ran its strobes at 0.76 to 0.97 V and held 1100 against the search's
1000, leaving 24 uA.

The loop's figures come from the CI run at revision d712d78 on a clean clone,
extracted core, with CLK at 16 MHz. The whole loop was co-simulated once a corner without
mismatch (bench `trim_loop`), and in every mismatch sample the comparator
decided the four bits at the loop's trial codes inside bench
`lo_feedthrough`'s session (rows loop_code and loop_residual). Those strobes
run on the comparator alone, fed with V(SA) and V(SB) through the sense
resistance from the front-end's operating point at each trial, so the
front-end's response to the comparator's kickback is seen only in the
co-simulation. The comparator's rows come from bench `comp` of the same run.

| Figure | Limit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| DONE after the start of a 1 us supply ramp, whole loop | at most 10 us | 8.83 us | 8.95 us | 8.70 us | 8.95 us |
| Whole loop's code against the search's, no mismatch | within 1 | 0111 = 0111 | 1000 = 1000 | 0111 = 0111 | 0111 = 0111 |
| Drain-current difference left by the whole loop | at most 6 uA | 2.97 uA | 2.10 uA | 1.10 uA | 1.55 uA |
| Settling of V(SA) - V(SB) to 0.1 LSB after a code step | at most 750 ns | 32 ns | 34 ns | 27 ns | 27 ns |
| Loop's code against the search's, 8 samples | within 1 | one off in sample 6 | all equal | all equal | all equal |
| Drain-current difference at the loop's code, 8 samples | at most 6 uA | 2.75 uA | 2.28 uA | 2.56 uA | 2.37 uA |
| Comparator error after auto-zero (residue plus noise estimate), 8 samples | at most 100 uV | 81.8 uV | 94.8 uV | 78.1 uV | 88.5 uV |
| of which the measured residue | | 12.5 uV | 18.8 uV | 8.8 uV | 12.5 uV |
| of which the noise estimate, 3 sigma at 85 C | | 69.7 uV | 77.0 uV | 70.9 uV | 77.0 uV |
| Comparator current, CEN high, IBC included | at most 50 uA | 46.8 uA | 44.1 uA | 47.9 uA | 28.5 uA |
| Comparator current, CEN low | under 0.1 uA | 0.0014 uA | 0.0066 uA | 0.0021 uA | 0.0001 uA |
| Comparator decision at 0.145 mV (about a fifth of an LSB at slow_cold) | | 13.7 ns | 13.5 ns | 14.7 ns | 21.3 ns |

In the CI run before the trim reference's rework (b648265) fast sample 6
sat at 7.44 codes, where codes 0111 and 1000 left +4.8 and -3.8 uA, and the
loop kept 0111, one below the search; the 300 seeds at tt on the current
schematic give the loop one code off the search in 4 seeds, with 4.15 uA at
worst, and 3 of 300 at slow_cold (`make mismatch300` at revision 259946d,
`doc/runs/mismatch300.md`). The comparator's noise is an
estimate, not a measurement: kT/C of its storage capacitors and `.noise` of
its stages at their amplify and auto-zero operating points, at 85 C.

The logic meets its timing at 48 MHz, the highest listed reference, with the
5% derate of its SDC: setup slack 3.59 ns at the slow Liberty (1.08 V,
125 C) and 4.27 ns at the fast (1.32 V, -40 C), hold slack 0.40 and 0.12 ns,
with the reset's recovery and removal and the clock gate's enable among the
checked paths, and the kit's main KLayout DRC deck finds no violation on its
GDS (bench `flow`). Its testbench passes on the RTL and on the flow's netlist
with the kit's cell models (bench `logic`, 4,670 runs each over the nine
settings).

## Low-gain mode

802.15.4 asks a receiver to take -20 dBm at its input, and in high gain the
front-end compresses by 1 dB near -28 dBm. With HG low a switched shunt
across the LNA's tank lowers its load, and the conversion gain falls by
16.5 to 19.6 dB. In low gain a -20 dBm signal compresses it by under
0.5 dB, so the SoC's gain control switches HG between packets.

The shunt is a PMOS switch of 200 um in series with 8 ohm of rppd between
RFOUT and VDDA, about 19 ohm in all at tt. Its gate is driven from two
minimum inverters on VDD through 10 kohm, so that the open switch's
gate-drain capacitance does not load the tank in high gain, and the open
switch's 0.08 pF is taken out of the tank capacitor (0.27 pF, from 0.37 pF),
so the tank stays at 2.4 GHz in high gain. M1's drain and bias do not
change, so the input match holds, and the transconductor, the quad and the
trim keep their operating point.

| Figure | Limit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| Conversion gain at -40 dBm, high gain | at least 10 dB | 20.01 dB | 17.79 dB | 21.30 dB | 14.79 dB |
| Conversion gain at -40 dBm, low gain | | 1.93 dB | 1.29 dB | 1.72 dB | -2.44 dB |
| Step, high less low | at least 15 dB | 18.07 dB | 16.50 dB | 19.58 dB | 17.23 dB |
| Conversion gain at -20 dBm, low gain | | 1.67 dB | 1.01 dB | 1.43 dB | -2.90 dB |
| Compression at -20 dBm in low gain | at most 1 dB | 0.27 dB | 0.28 dB | 0.29 dB | 0.46 dB |
| Worst S11, 2.35 to 2.45 GHz, high gain | at most -9 dB | -21.2 dB | -16.6 dB | -18.8 dB | -14.7 dB |
| Worst S11, 2.35 to 2.45 GHz, low gain | at most -9 dB | -23.7 dB | -17.2 dB | -17.5 dB | -14.6 dB |
| IF, supply current and bias settled after HG falls or rises | at most 1 us | 6.3 ns | 4.2 ns | 7.7 ns | 4.1 ns |
| Model's low-gain conversion gain against the transistors' | at most 1 dB | 0.34 dB | 0.42 dB | 0.51 dB | 0.31 dB |
| Noise figure estimate, double sideband, high gain | at most 10 dB | 4.3 dB | 5.2 dB | 3.5 dB | 4.8 dB |
| Noise figure estimate, double sideband, low gain | | 15.3 dB | 16.0 dB | 14.8 dB | 17.1 dB |

The figures come from the CI run at revision 0ec539c on a clean clone, with
the core extracted and the LNA and bias in schematic, and without mismatch:
bench `conv_gain` runs high gain and then low gain at -40 and -20 dBm in one
session, bench `s11` both modes, bench `hg_step` the transient from one mode
to the other with the LO and RF at rest, and bench `model` the model in low
gain against its own low-gain transient. The noise figures are estimates from
`.noise` (bench `noise`), not measurements. In low gain the noise figure
rises by about 11 dB, which the strong signals that call for the mode leave
plenty of room for. The settling is that of the DC levels. The operating
points of bench hg_step in both modes (its runs at every corner on this
circuit, made before that CI run) put RFOUT 1.9 to 5.3 mV apart and V(SA) -
V(SB) equal to within 0.1 uV, because the transconductor's gates are
AC-coupled, so the trim code is the same in both modes. In runs of the same
transient made while the mode was sized, V(SA) - V(SB) moved by up to 3 mV
for about 40 ns after an HG edge.

While the loop searches (CAL high and DONE low) the logic holds the LNA in
high gain whatever HG says, because an HG step moves V(SA) - V(SB) for about
40 ns and could flip a decision near a threshold. After DONE and in manual
mode the LNA follows HG at once. The logic bench drops HG for a cycle at
every cycle of a bit and holds it low through a whole search, with a
comparator model whose decision moves by 0.45 LSB in low gain, and the
code does not change.

## Performance

Every row of the specification, with the worst figure at each corner, from
the CI sign-off run at revision 0ec539c on a clean clone. The core is
extracted by Magic with capacitance only, and the LNA and bias are in
schematic. The LNA's low-gain shunt changed the mismatch that each sample
draws, so the sampled rows are other parts than those of runs before it. Rows with mismatch take the worst of eight samples at each corner.
The model's figures come from the model bench of the same run, with the
parameters fitted at that corner on the extracted core. The sweeps on the
fitted models in `doc/runs/model_sweeps.md` are from `make model-sweeps` at
revision 0ec539c, the circuit of this run. The model has no mismatch, so its LO
feedthrough is that of the residual left at the chosen code without
mismatch.

| Row | Limit | From | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|---|
| Conversion gain, -40 dBm | at least 13 dB at tt, 10 dB | extracted | 20.0 dB | 17.8 dB | 21.3 dB | 14.8 dB |
| Conversion gain, -40 dBm | at least 13 dB at tt, 10 dB | model | 20.1 dB | 18.0 dB | 21.3 dB | 14.9 dB |
| S11, 2.35 to 2.45 GHz | at most -9 dB | extracted | -21.2 dB | -16.6 dB | -18.8 dB | -14.7 dB |
| LO feedthrough after trim, 8 samples | at least 30 dB | extracted | 39.2 dB | 39.1 dB | 40.8 dB | 35.9 dB |
| 2.4 GHz ripple on VDD, before trim | at least 20 dB | extracted | 27.6 dB | 28.1 dB | 26.7 dB | 27.3 dB |
| DSB noise figure (estimate) | at most 10 dB | schematic blocks | 4.3 dB | 5.2 dB | 3.5 dB | 4.8 dB |
| Supply power, LO drive excluded | at most 8 mW at tt | extracted | 6.02 mW |  |  |  |
| Bias settling after enable | at most 1 us | extracted | 0.53 us | 0.64 us | 0.44 us | 0.78 us |
| Current after a 10 us ramp, over its operating point | 0.95 to 1.05 | extracted | 1.00 | 1.00 | 1.00 | 1.00 |
| Replica servo phase margin | at least 60 deg | extracted | 74.9 deg | 77.9 deg | 71.7 deg | 73.7 deg |
| 300 MHz ripple, 8 samples (stretch) | at least 40 dB | extracted | 46.9 dB |  |  |  |
| Model gain against the transistors | at most 1 dB | model and extracted | 0.07 dB | 0.26 dB | 0.04 dB | 0.12 dB |
| IIP3 (stretch) | at least -20 dBm | model | -16.8 dBm | -16.2 dBm | -17.8 dBm | -17.4 dBm |
| Gate stress with EN low, 1.32 V, -40 and 85 C (own row) | at most 1.6 V | extracted |  | 1.32 V | 1.32 V |  |
| Trim residual, 8 samples (own row) | at most 6 uA | extracted | 3.96 uA | 2.90 uA | 3.39 uA | 2.39 uA |
| Largest trim step against the mean step, 8 samples (own row) | at most 0.2 LSB | extracted | 0.026 LSB | 0.030 LSB | 0.027 LSB | 0.072 LSB |
| Trim against its line (own row) | at most 0.5 LSB | extracted | 0.010 LSB | 0.042 LSB | 0.005 LSB | 0.069 LSB |
| Sensed code is the least drain-current difference, 8 samples (own row) | every sample | extracted | 7 of 8 | 7 of 8 | 8 of 8 | 8 of 8 |
| Code held from the far end of the temperature range, drain-current difference, 8 samples (own row) | at most 6 uA | extracted | 3.96 uA | 5.54 uA | 4.47 uA | 6.01 uA |
| Mean drift of the difference at code 1000, -40 to 85 C, 8 samples (own row) | -2 to 2 uA | extracted | +1.18 uA | +2.82 uA | -1.26 uA | +2.82 uA |
| Gain step, high less low gain (own row) | at least 15 dB | extracted | 18.1 dB | 16.5 dB | 19.6 dB | 17.2 dB |
| S11 in low gain (own row) | at most -9 dB | extracted | -23.7 dB | -17.2 dB | -17.5 dB | -14.6 dB |
| Low gain at -20 dBm against -40 dBm (own row) | within 1 dB | extracted | 0.27 dB | 0.28 dB | 0.29 dB | 0.46 dB |
| Model's low-gain conversion gain against the transistors' (own row) | at most 1 dB | model and extracted | 0.34 dB | 0.42 dB | 0.51 dB | 0.31 dB |
| Trim code at 0000 or 1111, 8 samples (own row) | none | extracted | none | none | none | none |

The LO-feedthrough runs end after six IF periods; in the runs that set that
length the rejection in the sixth window was within 0.06 dB of the eighth's
(see the design failures). The bias settles at slow_cold in 0.78 us, later
than before the rework (0.62 us), because the follower that sets VCAS now
charges 5.4 pF.

The matched units of the schematic are two-finger devices with one mismatch
draw each, while Magic extracts each as two one-finger devices with a draw
each. The extracted samples therefore carry the kit's per-device 2 nm length
offset at 1/sqrt(2) of its schematic weight, and the threshold draw, which
scales with each device's area, at the same weight. The 300-seed statistics
of the datasheet come from the schematic.

The noise figure is an estimate, not a measurement. It is taken on the
core's schematic blocks in every run, because it needs the tails apart.
ngspice has no periodic noise analysis, so it comes from `.noise` of the LNA and transconductor at
2.4 GHz and of the loads at 300 MHz, with the ideal switching gain 2/pi and
equal gain in both sidebands. Switch noise and harmonic folding are left out,
so the true figure will be higher. The model has no noise, and its input is a
plain resistor, so S11 is not a model figure.

The model's gain is compared with the transistors' at code 1000 and
-40 dBm (row model_gain, 1 dB). The transistors' gain in that bench runs at
a 5 ps step, which puts it 0.03 dB under bench conv_gain's at tt.

## Curves

The curves below are drawn by `make curves` from the records in `doc/runs/`:
the model sweeps of `make model-sweeps` at revision 0ec539c, the row figures
and S11 curves of the CI run at revision 0ec539c that the tables quote
(extracted core, gathered by `python -m micobal.curves collect`), and the
300-seed searches at tt and slow_cold at revision 259946d (schematic). Each caption names its run.

![S11](curve_s11.png)

S11 of bench s11 in high gain from 2.35 to 2.45 GHz, extracted core, from
the CI run at revision 0ec539c.

![Gain and IM3 against RF power](curve_gain_power.png)

Conversion gain against RF power on the model at each corner in high gain
(solid) and low gain (dashed), with the transistors' gain at -40 and
-30 dBm in high gain (circles) and at -40 dBm in low gain (squares) from the
model bench (extracted core), and the wanted and IM3 outputs of a two-tone
test (2.40 and 2.45 GHz) on the model at tt. The model's input 1 dB
compression is -25.7 dBm at tt in high gain (between -26.6 and -24.9 dBm
over the corners) and -7.8 dBm in low gain (between -9.2 and -7.4 dBm), and
its IIP3 from the two-tone points is -16.8 dBm at tt (between -17.8 and
-16.2 dBm), from `doc/runs/model_sweeps.md`. The transistors lose 0.3 to
0.5 dB from -40 to -30 dBm in high gain, which the model's third-order term
is fitted to. In low gain they lose 0.27 to 0.46 dB from -40 to -20 dBm
(row compression_low_gain), more than the model, whose only nonlinearity is
that of the transconductor.

![Gain against LO amplitude](curve_gain_lo.png)

Conversion gain at -40 dBm against the LO's EMF per side, on the model. The
gain stays within 1 dB of its value at 0.6 V down to 0.40 to 0.45 V.

![Mismatch](curve_mismatch.png)

Untrimmed tail imbalance and the chosen code over 300 seeds at tt and
slow_cold (`make mismatch300` at revision 259946d, schematic; the summaries
are in `doc/runs/mismatch300.md`), and the LO rejection of the 32 trimmed
samples of the CI run at 0ec539c (extracted core) against the residual that
their search left.

![Supply ripple](curve_ripple.png)

Rejection of 10 mV of ripple on VDD against its frequency, RF terminated and
the LO running, as the IF from a -30 dBm tone over the IF tone that the
ripple gives at its distance from the LO. The lines are the model, the circles
the transistors' row supply_ripple at 2.4 GHz (extracted core, CI run at
0ec539c). The model's supply coupling is fitted at 2.4 GHz only, so away from
it the curve shows the filter and the IF pole rather than the circuit's own
coupling paths.

![Drawn core](core_layout.png)

The drawn core, from `make picture`.

## The model

`model/micobal.va` is a Verilog-A model of the whole front-end for OpenVAF,
with the pins of the schematic, HG included. It simulates in under a second where the
transistors take minutes. Its parameters are fitted at each corner by the
model bench (`python -m micobal.model`) from block runs of the transistors,
and the bench writes the card as `micobal_model.spice` in its run folder.

| Part | Equation | Parameters and the run that sets them |
|---|---|---|
| Input | RFIN to VSS through r_in | r_in, Re(Zin) at 2.4 GHz (AC run of the LNA) |
| LNA | gm_lna V(RFIN) into a parallel R L C tank | gm_lna, f_tank, q_tank from the LNA's response from 2.2 to 2.6 GHz, r_tank from a current injected at RFOUT |
| Gain mode | HG selects the LNA's parameters of one mode or the other | gm_lna_low, f_tank_low, q_tank_low and r_tank_low from the same runs with HG low |
| Transconductor | i_rf = g_rf c(v_x), then a first-order all-pass | g_rf and phase_rf from an AC run with the quad steered all one way; c(v) = v - a3 v^3, taken as a tanh for a compressive a3, with a3 from the gain at -40 and -30 dBm |
| Tails | I_A = I_T + dI/2 + i_rf/2, I_B = I_T - dI/2 - i_rf/2 + k_s v_s | I_T from the operating point, dI = di_trimmed - i_lsb (code - code_trimmed) from the trim search, k_s from an AC run from VDD |
| Supply | v_s is VDD through Rf and Cf, less its DC value | r_f (the drawn 20 ohm at the corner's sheet resistance), c_f from VDDA over VDD at 2.4 GHz |
| Quad | s = tanh(k_lo V(LOP, LON) / v_sw), I(IFP) = I_A (1 + s)/2 + I_B (1 - s)/2 | k_lo from an AC run of the LO pins, v_sw from an LO-driven run of the quad (below) |
| Loads | r_load and c_if from each IF pin to VDD and VSS | the IF pins' admittance over the DC steering sweep, averaged over the LO cycle |
| LO pins | r_lo in parallel with c_lo | the pins' admittance at 2.1 GHz |
| Supply current | the rest of i_supply from VDD | the operating point |

The tanh width is not the DC one. The DC steering sweep gives 124 mV
between the gates at tt, but with the LO running the tails swing by 114 mV at
4.2 GHz and cannot follow the edges, so the quad converts a known tail
current with 0.553 of its amplitude where that width gives 0.63. The model
bench therefore runs the quad with its LO and a 100 uA test current in the
tails, and takes the tanh width whose switching gain matches (326 mV at tt).
With the DC width the model's gain was up to 1.16 dB high (see the design
failures).

The parameters fitted at each corner on the extracted core, from the model
bench of `make model-sweeps` at revision 0ec539c (`doc/runs/model_sweeps.md`,
where its generator writes this table):

| Parameter | Unit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| r_in | ohm | 52.6 | 49.06 | 55.47 | 44.35 |
| gm_lna | mS | 54.33 | 52.55 | 55.07 | 45.48 |
| r_tank | ohm | 125.2 | 127.3 | 121.9 | 129.6 |
| f_tank | GHz | 2.249 | 2.227 | 2.278 | 2.231 |
| q_tank |  | 2.816 | 3.126 | 2.559 | 3.212 |
| gm_lna_low | mS | 52.11 | 47.57 | 55.98 | 42.09 |
| r_tank_low | ohm | 16.31 | 20.33 | 13.14 | 18.84 |
| f_tank_low | GHz | 2.21 | 2.192 | 2.224 | 2.185 |
| q_tank_low |  | 1.681 | 1.792 | 1.586 | 1.889 |
| g_rf | mS | 9.127 | 7.994 | 10.13 | 6.517 |
| phase_rf | deg | -48.95 | -50.34 | -46.43 | -66.45 |
| a3 | 1/V2 | 14.19 | 14.63 | 16.26 | 27.72 |
| i_tail | uA | 593.8 | 569.6 | 583.7 | 353.3 |
| di_trimmed | uA | 2.976 | -2.102 | 1.097 | 1.55 |
| code_trimmed |  | 7 | 8 | 7 | 7 |
| i_lsb | uA | 6.286 | 5.59 | 6.637 | 5.59 |
| k_s | mS | 14.92 | 12.98 | 16.03 | 9.722 |
| r_f | ohm | 20 | 22 | 18 | 22 |
| c_f | pF | 20.49 | 21.78 | 19.3 | 21.71 |
| k_lo |  | 0.6682 | 0.6831 | 0.6494 | 0.6824 |
| v_sw | mV | 328 | 341.4 | 316.8 | 326.6 |
| r_load | ohm | 481.1 | 527.3 | 437.3 | 535.8 |
| c_if | fF | 948.7 | 1043 | 862.2 | 1021 |
| r_lo | kohm | 3.877 | 4.099 | 3.687 | 4.043 |
| c_lo | fF | 187.6 | 195.6 | 179.9 | 195.9 |
| i_supply | mA | 4.992 | 4.575 | 5.123 | 2.824 |

Row trim_linearity checks the trim against the straight line through codes
0000 and 1111 (0.010 LSB at tt), because the model represents the trim as
that line.

## Changes from the published design

Micobal carries the front-end of "Toward Realization of 2.4 GHz Balunless
Narrowband Receiver Front-End for Short Range Wireless Applications"
(El-Desouki, Qasim, BenSaleh and Deen, Sensors 15(5), 2015) from 0.18 um at
1.5 V to SG13G2 at 1.2 V. That paper's Section 2 describes an inductively
degenerated cascode LNA and a double-balanced mixer whose RF stage is an
NMOS and PMOS pair on the LNA's output, and its Table 1 gives the results.

| Change | Reason |
|---|---|
| The PMOS transconductor's current is folded by an NMOS mirror (MD, MM) into a standard all-NMOS quad | A PMOS switching pair on that branch would reuse its current, but it would leave the LO feedthrough to the match of NMOS and PMOS switching instants, which no DC trim corrects over the corners |
| Matched cascodes MCA and MCB between the pair and the tails | The tails swing at 4.2 GHz, and without them MN and MM load TA and TB differently, which gives LO feedthrough in quadrature with the DC term that no code removes (review finding 1). They also hold the drains of MN and MM, whose early voltage is about 1 V (finding 2) |
| A four-bit trim on the PMOS branch, with replicas and a servo that set MP's bias | The NMOS and PMOS branches differ by their mobilities and thresholds at every corner, and their DC difference is what the quad turns into LO feedthrough. The replicas take the corners out, so the trim covers mismatch only |
| Matched rppd under every matched source, bypassed at 2.4 GHz | The random tail imbalance was 20.6 uA sigma without them and 11.4 uA with them (300 seeds at tt, schematic) |
| A beta-multiplier bias with rppd, and rppd loads | The transconductances scale as 1/R and the load as R. In moderate inversion this holds only in part, so the gain still spreads by 5 dB over the corners |
| VDDA, filtered by 20 ohm and 18 pF, for MP, its replica, the trim and the LNA tank | The PMOS branch takes its gate-source voltage from the supply, so ripple near 2.4 GHz converts to the IF like the signal |
| A capacitive divider on the LO and a hold of the gate bias while EN is low | At 1.2 V the kit allows 1.6 V across a gate, and the LO on top of the gate bias would exceed it |
| No output buffer, and 0.5 pF on each IF pin | The IF drives the SoC's next stage on chip |
| A differential capacitor of 0.4 pF between IFP and IFN | It puts the IF pole near 230 MHz. The IF loses about 3 dB and every LO term at 2.1 GHz about 9 dB, so the LO rejection gains about 6 dB (the gain has 4.7 dB of margin at the worst corner) |
| The trim bank's units are 4 x 1 um over 14 kohm, on a reference of their own whose LSB holds over temperature, and the designed branch offset is cancelled apart by two units of MP | The step from 0111 to 1000 had a sigma of 0.14 LSB with units at MP's short length and small source drop; the larger units keep every step within 0.04 LSB of the mean step in the CI samples. An LSB copied from the bias current grew 1.5 times from -40 to 85 C, while the random imbalance that the trim cancels barely moves, so a code found at one end of the range left up to 20.3 uA at the other; with the flat LSB it leaves 6.9 uA at worst (CI run at 259946d) |
| 5.4 pF on the cascode gate bias VCAS in the core | The tails' 4.2 GHz swing reached the fold node through MD's cascode and put the LO minimum 1 to 2 uA off the tail balance |

| Figure | Published, simulated | Published, measured | Micobal at tt | Micobal, worst corner |
|---|---|---|---|---|
| Supply | 1.5 V | 1.5 V | 1.2 V | 1.08 V |
| Conversion gain, differential | 18.2 dB | 16.3 dB | 20.0 dB (extracted core) | 14.7 dB (slow_cold) |
| Noise figure | 10.0 dB | 11.5 dB | 4.3 dB (estimate, DSB) | 5.2 dB (estimate, slow) |
| IIP3 | -18.8 dBm | -19.0 dBm | -16.9 dBm (model) | -17.8 dBm (model, fast) |
| Power without buffer | 5.57 mW | 6.74 mW | 6.02 mW | |
| Area | 2.08 mm2 (chip) | | 0.098 mm2 (drawn core only) | |

The published figures are from Table 1 of that paper, and its area from
Section 3. Our noise figure is an
estimate that leaves out switch noise, so it is not comparable with a
measured one, and our area leaves out the LNA, its coils, the bias and pads.
