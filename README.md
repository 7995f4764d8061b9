# Micobal

Micobal is a balunless 2.4 GHz receiver front-end IP for the radio of a
low-power sensor-network SoC, on IHP SG13G2 at 1.2 V. A single-ended cascode
LNA drives a double-balanced mixer whose RF stage is a complementary
NMOS-PMOS pair, so the switching quad gets a differential drive without a
balun. The mixer converts 2.4 GHz to a 300 MHz IF with a 2.1 GHz LO. A
four-bit trim balances the DC currents of the two quad tails, a beta
multiplier with rppd biases everything, and the quad loads are rppd too, so
the gain is set by a resistor ratio.

```
 VDD --+-- Rf --+-- VDDA (filtered) -----------+-------------+----------------+
       |        Cf                             |             |                |
       |                                       Ld     MP replica + servo   trim (VBP)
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

RESULTS_TABLE

## Running it

Two commands set up and run everything on a fresh machine with the tools
below. The first runs the main job, the conversion-gain bench at the typical
corner, and prints the gain. The second passes the tests: the measurement
tests and the whole sign-off run.

    make gain
    make test

Both create a Python environment in `build/venv` from `requirements.txt`
(numpy, scipy, spicelib, pytest, matplotlib). `make bench-NAME CORNER=slow`
runs one bench at one corner, and `bash .ci/run` is what CI runs.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2
kit under `$PDK_ROOT` (its OSDI models), Python 3.11 with venv, and
`signoff`, the project's sign-off command, which runs every bench at every
corner and sample and holds each figure to the specification. The last line
of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which CI
prints.

## Files

| Path | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block: `lna`, `gm`, `trim`, `quad`, `bias`, the coil model and the top level `frontend` |
| `benches/` | Plain ngspice decks and the shared fixture (`fixture.spice`) |
| `micobal/` | Measurement code and the command benches (trim search, noise estimate, loop gain, gate stress) |
| `signoff/` | `micobal.toml` with the benches and our own rows, the locked limits, and `pending` |
| `tests/` | pytest tests of the measurement code; inputs we wrote are in `tests/cases/` |
| `doc/` | The design review table and the design failures met so far |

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
