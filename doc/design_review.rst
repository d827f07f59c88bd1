=========================================
gamutbias design review
=========================================

1. Scope
========

The plan of the macro was reviewed before design work by reviewers who had
only the specification and the plan. They worked concrete cases through it
(headroom, range, stability and start-up at the worst corner, the logic's
sequences, the CPU time of the longest run) and reported the faults they
could show. A second reading of the plan added three cases (S1 to S3), and a
review of the first cut added L1 to L6 and C1 to C5. A reading of the drawn
core and of a clean-clone CI run added D1 to D6, and a review of the changes
planned after it added M1 to M5. The table below keeps each finding, its
fix and the run that covers it. A finding whose fix is not yet in the design
says so.

2. Findings
===========

The severity is that of the failing case before its fix. Unless a result
says otherwise, it comes from the sign-off run of `signoff run
signoff/gamutbias.toml` recorded in the README, on the extracted PTAT core
with the other blocks as schematics; its figures are listed run by run in
Figures of the last sign-off run. Results of earlier netlists say so.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 16 16

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Result
   * - R1
     - pnp base current: the unit and the eight run at different current densities, so their beta differ and dVBE gains UT ln(alpha1/alpha8), about 0.4 % of ratio error at -40 C.
     - serious
     - A base resistor in the unit's base net and a separate one in the eight's common base net, 0.8 R1/ln 8 each, the value that left the least ratio error at the three corners.
     - ptat_ratio at every corner.
     - First cut, ptat_ratio at tt with no mismatch: without base resistors +0.21 % at -40 C and -0.16 % at 85 C, with R1/ln 8 -0.18 % and +0.04 % (over-corrected). Sign-off run: see S2.
   * - R2
     - Weak-inversion mirror mismatch moves as 1/T and is outside the calibration.
     - serious
     - Every precision copy (A, B, vptat, I_P, I_N) is W/L 80/10 on pg with 3 Mohm of res_high_po degeneration in two 527 um2 segments; the bias outputs take the undegenerated gate pgb.
     - ptat_ratio with 6 mismatch samples at each corner.
     - See S2.
   * - R3
     - Offset spread exceeds the 6-bit trim range with lvt inputs.
     - serious
     - nfet_01v8 input pair, two devices of W/L 20/20 in series a side, with lifted pnp bases; a trim step of 32.6 uV (slow_cold) to 46.4 uV (fast_hot) in the nominal runs; two cycles for the last two decisions.
     - offset_before_cal and offset_after_cal with mismatch at every corner, trim code printed.
     - wake, nominal and 6 samples a corner: offset before calibration 27.5 to 438 uV, after 0.03 to 31.2 uV against 400 uV; codes 31 to 44.
   * - R4
     - A code held from 27 C leaves a residue at other temperatures, because the trim step scales with T and the offset does not.
     - serious
     - The DAC's root is flat in temperature (L3), ptat_ratio prints error_held_pct with the 27 C code forced at -40 and 85 C, and error_pct takes the worse case.
     - ptat_ratio's error_held_pct.
     - See S2.
   * - R5
     - A supply ramp with en high calibrates a dead core.
     - serious
     - ptat_core gives ready; the controller is reset while en or ready is low.
     - startup's en step, 10 us and 1 ms ramps with the controller; the logic bench's reset cases.
     - startup: worst 89.8 us (slow_cold, en step); the ramp codes are within one of the en-step code at every corner (30, 31, 30 at slow_cold), and ready precedes done.
   * - R6
     - Benches pass on a dead core.
     - serious
     - Every analog bench checks vptat against 2 (kT/q) ln 8 within 30 % and prints a failing figure otherwise; startup measures against the settled current.
     - The planted fault no_startup_kick, which disables the start-up branch in the schematic and the drawing alike, against function_typical.
     - Under the fault the wake-up at tt never reaches done (function error 100 %, vptat 0.01 mV); without it the row is met.
   * - R7
     - A Miller OTA behind an undegenerated loop cannot be stable, and PSRR caps near 31 dB.
     - serious
     - Degenerated mirror (loop gain about 0.16 A_OTA); PMOS common-source second stage with a nulling resistor and a 7 pF MIM; C_hold from pg to vdd; B on the non-inverting input.
     - loop_phase_margin and psrr_1k at every corner; core_phase_margin on the core alone.
     - loop_stability: 64.0 deg worst (fast_hot), 68.1 deg at slow_cold; core_loop 65.9 to 69.9 deg; psrr_1k 49.4 dB worst (slow_cold).
   * - R8
     - The summing equation ignored the tap voltage.
     - moderate
     - Taps placed from the loaded equation I_div = (V_CT - I h)/(R_top + h) with V_CT simulated under its R_top load.
     - model_agreement at all 16 codes.
     - Not run: the model is not built. The taps come from the loaded equation (the code table generator).
   * - R9
     - Uniform code steps leave the 0.5 % shunt row thin at the corners.
     - moderate
     - Non-uniform table, 0.0075 %/C apart from 0.28 to 0.32 %/C.
     - shunt_ratio_error at every corner.
     - Not run: the model is not built.
   * - R10
     - CI time rests on an unmeasured wake cost.
     - moderate
     - ptat_ratio reads vptat 30 us after done and stops at 1 ms, and its held-code runs skip the search and stop at 0.5 ms. CI's time and CPU are recorded in the README.
     - The CI run's time.
     - The last two clean-clone CI runs took 69.8 and 71.5 minutes on 8 cores and 404 and 429 CPU-minutes (82.5 minutes and 426 CPU-minutes in an earlier one), against a budget of 150 CPU-minutes (listed as open); the sign-off's wake deck at tt, run again by hand, takes 69 s of CPU alone on the extracted core.
   * - R11
     - V_REF's nominal and V_CT depend on open choices (DTMOST length, R_P).
     - moderate
     - Minimum-length DTMOST, W 3 um; R_P scaled so that the 0.30 %/C code gives 112 mV at tt.
     - function_typical.
     - wake at tt: V_REF 111.4 mV, function error 0.51 % against 2 %.
   * - R12
     - Smaller points of the sequence: mid-cycle strobe, power-up in any state, pfet pair well, sampling step.
     - low
     - Strobe in the second half of the last cycle of each test; Icarus reset test from an unknown state; an nfet pair is used, so no well question arises.
     - logic_bench and logic_reset.
     - logic_bench: 8767 checks, 0 failures; logic_reset: 0 unknown outputs.
   * - S1
     - A 20 ms supply ramp with en high lets ready rise while the amplifier is railed, so the code is found on an unregulated core and kept.
     - serious
     - ready also requires the start-up kick to have ended and pg to stand above a reference, so that the second stage's sink has headroom: in the first cut the base-lift node, in the rework vptat, which sits below the starved amplifier's pg floor at slow_cold; ready is then latched (L6).
     - The project's row slow_ramp_code (bench slow_ramp) at slow_cold.
     - Not met on the reworked core: ready rises at vdd = 1.41 V with the amplifier starved and the code ends at 0 against 31 for the en step (Design failures, entry 49); listed as open. The first cut, comparing pg with its base-lift node, gave code 30 against 31 with ready at 1.61 V. A comparator of the first stage's headroom (d1 against tail) in the set path met the row on the schematic (code 30 against 31, `signoff sim` of slow_ramp at slow_cold); it had been added to the 4:32 array of S2's attempt and was taken out with it (attempt record Trim code under a 20 ms supply ramp at slow_cold, attempt 3).
   * - S2
     - The V_PTAT row recalibrates at every temperature and hides the drift of a running macro.
     - serious
     - error_pct is the worse of the recalibrated case and the 27 C code held at -40 and 85 C, so the locked row judges both, and the trim DAC's root is flat in temperature (L3).
     - ptat_ratio at every corner with 6 samples.
     - Not met: error_pct 0.128 to 0.357 % over 18 samples, three above 0.3 % (tt sample 4 0.357 %, fast_hot sample 2 0.350 %, slow_cold sample 2 0.347 %), each from one step of residue between two temperatures in the recalibrated case; the held case reads 0.128 to 0.270 % (Design failures, entry 50). Listed as open. The first cut, on its schematic, read 0.282 % worst. The mismatch term is the kit's XTI mismatch of the pnps (Design failures, entry 52); a 4:32 array met the row on the extracted core at the three corners (0.198 % worst, `signoff sim` of ptat_ratio at each corner) but slowed the start-up at slow_cold to about 150 us and was not kept (attempt record V_PTAT ratio over temperature, attempt 1).
   * - S3
     - Calibration decision noise is missing from the budget.
     - moderate
     - Counted in error_pct by simulation (C4).
     - ptat_ratio at every corner with 6 samples.
     - .noise gives 90.5 to 129.4 nV/sqrt(Hz) input-referred at 1 kHz from -40 to 85 C over the 18 samples, about 20 uV rms for a one-cycle decision; it is counted in error_pct (S2).
   * - L1
     - The calibration lands off the null: in 5 of 21 wake-ups of the first cut the offset after calibration was worse than before, each ending on code 31.
     - serious
     - Two causes were found: the M-2M carry (C1), and the search itself, which keeps the highest code that tests low and so leaves the residue between zero and one step. Half a step is steered from o1 to d1 during TEST, so the search ends on the nearest code. On the drawn core, the charge of the TEST switches and of switching lines coupled into d1 first put the codes 3 to 15 steps low (Design failures, entries 43 and 45); minimum switches and spacing in the drawing removed it. The wake bench prints the residue and the closed-loop 31 to 32 step of every run.
     - wake at every corner with 6 samples (residue_uv, residue_lsb, step_31_32_uv).
     - Residue -27.5 to +31.2 uV over 21 runs, -0.81 to +0.61 of the local step; first cut +7 to +82 uV, up to 1.75 steps.
   * - L2
     - Decision noise of 19.7 uV rms a one-cycle decision (0.43 LSB) eats the V_PTAT margin.
     - serious
     - Counted in error_pct (C4); the found code's boundary is re-tested with a three-cycle test (C2).
     - ptat_ratio at every corner with 6 samples.
     - See S2 and S3.
   * - L3
     - A held code drifts: the PTAT trim against a flat offset gave error_held_pct 0.282 % in the first cut.
     - serious
     - The DAC's root diode is fed by the pnp base currents, which fall with temperature, and a copy of the first stage's load current; in transient operating points of the schematic at codes 16 and 48 (design runs outside the sign-off) the input-referred LSB stayed within 1.5 % at tt and fast_hot and 4 % at slow_cold from -40 to 85 C, against 22 % for a PTAT root.
     - ptat_ratio (error_pct, error_recal_pct, error_held_pct).
     - See S2. At tt with no mismatch the code found was 31 at all five temperatures.
   * - L4
     - Supply current has 8 % margin (1.846 uA against 2 uA).
     - moderate
     - The base currents lift vbase through the root diode (no base-lift copy), the OTA-bias copy draws a quarter of I_core, bias_dist's copy half with a 1:1 re-mirror, and a third-current copy senses start-up.
     - wake at tt (idd_ua).
     - 1.631 uA at tt (1.609 to 1.644 uA over its 6 samples) against the 1.7 uA target.
   * - L5
     - Start-up has 13 % margin (130 us against 150 us at slow_cold on the 10 us ramp).
     - moderate
     - nbias is fed directly, the sense and OTA-bias copies are small enough to follow pg within 1 us, o1 is tied to d1 while the kick lasts, and vbase is lifted during and after the kick. The kick still releases before the amplifier's 7 pF inputs are charged, so vptat overshoots to about 2.2 times final for 10 us at -40 C (design runs of the wake deck at tt and slow_cold at -40 C on the schematic core); two pre-charges of the inputs that were tried stopped the core (Design failures, entry 44).
     - startup at every corner.
     - 89.8 us worst (slow_cold, en step), 83.2 us on the 10 us ramp, against the 110 us target.
   * - L6
     - The search's own transients can reset the controller through ready.
     - serious
     - ready is latched: set on core current and regulation, cleared only by en or a loss of core current. The wake bench counts ready's falls with en high and fails the run on any.
     - wake at every corner with 6 samples (ready_falls); the crossed corners.
     - No fall in the 21 wake-ups of the sign-off run, nor in the nine of the crossed corners.
   * - C1
     - The M-2M ladder's 31 to 32 step is about 2 LSB at 1 sigma.
     - serious
     - Binary-weighted units of W/L 2.5/8, each its own device, drawn in common centroid (about 0.2 LSB at 1 sigma); lumping a bit into one wide device had put 0.6 LSB of systematic error at the carry.
     - wake at every corner with 6 samples (step_31_32_uv).
     - 21.3 to 52.1 uV, positive in all 21 runs; the smallest, at slow_cold sample 6, is 0.65 of that corner's nominal step of 32.6 uV. First cut -117 to +123 uV.
   * - C2
     - Early bits decide a quarter of the code boundaries, 31|32 by bit 5.
     - serious
     - The controller re-tests the found code's other boundary (code + 1 when odd, the code itself when even) in a three-cycle test and moves one code when it disagrees; the logic bench plants a wrong first decision and checks that 31 and 32 are mended.
     - logic_bench.
     - 8767 checks, no failure.
   * - C3
     - The wake has two spare cycles, and the noise line had no budget.
     - serious
     - The re-test costs four cycles. The comparator is strobed once, in the last cycle of each test.
     - wake at every corner.
     - Enable to done 882.6 us (tt, fast_hot) and 913.2 us (slow_cold) against 1000 us.
   * - C4
     - Both ways of counting the noise were wrong.
     - serious
     - ptat_ratio sizes the amplifier's input noise from .noise of the closed loop at each temperature, at an operating point started from the settled transient, and adds it in its own copy of the netlist as a seeded Gaussian source in series with the amplifier's inp side, live only while cal is high, a sample every 5 us. Each calibration takes the sequence from another point.
     - ptat_ratio at every corner with 6 samples.
     - See S2 and S3.
   * - C5
     - The supply table was 0.5 uA below the netlist.
     - moderate
     - The branch currents were read from operating points and the supply from the wake's transient.
     - wake at tt (idd_ua).
     - See L4.
   * - X1
     - Crossed corners: ss at 1.7 V and 85 C; ff at 1.7 V and -40 and 85 C; passives high and low at tt, low at ss, high at ff.
     - moderate
     - `make crossed` runs loop_stability, startup, compliance, psrr and wake once at nine crossings, outside CI (gamutbias at crossed corners).
     - make crossed.
     - Extracted core: every row met at every crossing except the supply rejection at 10 kHz (stretch goal, 22.2 to 26.9 dB) and the supply current away from typical passives and temperature (up to 2.23 uA, binding nothing); every code 31, residues -0.80 to +0.08 steps, no fall of ready. At ff, 1.7 V, -40 C the startup bench first printed no figure, because the TEST entry dips vptat inside its 1 % window; with the window ending 1 us before the loop opens it prints 99.5 us (run again alone at that corner). The first cut's 152 us misses at ff, 1.7 V, -40 C and tt with passives high are now 99.5 and 80.4 us.
   * - D1
     - The 3x3 pnp pair cannot meet the V_PTAT row: tt sample 4 reads 0.357 %, and two more samples exceed 0.3 %, because the kit's pnp card ties XTI to the IS mismatch.
     - serious
     - Not yet fixed. The fix is the 4:32 array that met the row in attempt 1 of the V_PTAT ratio record (0.198 % worst), with a ring of dummy units and the budget line of M1.
     - ptat_ratio at every corner with 6 samples.
     - ptat_ratio in the CI run of this tree, 3x3 core: 0.128 to 0.357 % (tt sample 4), three of 18 samples above 0.3 %; the row stays open.
   * - D2
     - The 4:32 array's start-up overshoots: vptat rang to 2.4 times its final value after the kick and reached 1 % of final at 150.6 us at slow_cold on the extraction.
     - serious
     - Not yet fixed. The array is not in the design; the kick must be sized for its capacitance before it is.
     - startup at every corner, on the 4:32 array once drawn.
     - The 3x3 core of this run: start-up at most 89.8 us (slow_cold) against 150 us.
   * - D3
     - A single time point of ready at 0 V on the 4:32 extraction (61.6 us at tt sample 3) with the latch's set and clear inputs still.
     - moderate
     - Not yet fixed. The cause is to be named from the latch's internal nodes before the 4:32 array returns (design failure 55).
     - wake at every corner with 6 samples (ready_falls).
     - The 3x3 core of this run: no fall of ready in any of the 21 wake-ups.
   * - D4
     - TEST entry dips vptat by about 5 % for 0.2 us at ff, 1.7 V, -40 C, and the residues at cold corners lean negative (-0.77 to -0.81 of the 31 to 32 step).
     - moderate
     - Not yet fixed. The coupling path is to be found in the extracted netlist and respaced or shielded.
     - wake at every corner with 6 samples (residues); the crossed corners.
     - Residues over the 21 wake-ups of the CI run of this tree: -0.81 to +0.61 of the local step, mean -0.12. The coupling path was not looked for.
   * - D5
     - The slow supply ramp starts the calibration on a starved amplifier: slow_ramp at slow_cold ends on code 0 against 31, because ready rises at 1.41 V.
     - serious
     - Not yet fixed. The first-stage headroom detector of the slow-ramp record's third attempt goes into ready's set path, drawn on the new core.
     - slow_ramp at slow_cold (slow_ramp_code).
     - slow_ramp at slow_cold in the CI run of this tree: code 0 against 31 (code_error_lsb 31); the row stays open.
   * - D6
     - CI's cost sits in two benches: ptat_ratio took about 133 of 200 CPU-minutes, and the 20 ms ramp of slow_ramp ran 13.4 minutes alone as the run's last job.
     - moderate
     - Not yet fixed. The held-code readings are to come from a forced code at a settled operating point, and the ramp bench is to be made cheaper without changing what it shows.
     - The clean-clone CI run recorded in the README.
     - CI run of this tree: 84.1 minutes and 469 CPU-minutes on 8 cores. Its ptat_ratio runs spanned 347 run-minutes and its wake runs 62, and the single slow_ramp run took 18.5 minutes.
   * - M1
     - 2:16 is no fallback, and 4:32 needs its budget line: sigma of the ratio error from the pnp pair at -40 C is 0.139 % (1:8), 0.098 % (2:16) and 0.070 % (4:32), and 2:16 leaves 0.29 % by a root sum of squares.
     - serious
     - The plan's V_PTAT budget has a pnp line, and the array is 4:32 only; the residue line is to be read on it. Not yet in the design (see D1).
     - ptat_ratio at every corner with 6 samples, on the 4:32 array once drawn.
     - Not yet run on the 4:32 array in the sign-off.
   * - M2
     - The 1 ms row no longer leaves room for a 150 us start-up: done comes 28 periods after the first clock edge that sees ready, so a ready after 119.7 us misses the row.
     - serious
     - Not yet fixed. The SYNC state, which repeats the two-flop release, is to go once the loop is shown settled at the first TEST without it.
     - wake at every corner with 6 samples (ready_us); logic_bench.
     - The 3x3 core of this run: enable to done 882.6 to 913.2 us and ready 20.1 to 40.1 us at every corner and sample (wake, ready_us and core_ready_us).
   * - M3
     - The model can fit and compare a false operating point: a DC sweep over temperature at tt on the extracted core, started near the closed loop at -40 C, left the loop from -20 C on (vptat 51 to 62 mV against about 100 mV, inputs up to 18 mV apart).
     - serious
     - The model testbench solves no operating point from scratch. Each of its 12 temperatures is one transient from en rising that settles the loop at code 3 and then holds every code in turn; a reading is refused when the amplifier's inputs are more than 0.1 mV apart, the kick is on, vptat is more than 0.5 % off the settled value, or V_REF is still moving. A seeded operating point did converge to a false point once (fast_hot, -40 C, code 15, design failure 58), which led to this method. The unit tests plant the review's false point in a run's table and show that it is refused.
     - model at every corner; unit tests (test_model.tcl, doubts-false and doubts-false-planted).
     - model in the CI run of this tree: no reading refused at any corner, and the model agreed with the transistors within 0.018 % (tt), 0.024 % (slow_cold) and 0.021 % (fast_hot); the model fault (code 3 wired to the N ladder) read 6.6 to 7.6 % and failed the row. The unit tests pass.
   * - M4
     - The lambda fit's grid and the code table's low end: a 5 C grid from -40 C has no 27 C point, and the two lowest P codes are 0.0175 %/C apart, so a 0.259 %/C shunt reads 0.71 % at -40 C.
     - moderate
     - The fit interpolates V_REF to 27 C by a quadratic through the three nearest rows when the table has no 27 C row, and its unit tests compare a table with and without that row. The model's table is in steps of 1 C with 27 C in it. The datasheet gives the worst error midway between neighbouring codes for every part of the span.
     - model at every corner; unit tests (test_lambda_fit.tcl, fit-no-27); the datasheet's section on choosing a code.
     - Shunt ratio error at the best code (code 3 at every corner) 0.018, 0.052 and 0.062 %. Midway between neighbouring codes: up to 0.71 % between codes 7, 6 and 5 and up to 0.54 % between codes 0 and 8, 0.46 % or less elsewhere (datasheet, section 4.1).
   * - M5
     - 150 CPU-minutes cannot hold with the model and a larger array: CI took 200 to 429 CPU-minutes by machine.
     - moderate
     - The model's transistor side is 12 transients of 570 us, about 4.7 CPU-minutes a corner. The rest of the fix (ptat_ratio's held readings) is not yet made (see D6).
     - The clean-clone CI run recorded in the README.
     - CI run of this tree: 84.1 minutes and 469 CPU-minutes on 8 cores, against 150 CPU-minutes; the model's runs at the three corners spanned 19.5 run-minutes, and its planted fault, run again at the three corners, 7.8 minutes. The budget stays open.
