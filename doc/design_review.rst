Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked cases through it by hand from the
kit's model files and ran no simulation. Each finding below was fixed in the
plan before the first circuit was drawn. The last column names what shows the
fix holding in this project: a bench and row of ``signoff/micobal.toml``, a
make target or a test case. Where that belongs to later work it says so, and
the item is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At typical, any code. MN's gate sits on the RF node and MM's on the
       fold node, so through Cgd and gm they load the swinging tails
       differently at 4.2 GHz. The LO-frequency current this makes is in
       quadrature with the DC term, 18 to 26 dB below the IF, and no code
       removes it.
     - high
     - Matched cascodes MCA and MCB between MN and TA and between MM and TB,
       gates on one decoupled VCAS.
     - Bench ``lo_only`` (4.2 GHz swing on TA, TB, RFOUT and FP, LO at the IF
       beside the DC-term prediction), run with ``make bench-lo_only`` and
       not in CI, because no row reads it; row ``lo_feedthrough``. The layout
       half: the drawn core (``layout/core.py``) places TA's and TB's devices
       as mirror images about its axis, and row ``tail_wire_balance`` of
       ``signoff/micobal_core.toml`` holds the extracted TA and TB wires
       within 1 fF of each other (0.008 fF apart in CI).
   * - 2
     - At typical the tail average rises about 0.3 V once the LO runs. With an
       early voltage near 1 V that moves MN's current by about 25% after the
       DC search has balanced it.
     - high
     - The cascodes of finding 1 hold the drains of MN and MM.
     - ``lo_feedthrough`` prints ``imbalance_ua`` at the search's operating
       point beside ``imbalance_lo_running_ua`` from the transient.
   * - 3
     - At slow_cold and fast, MP's diode replica sits at a different Vsd from
       MP, so the PMOS branch moves by -25% and +10% and the last code still
       leaves 50 uA.
     - high
     - MP is biased from a replica stack (MP copy over an MD copy) whose gate
       VBP is servoed to IBP. Wide-swing cascode replicas for MN and MD.
     - ``lo_feedthrough`` at every corner and 8 samples prints the code,
       ``imbalance_ua`` and ``vdda_fp_mv``; row ``trim_in_range`` fails a code
       of 0000 or 1111; row ``replica_loop``.
   * - 4
     - With 1:8 replicas and the kit's 2 nm length draw on each instance,
       sigma of the tail imbalance is 31 to 53 uA against a range of plus or
       minus 75 uA, so up to 5 of 32 runs end on a range end.
     - high
     - Replicas at 1:2, every matched device built from at least eight
       separate unit instances, LSB 8 uA, range plus or minus 60 uA.
     - Row ``trim_in_range`` (8 samples at every corner in CI). The 300-seed
       operating-point runs (``make mismatch300``, bench ``trim_search``,
       outside CI) are recorded in ``doc/runs/mismatch300.md``, the last at
       tt and slow_cold on the current schematic, and the 100-seed run on the
       extracted core at tt in ``doc/runs/mismatch100_tt_extracted_6730e9d.txt``.
   * - 5
     - The source resistor under MN had no scaled copy under its replica,
       which cuts MN by about 15%.
     - high
     - Every replica carries a scaled copy of its device's source resistor.
     - As for finding 4.
   * - 6
     - MD and MM shared one sense net. One shared resistor reads twice the
       current and the search picks code 0.
     - high
     - Separate resistors and nets: SA under MN, SB under MM, SD under MD. The
       search compares SA and SB.
     - Bench ``trim_search`` writes the drain currents of MN and MM beside
       V(SA)/R and V(SB)/R for codes 0 to 15 in each run folder, and row
       ``trim_sense`` (8 samples at every corner, extracted core) fails when the
       sensed choice is not the code of least drain-current difference. It
       misses in a few samples, where two codes leave residuals within the
       sense error of each other, and is on the pending list. Row
       ``trim_residual`` holds what is left to 6 uA.
   * - 7
     - Two small 20 ohm rppd resistors differ by 0.4 to 0.85% sigma, which
       adds 2.5 to 5 uA of sensing error.
     - medium
     - Each sense resistor at least 100 um2 and common-centroid.
     - Sizes in ``ip/gm.spice``. ``trim_search`` prints the true residual
       (``residual_ua``) beside the sensed one (``sensed_residual_ua``) for
       every sample. The drawn core places the SA, SB and SD resistor units
       interleaved about its axis (rows ``sense1`` and ``sense2`` of
       ``layout/core.py``, pattern abccba).
   * - 8
     - At the worst-corner gain a 5 to 7 uA residual gives only 26 to 29 dB of
       LO rejection.
     - high
     - LO row budgeted at the worst-corner gain, LNA gain raised to 15 dB,
       switches at least 40 um wide, residual at most 6 uA.
     - Row ``lo_feedthrough`` at every corner with 8 samples.
   * - 9
     - The Gm of the plan left out MN's source resistor and the fold pole; it
       is 2 dB short.
     - medium
     - Gm budgeted at 13 mS and the gain recovered in the LNA.
     - Bench ``gm_ac`` (Gm and the phase between the tails at 2.4 GHz), run
       with ``make bench-gm_ac`` and not in CI, because no row reads it.
   * - 10
     - The LO start kicks MN's AC-coupled gate. With an 11 ns time constant
       the kick is still there in the last window of a 20 ns run.
     - medium
     - Gate-bias R(Cc + Cgg) at most 3.5 ns. A tone gives no value unless the
       last two whole windows agree within 0.5 dB.
     - Test ``test_decaying_tone_gives_no_value``; every tone of every bench
       goes through the same check.
   * - 11
     - Settling on the supply current alone hides VLO 38 mV off, and with the
       LO running the current never settles.
     - medium
     - Settle on the supply current, V(SA), V(SB), VLO and VCAS with the LO
       at rest, over a 3 us run.
     - Row ``bias_settle`` at every corner.
   * - 12
     - At fast and 1.32 V with EN low and the LO running, VLO falls to 0 to
       0.4 V while the idle loads sit at 1.32 V, and a switch sees 1.5 to
       1.9 V gate to drain.
     - medium
     - A high-value divider holds VLO near VDD/2 while EN is low, and the LO
       divider lowers the swing.
     - Row ``power_down_gate`` (bench ``power_down``, 1.32 V, -40 and 85 C).
   * - 13
     - At slow_cold with cascodes VLO rises to about 1.05 V, and 0.6 V of LO
       puts the gate peak at 1.65 V.
     - medium
     - A capacitive divider at the LO inputs sets about 0.4 V peak at the
       gates.
     - ``conv_gain`` prints ``gate_peak_v`` at each corner; row
       ``power_down_gate``.
   * - 14
     - The run-time budget counted 60 transients. The rows need about 64 and
       512 trim operating points, and enable and start-up runs with the LO on
       at a 1 ps step would take hours.
     - medium
     - Runs recounted, enable and start-up with the LO at rest, faults aimed
       at short benches.
     - CI prints the time of each bench.
   * - 15
     - If all of the LNA input capacitance is cmim, S11 reaches about -8 dB at
       the cmim corners.
     - medium
     - cmim at most 40% of the LNA input capacitance.
     - Row ``s11`` at every corner.

Second review of the plan
-------------------------

A second reading of the plan added one case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - If the transconductor, quad and trim are drawn and extracted as three
       cells, the TA, TB and FP wires between them are never extracted once
       the wire estimates are removed. A 10 fF difference between TA and TB
       with 150 mV at 4.2 GHz on the tails gives about 19 dB of LO rejection,
       no code removes it, and the assembled core never sees DRC or LVS.
     - high
     - The core is drawn as one cell holding the transconductor, quad, trim
       and their joining wires, and DRC, LVS and extraction run on that cell.
       Every row that needs the extracted core uses its netlist.
     - ``ip/core.spice`` and ``layout/core.py``. DRC, LVS and extraction of
       the core in ``signoff/micobal_core.toml``. Every row of
       ``signoff/micobal.toml`` simulates the extracted core (its layout
       key), and row ``tail_wire_balance`` holds the extracted TA and TB
       wires within 1 fF of each other, with a planted layout fault
       (``tests/faults/layout_ta_spine.patch``) that it catches.

Review of the first cut
-----------------------

The first circuit on transistors was read at its landing, and six more
cases came out of it. The last column names the run that shows each fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The untrimmed tail imbalance was 20.6 uA sigma at tt over 300 seeds
       (23.7 uA at fast), so the trim covered only about 3 sigma, and
       samples ended on a range end at fast and slow_cold.
     - high
     - Matched rppd degeneration under every matched source (120 ohm under
       MN, MM and MD, 100 ohm under MP, scaled copies under the replicas
       and trim units), each bypassed by 5.4 pF of cmim so the RF
       transconductance is not degenerated.
     - ``make mismatch300`` at all four corners, before and after the
       rework, recorded in ``doc/runs/mismatch300.md``. On the rework the
       sigma is 11.4, 9.6, 13.3 and 9.0 uA at tt, slow, fast and slow_cold,
       no seed of 1,200 ends on a range end, and the worst residual is
       5.07 uA. The trim reaches 4.4 sigma or more each side of the mean
       except below it at slow_cold (3.7 sigma, the LSB falling to 4.8 uA
       there). With the flat LSB of revision 259946d the trim reaches 4.20
       and 4.36 sigma below and above the mean at tt and 4.46 and 4.82 at
       slow_cold, so no pending row is left for it. Row ``trim_in_range`` in
       CI.
   * - 18
     - LO rejection after trim was 30.8 dB at slow on the schematic, short of
       the 33 dB wanted before the drawn wires add their own imbalance.
     - high
     - The smaller random imbalance of finding 17 and the smaller shift of
       finding 19 leave a smaller residual. Gm is still short of its
       budget (``gm_ac``: 9.8 mS and 143 degrees at tt, 8.4 mS at slow,
       10.9 mS at fast, 7.0 mS at slow_cold).
     - Row ``lo_feedthrough`` on the extracted core, 8 samples at every
       corner (worst 30.7 dB at slow); bench ``gm_ac`` at
       every corner. The 33 dB on the schematic was reached in 7 of 8
       samples at tt then; in the CI run at 259946d every one of the 32
       samples on the extracted core gives at least 37.3 dB, and no pending
       row is left for it.
   * - 19
     - The balance found at the search moved by -1.5 to -2 uA once the LO
       ran.
     - medium
     - A nominal run showed that the cascodes' triode region cancels between
       MN and MM. The shift comes from the -40 dBm RF, which MN rectifies
       into tail A and MP into tail B, each reduced by its own 1 + gm R.
       The degeneration was split 120 ohm under MN and 100 ohm under MP to
       balance the two, which left +0.08 uA without mismatch.
     - ``imbalance_ua`` against ``imbalance_lo_running_ua`` in
       ``lo_feedthrough``: a mean shift of -0.11 uA over the 32 samples of
       the clean-clone CI run of 2026-12-23 on the extracted core with KLU
       (-0.57 to +0.37 uA).
   * - 20
     - The supply current halves at slow_cold and the conversion gain
       spreads by about 5 dB, while the README said that a resistor ratio
       sets the gain.
     - low
     - The README states the spread and its cause (moderate inversion, bias
       current falling at slow_cold). No bias change was made.
     - Row ``gain`` at every corner; the README.
   * - 21
     - The schematic sign-off run took 170 core-minutes, and the extracted
       core lengthens every transient.
     - medium
     - A 2.5 ps maximum step (within 0.07 dB of 1 ps on LO rejection),
       conv_gain and ripple_rf cut to four IF periods, and only the vectors
       read are saved. Every deck but the noise estimate uses ngspice's KLU
       solver, which factors the extracted core's dense matrix about 30 times
       faster. The circuit's settling was measured and not changed: VCAS
       recovers within three IF periods of the LO start, and the AC-coupled
       gates (about 3.8 ns) keep the trimmed runs at eight.
     - CI prints each bench's time and their sum in core-minutes. With the
       extracted core a CI run of 2026-12-23 summed 309.8 core-minutes on the
       default solver; two CI runs of 2026-12-23 on clean clones with KLU
       summed 128.6 and 166.9 core-minutes, with the same figures.
   * - 22
     - Probes such as ``v(x1.xgm.sa)`` name nets that a flat extracted core
       renames.
     - medium
     - Every probed net is a net of the core cell and a label in its top
       cell. The trim search finds MN and MM by their diffusions on SA and
       SB, and the loop break by the diffusions on VBP.
     - Every bench runs on the extracted core in CI; ``make flat-core``
       (``doc/runs/flat_core.md``) runs every bench on a flat copy and on the
       schematic.
   * - 23
     - The model's quad is a tanh of the LO with the width of a DC steering
       sweep, and its IF load was first taken at the search's operating
       point, where all four switches conduct. On the extracted core the
       model then missed the transistors' gain by 0.92 dB at tt, and with the
       load averaged over the LO cycle it was 1.16 dB high at slow.
     - high
     - The model bench adds an LO-driven run of the quad with a test current
       in its tails, whose switching gain sets the tanh width, and averages
       the IF admittance of the steering sweep over the LO cycle.
     - Row ``model_gain`` at every corner (0.10 to 0.51 dB in
       ``make model-sweeps`` of 2026-12-23); the attempts are in the design
       failures.
   * - 24
     - The model represents the trim as a line in its code. A trim whose
       bits are wired out of order still lets the search find a balance, so
       no transistor row would see it, while the model's fitted step would
       be wrong.
     - medium
     - Row ``trim_linearity`` holds the trim table of the model bench to
       0.5 LSB of the line through codes 0000 and 1111.
     - The planted fault ``tests/faults/trim_bits_reversed.patch``, caught
       by signoff's fault check.

Review of the trim loop plan
----------------------------

The plan of the on-chip trim loop was reviewed in the same way before its
comparator, logic and benches were built. The runs named below are those of
the CI run at revision b648265 on a clean clone, extracted core. The first CI
run with the loop, at revision ce8c39b, was stopped during its fault checks
and had not finished the co-simulation at slow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Fast, no mismatch (balance at 7.28 codes). A successive-approximation
       search that keeps the largest code still short of the balance, with
       the half-LSB unit added to the trial code, decides at the code plus
       one half and ends on 0110 with 10.4 uA left, against the search's
       0111 with 2.3 uA. With mismatch the residual is 1/2 to 1 1/2 LSB.
     - high
     - Each bit is decided at its trial code minus one half: the bank gets
       the trial code less one with TH on, and the final code is held with
       TH off.
     - Rows ``logic_rtl`` and ``logic_netlist`` (balance points 0.1 and
       0.4 LSB either side of every code, on the RTL and the flow's
       netlist); the planted fault ``tests/faults/logic_trial_code.patch``;
       row ``loop_start_code`` at fast without mismatch (0111 from the whole loop,
       as the search).
   * - 26
     - A 10 us loop transient on the extracted core costs 2.3 to 3.7 minutes,
       so 32 of them would take the CI run over its 200 core-minutes.
     - high
     - The whole loop is co-simulated from a supply ramp once a corner,
       without mismatch, in bench ``trim_loop``; every mismatch sample is
       decided by the transistor comparator at the loop's trial codes in
       short strobe transients inside bench ``lo_feedthrough``'s session,
       where the sign-off search already runs, on the comparator alone fed
       from the front-end's operating point. One whole run at slow_cold
       was timed first (4 minutes 41 s). The co-simulation at slow first
       did not finish within 15 minutes: one ringing PSP noise node held its
       step down, and a teraohm shunt on every node (``rshunt``) in the
       co-simulation's deck damps it (see the design failures).
     - CI prints each bench's time and their sum: 111.6 core-minutes at
       b648265, with ``trim_loop`` 10.9 (167 s at its longest corner) and
       ``comp`` 12.8; rows ``loop_done``, ``loop_start_code``,
       ``loop_start_residual`` and ``loop_settle`` met at every corner.
   * - 27
     - A supply ramp with EN tied high never asserts the reset, so the
       registers start unknown and the loop may stall or end on any code.
     - medium
     - The reset is asserted while EN is low or until the bias block's
       power-good PG rises, and released through two flops.
     - The logic testbench starts from unknown registers with EN high and a
       PG pulse (rows ``logic_rtl`` and ``logic_netlist``); rows
       ``loop_done`` and ``loop_start_code`` from a 1 us supply ramp with EN
       and CAL tied high at every corner.
   * - 28
     - ngspice's transient devices make no noise, so an undersized
       comparator passes the loop bench while its kT/C and input noise reach
       0.45 mV at 3 sigma.
     - medium
     - Bench ``comp`` prints the residue measured in transient and a noise
       estimate (kT/C of the storage capacitors and ``.noise`` at the
       amplify and auto-zero operating points, 3 sigma at 85 C) apart, and
       their sum.
     - Row ``comp_error`` (at most 100 uV, 8 samples at every corner; worst
       94.8 uV at slow sample 5) and ``comp_error_nominal``; the planted fault
       ``tests/faults/comp_az_open.patch``.
   * - 29
     - The logic's figures were the flow's own: slack without derate, a GDS
       checked against no DRC deck, and EN and CAL arriving at any phase of
       CLK.
     - medium
     - Bench ``flow`` times the routed result at the slow and fast Liberty
       with the 5% derate of the SDC and runs the kit's KLayout DRC (main
       deck) on the GDS; CAL and CMP enter through synchronising flops and
       the reset leaves through two; the testbench changes EN and CAL at 25
       phases of CLK.
     - Rows ``logic_setup_slow``, ``logic_hold_slow``, ``logic_setup_fast``,
       ``logic_hold_fast`` and ``logic_drc``; rows ``logic_rtl`` and
       ``logic_netlist``. The flow's LVS and the density deck are not run,
       as ``signoff/pending`` says.

Review of the extracted core and the model
------------------------------------------

The landing that drew the core and added the model was read as a whole, with
the trim tables and figures of all 32 LO-feedthrough runs of its CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - Slow, sample 6, extracted core: 30.75 dB of LO rejection with
       -4.5 uA left at code 1000. At equal residuals the runs scatter by
       several dB, so a second LO term adds to the residual, and more seeds
       than the 8 of CI will find parts under 30 dB.
     - high
     - A differential IF capacitor of 0.4 pF (two mirrored cmim of 0.2 pF)
       puts the IF pole near 230 MHz and takes about 9 dB off every LO term
       for about 3 dB of IF gain. With the trim's smaller mid-scale step
       (row 31) and the VCAS bypass (row 35), the 32 CI samples on the
       extracted core give 36.7 dB at worst (slow_cold) and 38.4 dB at slow
       (CI at revision b5b1218), and 100 seeds at slow give 35.7 dB at worst,
       none under 33 dB, where the landed circuit gave 30.30 dB and 9 under
       33 dB. The conversion gain is 15.1 dB at worst (slow_cold) and
       20.3 dB at tt.
     - Row ``lo_feedthrough`` in CI (32 runs on the extracted core);
       ``make lo-yield``, 100 seeds at slow on the extracted core
       (``doc/runs/lo_yield_slow_landed.md``, ``doc/runs/lo_yield_slow_reworked.md``).
   * - 31
     - Every corner, 8 samples: the trim's step from 0111 to 1000 is 1 LSB
       with 0.14 LSB sigma and up to +0.37 LSB, because each unit is one
       1.92 x 0.13 um PMOS over a narrow rppd that drops 55 mV.
     - medium
     - The bank's units are 4 x 1 um over 14 kohm, on a flat reference of
       their own, and drop about 90 mV at the 6.3 uA LSB of tt. The
       mid-scale step's sigma over 300 seeds is 0.021 LSB at tt and
       0.022 LSB at slow_cold, where the trim reaches 4.46 sigma below the
       mean and 4.82 above it (``make mismatch300`` at 259946d,
       ``doc/runs/mismatch300.md``).
     - Row ``trim_step`` (largest step against the mean step, at most
       0.2 LSB) at every corner with 8 samples; bench ``lo_feedthrough``
       prints ``midscale_step_lsb`` and ``half_step_lsb`` from its search
       (and bench ``trim_search`` for the long mismatch runs).
   * - 32
     - Extracted core: Magic extracts each two-finger unit as two one-finger
       devices, and the kit draws its length and width offsets for each, so
       the extracted samples carry less of the length draw than the
       schematic's.
     - medium
     - The difference is stated wherever the statistics are quoted (README,
       datasheet): the per-device 2 nm length offset counts 1/sqrt(2) as much
       in the extracted samples, the threshold draw the same. The 100-seed
       search on the extracted core at tt gives a sigma of 10.5 uA against
       the schematic's 10.95 uA over 300 (revision 259946d,
       ``doc/runs/mismatch300.md``).
     - ``make mismatch100-extracted CORNER=tt`` beside
       ``make mismatch300 CORNER=tt``.
   * - 33
     - Every sign-off run printed an error for ``out_of_reach`` of
       ``trim_sense``, which held three sentences and no files.
     - medium
     - Each attempt's record is a file in ``doc/runs/`` made by a committed
       command (``make sense-records`` for the first cut at its revision and
       for the experiment with four times the sense area, ``make
       mismatch300`` for the design's own resistors), and the row names them.
     - The sign-off run in CI prints no error for ``trim_sense``.
   * - 34
     - The README's schematic column was the first cut's circuit, beside
       extracted columns of the reworked one, and its run-time section was a
       history of CI runs.
     - low
     - The README and the datasheet quote one circuit, from one CI run, and
       the run-time section gives the current figures. The history is in the
       design failures.
     - The README and the datasheet.
   * - 35
     - Every corner, extracted core: the LO tone is least at a running tail
       difference of +1.0 to +2.4 uA rather than zero, a systematic LO term
       in phase with the DC term that costs up to 4 dB at the worst parts.
     - high
     - LO-only runs without mismatch with a fine imbalance (a test current into
       FP) showed the term on the schematic as well (+2.12 uA at tt, +1.72 at
       slow, +2.26 at fast, +0.14 at slow_cold), so the circuit makes it
       (LO-only study runs of the landed circuit, outside the project's
       benches). The tails swing by about 120 mV at 4.2 GHz, equal on TA and
       TB, but that swing reaches MM's gate FP through VCAS and MD's cascode,
       and MN's gate differently, so MN and MM carry different 4.2 GHz currents
       that the quad mixes into the LO. Holding both gates at AC ground removed
       it (+0.03 uA). A 5.4 pF cmim on VCAS in the core took the schematic term
       at tt from +2.12 to +1.58 uA, and the drawn quad's LO-to-IF wire
       coupling, which added a quadrature part, was rebalanced (0.38 fF to
       0.15 fF). ``make lo-term`` on the extracted core then puts the minimum
       at +0.73, +0.45, +0.92 and +0.18 uA at tt, slow, fast and slow_cold
       (``doc/runs/lo_term_62aa71c.md``), half of what it was but within
       0.3 uA only at slow_cold, so the case stays in ``signoff/pending``.
     - ``make lo-term`` at every corner on the extracted core; the 100-seed
       LO yield at slow.

Review of the loop's landing and of the next plans
--------------------------------------------------

The landings up to revision a96b131 were read with CI's run on a clean
clone and further runs on that build (findings 36 to 39, 43 and 44); 40 to
42 come from a reading of the plan's sections on the loop in a SoC and the
low-gain mode, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - A SoC with a 24 to 48 MHz reference: the loop works from about 14.4
       to 16 MHz only, and a setting pin changed while running could let a
       count run on to its wrap.
     - high
     - Every phase is counted in quarter microseconds of CQ3..CQ0 cycles
       (the reference in MHz over 4, rounded up), read when a search starts,
       and every phase end is a greater-or-equal compare. Every listed
       reference from 16 to 48 MHz gives phases at least as long as at
       16 MHz and DONE within 8.62 us of EN. The SDC times the logic at
       48 MHz with its 5% derate.
     - Bench ``logic`` at every listed setting with CQ changed at every
       cycle of the bias wait and of a bit (rows ``logic_rtl`` and
       ``logic_netlist``); bench ``flow`` at 48 MHz (rows
       ``logic_setup_*`` and ``logic_hold_*``); bench ``comp`` at the
       shortest amplification any setting gives (250 ns); ``make
       loop-clocks``, the whole loop at 26 and 48 MHz at slow_cold
       (``doc/runs/loop_clocks_f707aae.md``).
   * - 37
     - EN tied high on a supply ramp of 10 to 100 us: PG rises at about
       0.8 V, so the search can run on the ramp.
     - medium
     - PG rises lower still on a slow ramp (0.28 to 0.46 V on 100 us), as it
       flags only that the bias current flows. A PG at the operating range
       was not built, because without a bandgap its threshold would spread
       over more than the window below 1.08 V (design failures, section
       Power-good on a slow supply ramp). The datasheet states the ramp that
       works with EN tied high, 4 us from 0 V, and that EN or CAL must
       follow a slower ramp.
     - Bench ``bias_ramp`` at every corner (rows ``pg_ramp_fraction`` and
       ``pg_ramp_steady``); ``make loop-clocks``: the whole loop on a 4 us
       ramp at every corner ends on the search's code, and on a 20 us ramp
       at slow it does not.
   * - 38
     - The balance moves with temperature: at tt the untrimmed difference
       moves by 10.8 uA from -40 to 85 C on average, and a code held from
       the other end of the range leaves up to 20 uA and 22.8 dB of LO
       rejection.
     - high
     - The trim bank's reference was first made three of the IBP mirror's
       own units behind a cascode, which brought the mean drift at code 1000
       to +4.02, +5.95 and +1.36 uA at tt, ss and ff; the code still moved
       because the random part of the difference is nearly constant over
       temperature while that LSB grew 1.5 times. The LSB is now a PMOS
       gate-source voltage over rppd (within about 2% over the range), the
       designed offset is cancelled apart by two more units of MP on VBP,
       and sinks from the same reference centre the bank. In the CI run at
       259946d a code found at the far end of the range leaves more than
       6 uA in 1 of 32 samples (6.94 uA, fast) and the mean drift is
       +0.67, +2.16, -2.39 and +2.16 uA at tt, slow, fast and slow_cold;
       with that code the LO rejection is 30.05 dB at worst, none of 32 under
       30 dB (``make drift``). Both rows stay open after three attempts each at the held
       code and five at the drift, with what is left (the bias and fold
       mirrors' ratios at low supply) in the design failures.
     - Rows ``trim_held_residual`` and ``balance_drift`` in CI (both open in
       ``signoff/pending`` with their figures); ``make drift``
       (``doc/runs/drift_before.md``, ``doc/runs/drift_after.md``,
       ``doc/runs/drift_flat_lsb.md``, ``doc/runs/drift_flat_lsb_6u3.md``); ``make balance-tc``; the design
       failures, sections Balance moved with temperature and The held code
       and the LSB's coefficient.
   * - 39
     - After DONE with CLK running, the clock tree's edges fall on 2.4 GHz,
       the 150th harmonic of 16 MHz.
     - medium
     - The logic stops its own clock with the kit's clock-gate cell on the
       edge that raises DONE, and keeps it stopped in manual mode. The
       datasheet gives the logic's current after DONE with CLK running.
     - Rows ``logic_gated_clock_rtl`` and ``logic_gated_clock_netlist``
       (gated edges after DONE and in manual mode, none), with the planted
       fault ``logic_gate_late``; ``make logic-current``.
   * - 40
     - A CAL pulse after DONE with the clock gated, or a PG dip with CLK
       stopped, would leave the logic idle at code 0000.
     - high
     - CAL low joins EN low and PG low in the asynchronous reset, which
       clears the gate's enable; the reset synchroniser and the gate's
       enable run on the free CLK, and the gate opens one edge before the
       reset is released.
     - Bench ``logic``: CAL pulses of 1 to 5 cycles at 25 phases of CLK
       after DONE, EN and PG pulses with CLK stopped high and low, at every
       setting; DONE only after a new search and never on a stale or reset
       code (rows ``logic_rtl`` and ``logic_netlist``).
   * - 41
     - A steering cascode beside M2 for the low-gain mode would cost about
       1.1 dB of high gain.
     - medium
     - A switched shunt across the tank: a 200 um PMOS switch and 8 ohm of
       rppd between RFOUT and VDDA (about 19 ohm on at tt), its gate behind
       10 kohm, and Ct cut from 0.37 to 0.27 pF for the switch's 0.08 pF
       when open. The step is 16.5 to 19.6 dB over the corners and high gain
       moved by at most 0.06 dB.
     - Rows ``gain_step``, ``s11_low_gain``, ``compression_low_gain``,
       ``gain_mode_settle`` and ``model_gain_low`` at every corner on the
       extracted core, with the planted fault ``lna_shunt_polarity``;
       ``doc/runs/high_gain_rows.md`` against the CI run before the
       mode.
   * - 42
     - HG toggled while the loop searches moves V(SA) - V(SB) near a strobe.
     - low
     - The logic passes HG to the LNA and holds high gain while CAL is high
       and DONE low.
     - Bench ``logic``: HG dropped for a cycle at every cycle of a bit and
       held low through a search, with a comparator model that moves by
       0.45 LSB in low gain (rows ``logic_rtl`` and ``logic_netlist``).
   * - 43
     - The datasheet's curves and fitted parameters were the circuit's before
       the rework; rows 1 and 6 called the core's layout pending; the
       pending list quoted old bench times; two seed searches were not run.
     - medium
     - Curves and parameters remade from the current circuit; rows 1, 6 and
       7 mended; the pending list kept to the CI run that the documents
       quote; the 300-seed searches at tt and slow_cold and the 100-seed
       search on the extracted core at tt run and recorded.
     - The datasheet's section Curves; ``doc/runs/``; ``signoff/pending``.
   * - 44
     - ``make gain`` on a fresh clone stopped at 'there is no file
       build/gds/core.gds'.
     - medium
     - The gain and bench targets build what their benches read (the
       core's layout, and the logic for the loop's benches), and CI runs
       ``make gain`` on its clean clone before ``make test``.
     - CI's log shows the gain at tt from ``make gain``.
   * - 45
     - The datasheet said EN low turns off every branch, and a code held
       across temperature keeps 30 dB; neither holds now.
     - medium
     - Both statements narrowed, in the README too.
     - The datasheet's sections Operating range and supply, and Temperature
       and supply.
