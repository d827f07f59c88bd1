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
     - nfet_01v8 input pair, two devices of W/L 20/20 in series a side, with lifted pnp bases; a trim step of about 38 to 51 uV; three cycles for the last two decisions.
     - offset_before_cal and offset_after_cal with mismatch at every corner, trim code printed.
     - wake, nominal and 6 samples a corner: offset before calibration 3.9 to 880 uV, after 0.009 to 26.6 uV against 400 uV; codes 9 to 36; trim step 37.7 uV (slow_cold) to 50.9 uV (fast_hot) in the nominal runs.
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
     - startup: worst 86.4 us (fast_hot, 10 us ramp); the ramp codes are within one of the en-step code at every corner (30, 30, 30 at slow_cold), and ready precedes done.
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
     - loop_stability: 64.4 deg worst (fast_hot), 67.8 deg at slow_cold; core_loop 66.2 to 69.6 deg; psrr_1k 51.2 dB worst (slow_cold).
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
     - The last clean-clone CI run recorded in the README (commit 9bb8024) took 22.0 minutes on 8 cores and 119 CPU-minutes alone on the machine, and one of the same circuits an hour before 17.6 minutes and 97 CPU-minutes; at the speed of the run of commit fdf2253 (31.4 minutes, 176 CPU-minutes) 150 to 175 CPU-minutes, against the budget of 150 (listed as open). Earlier runs of the 3x3 core took 69.8 to 84.1 minutes and 404 to 469 CPU-minutes.
   * - R11
     - V_REF's nominal and V_CT depend on open choices (DTMOST length, R_P).
     - moderate
     - Minimum-length DTMOST, W 3 um; R_P scaled so that the 0.30 %/C code gives 112 mV at tt.
     - function_typical.
     - wake at tt: V_REF 111.2 mV, function error 0.70 % against 2 %.
   * - R12
     - Smaller points of the sequence: mid-cycle strobe, power-up in any state, pfet pair well, sampling step.
     - low
     - Strobe in the second half of the last cycle of each test; Icarus reset test from an unknown state; an nfet pair is used, so no well question arises.
     - logic_bench and logic_reset.
     - logic_bench: 12433 checks, 0 failures; logic_reset: 0 unknown outputs.
   * - S1
     - A 20 ms supply ramp with en high lets ready rise while the amplifier is railed, so the code is found on an unregulated core and kept.
     - serious
     - ready also requires the start-up kick to have ended, pg to stand above vptat, and the first stage to have headroom: a pfet pair with gates on d1 and tail pulls regulating low through a 40:1 nfet mirror until d1 stands about 0.1 V above tail (attempt record Trim code under a 20 ms supply ramp at slow_cold, attempts 3 and 4); ready is then latched (L6).
     - The project's row slow_ramp_code (bench slow_ramp) at slow_cold.
     - Met: code 30 under the ramp against 30 for the en step (0 LSB). On the reworked core without the headroom comparator ready had risen at vdd = 1.41 V with the amplifier starved and the code ended at 0 against 31 (Design failures, entry 49).
   * - S2
     - The V_PTAT row recalibrates at every temperature and hides the drift of a running macro.
     - serious
     - error_pct is the worse of the recalibrated case and the 27 C code held at -40 and 85 C, so the locked row judges both, and the trim DAC's root is flat in temperature (L3).
     - ptat_ratio at every corner with 6 samples.
     - Met: error_pct 0.076 to 0.254 % over 18 samples, worst at slow_cold sample 5 with the 27 C code held (recalibrated at most 0.189 %, slow_cold sample 5), above the 0.24 % aim that would leave a fifth of margin. The mismatch term is the kit's XTI mismatch of the pnps (Design failures, entry 52), halved by the 4:32 array (D1). The 3x3 core read up to 0.357 %.
   * - S3
     - Calibration decision noise is missing from the budget.
     - moderate
     - Counted in error_pct by simulation (C4).
     - ptat_ratio at every corner with 6 samples.
     - .noise gives 90.0 to 130.2 nV/sqrt(Hz) input-referred at 1 kHz from -40 to 85 C over the 18 samples, about 20 uV rms for a one-cycle decision; it is counted in error_pct (S2).
   * - L1
     - The calibration lands off the null: in 5 of 21 wake-ups of the first cut the offset after calibration was worse than before, each ending on code 31.
     - serious
     - Two causes were found: the M-2M carry (C1), and the search itself, which keeps the highest code that tests low and so leaves the residue between zero and one step. Half a step is steered from o1 to d1 during TEST, so the search ends on the nearest code. On the drawn core, the charge of the TEST switches and of switching lines coupled into d1 first put the codes 3 to 15 steps low (Design failures, entries 43 and 45); minimum switches and spacing in the drawing removed it. The wake bench prints the residue and the closed-loop 31 to 32 step of every run.
     - wake at every corner with 6 samples (residue_uv, residue_lsb, step_31_32_uv).
     - Residue -26.6 to +21.3 uV over 21 runs, -0.48 to +0.54 of the local step, mean +0.07. Two wrong decisions on a core still ringing from a test's kick are mended by second cycles of TRY(4) and TRY(3) (Design failures, entries 68 and 73): slow_cold sample 5 moved from 3.96 steps to -0.01, sample 1 from 1.44 to 0.47. First cut +7 to +82 uV, up to 1.75 steps.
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
     - 1.667 uA at tt (1.659 to 1.679 uA over its 6 samples) against the 1.7 uA target.
   * - L5
     - Start-up has 13 % margin (130 us against 150 us at slow_cold on the 10 us ramp).
     - moderate
     - nbias is fed directly, the sense and OTA-bias copies are small enough to follow pg within 1 us, o1 is tied to d1 while the kick lasts, and vbase is lifted during and after the kick. The kick still releases before the amplifier's 7 pF inputs are charged, so vptat overshoots to about 2.2 times final for 10 us at -40 C (design runs of the wake deck at tt and slow_cold at -40 C on the schematic core); two pre-charges of the inputs that were tried stopped the core (Design failures, entry 44).
     - startup at every corner.
     - 86.4 us worst (fast_hot, 10 us ramp), 85.6 us at slow_cold (en step), against the 110 us target.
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
     - 30.6 to 65.2 uV, positive in all 21 runs; the smallest, at slow_cold sample 2, is 0.81 of that corner's nominal step of 37.7 uV. First cut -117 to +123 uV.
   * - C2
     - Early bits decide a quarter of the code boundaries, 31|32 by bit 5.
     - serious
     - The controller re-tests the found code's other boundary (code + 1 when odd, the code itself when even) in a three-cycle test and moves one code when it disagrees; the logic bench plants a wrong first decision and checks that 31 and 32 are mended.
     - logic_bench.
     - 12433 checks, no failure.
   * - C3
     - The wake has two spare cycles, and the noise line had no budget.
     - serious
     - The re-test costs four cycles. The comparator is strobed once, in the last cycle of each test.
     - wake at every corner.
     - Enable to done 882.7 us (tt, fast_hot) and 913.2 us (slow_cold) against 1000 us.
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
     - Extracted core at commit 8e04888, before the second TRY cycles and the comparator's tail cut (not run again since): every binding row met at every crossing; the supply rejection at 10 kHz (stretch goal) reads 22.0 to 27.1 dB, and the supply current away from typical passives and temperature reaches 2.24 uA (binding nothing); start-up 137.4 us worst (ff, 1.9 V, passives high, 85 C) against 150 us; every code 31 or 32, residues -0.61 to +0.29 steps, no fall of ready (record Gamutbias at crossed corners).
   * - D1
     - The 3x3 pnp pair cannot meet the V_PTAT row: tt sample 4 reads 0.357 %, and two more samples exceed 0.3 %, because the kit's pnp card ties XTI to the IS mismatch.
     - serious
     - The pair is 4:32, four 3x3 blocks in a row with a unit of A at each centre, inside a ring of 34 dummy units, with the base resistors retuned to 1.07 R1/ln 8 for the quarter current density (V_PTAT ratio record, second attempt).
     - ptat_ratio at every corner with 6 samples.
     - Met in the CI run of this tree: 0.076 to 0.254 % over the 18 samples (six draws), worst at slow_cold sample 5 with the code held (see S2). The first CI run of the 4:32 drawing read 0.359 % at slow_cold sample 6 and the second 0.471 % at fast_hot sample 4, both from wrong decisions of the search (Design failures, entries 64 and 67), and a later one 0.307 % at fast_hot sample 1 from a comparator tail that was not kept (entry 72); all were mended before this run.
   * - D2
     - The 4:32 array's start-up overshoots: vptat rang to 2.4 times its final value after the kick and reached 1 % of final at 150.6 us at slow_cold on the extraction.
     - serious
     - The sense copy has five source segments instead of six, so det ends the kick at a lower share of the core current, and the pull-down on pg is three W/L 0.5/4 nfets instead of 0.5/20, so the kick ends sooner (design failure 62). vptat still rises to about twice its final value during the release at slow_cold, because the kick and the o1 tie end on the same signal; the 1.2 times aim is not met.
     - startup at every corner; wake at every corner with 6 samples (core_ready_us).
     - Start-up 86.4 us worst at the three corners (85.6 us at slow_cold, en step) against the 110 us target; ready 39.6 to 50.9 us after en at slow_cold over its 7 wake-ups; at the crossings up to 137.4 us (ff, passives high). The peak of vptat during the release was not measured in the sign-off run; design runs at slow_cold read about twice the final value, so the 1.2 times aim is not met.
   * - D3
     - A single time point of ready at 0 V on the 4:32 extraction (61.6 us at tt sample 3) with the latch's set and clear inputs still.
     - moderate
     - The same wake at tt sample 3 on the same extraction, run with the latch's nodes saved, showed the latch in its other stable state at the one point (held 0 V, held_b 1.8 V, set_b high, clear low), after a 2.4 us step, and the rising regulating set it again at the next. The flip moved a few fC on nodes of 2 to 5 fF, below ngspice's charge tolerance of 10 fC, so the truncation check let the point stand (design failure 61). A W/L 2/2 gate capacitor of about 35 fF now sits on each latch node; on that deck it removed the fall at 0.3 % more time points. The wake still fails a run on any fall of ready.
     - wake at every corner with 6 samples (ready_falls); the crossed corners.
     - No fall of ready in the 21 wake-ups of the sign-off run nor in the nine of the crossed corners. The calibration comparator's latch showed the same kind of flip (Design failures, entry 67) and got the same mend; a later flip during its 15 us hold, with ota_out running on to 1.4 V (tt sample 21 of the 30-draw spread, -40 C, entry 72), is mended by cutting the comparator's tail once its latch has decided. With the tail cut, the spread found one draw (tt sample 28) whose unfed latch settled with both outputs near 0.7 V and set cmp the wrong way, 0.99 % on the V_PTAT ratio; that is not yet mended and is listed as open.
   * - D4
     - TEST entry dips vptat by about 5 % for 0.2 us at ff, 1.7 V, -40 C, and the residues at cold corners lean negative (-0.77 to -0.81 of the 31 to 32 step).
     - moderate
     - The coupling was found in the extraction (Design failures, entry 64): a cc_en track beside vstr (12.3 fF) pulled the core-current sense node 81 mV down on entering TEST, and vstr took vptat down through 13.4 fF (5.2 % in 2.4 ns at tt sample 1, design run of the ratio deck). vstr and vptat are now quiet nets, kept 10 um from every switching line; on the same deck vptat then dipped by 1.6 mV through nb, which the input switches move, and recovered within 200 ns, and ota_out was 0.3 mV off 1 us into TEST (5.4 mV before). The wakes that still ended far from their boundary (slow_cold samples 5 and 1) had decided on a core still ringing from the kick of a test far from the null (entries 68 and 73); TRY(4) and TRY(3) now last two cycles.
     - wake at every corner with 6 samples (residues); the crossed corners.
     - Residues over the 21 wake runs of the clean CI run at commit 47cba3c: -0.48 to +0.54 of the local step, mean +0.07, within the aim of 0.2; slow_cold sample 5 now ends on code 20, -0.012 step from its boundary (3.96 steps before), and sample 1 on code 9 (+0.47, 1.44 before); the other 19 runs kept their codes and residues. Enable to done grew by two clock periods, to 882.7 to 913.2 us.
   * - D5
     - The slow supply ramp starts the calibration on a starved amplifier: slow_ramp at slow_cold ends on code 0 against 31, because ready rises at 1.41 V.
     - serious
     - The first-stage headroom comparator of the slow-ramp record's third attempt is in ready's set path and drawn: a pfet pair with gates on d1 and tail into a 40:1 nfet mirror pulls regulating low until d1 stands about 0.1 V above tail. Its bias was raised fourfold so that it does not hold ready back (design failure 63).
     - slow_ramp at slow_cold (slow_ramp_code).
     - Met: slow_ramp at slow_cold ends on code 30 against 30 for the en step (0 LSB).
   * - D6
     - CI's cost sits in two benches: ptat_ratio took about 133 of 200 CPU-minutes, and the 20 ms ramp of slow_ramp ran 13.4 minutes alone as the run's last job.
     - moderate
     - The runs of ptat_ratio and slow_ramp read only vptat, the code and the supply, so the ADC's sampling switches are held closed in them (V_REF keeps its sampling capacitors), which removes two of the three edges of each half clock period. ptat_ratio's recalibrations end 31 us after done, except those at -40 and 85 C, which then hold the 27 C code and read it three periods later, in place of two held-code runs of their own (an operating point of the macro's deck left the co-simulated controller's outputs at 0 V, Design failures, entry 69); its settling transients for .noise start from the state settled at the previous temperature, and the first ramps the supply, because an operating point at the full supply had spent 12 s of CPU (entry 71). The start-up cases end one period after done. slow_ramp still runs to its end, so that a restart after done would show. No device left the drawing.
     - Each bench before and after on one netlist and controller with `signoff sim` and /usr/bin/time on the same machine: ptat_ratio at tt as two pairs of the old and new bench side by side, slow_ramp at slow_cold, startup at tt; ptat_ratio once more with reltol, abstol, vntol and chgtol halved; the clean-clone CI runs recorded in the README.
     - Clean-clone CI runs of this tree alone on the machine: 22.0 minutes and 119 CPU-minutes (commit 9bb8024), and 17.6 minutes and 97 CPU-minutes for the same circuits an hour before (47cba3c); the unchanged model testbench ran in 0.55 to 0.8 of its time in the run of commit fdf2253 (31.4 minutes, 176 CPU-minutes, with two clock periods less in every calibration), which puts the tree at 150 to 175 CPU-minutes at that speed. Bench by bench: ptat_ratio 149.0 against 293.7 and 164.8 against 324.5 CPU-s (0.51, against the aim of half), slow_ramp 420 against 958 (0.44), startup 148.6 against 198.0 (0.75). Figures: recalibrated error_pct and every code the same; held vptat within 0.5 ppm at tt and up to 21 ppm where the found code differs from the held one (0.01 % asked). The 150 CPU-minute budget stays open.
   * - M1
     - 2:16 is no fallback, and 4:32 needs its budget line: sigma of the ratio error from the pnp pair at -40 C is 0.139 % (1:8), 0.098 % (2:16) and 0.070 % (4:32), and 2:16 leaves 0.29 % by a root sum of squares.
     - serious
     - The plan's V_PTAT budget has a pnp line, and the array is 4:32. The residue line was read on it in the wake's step probe, and the trim step was kept: the residue stays within one step, and the budget leaves room without a seventh bit.
     - ptat_ratio at every corner with 6 samples; wake at every corner with 6 samples (residue_lsb, lsb_uv).
     - V_PTAT ratio met (S2, D1). The trim step on 4:32 is 43.2 uV at tt and 37.7 uV at slow_cold (38.8 and 32.6 uV on 3x3), about 0.10 % of the ratio a step, and the wakes' residues are within one step except slow_cold sample 5 (D4); no seventh bit.
   * - M2
     - The 1 ms row no longer leaves room for a 150 us start-up: done comes 28 periods after the first clock edge that sees ready, so a ready after 119.7 us misses the row.
     - serious
     - The SYNC state is gone, so done rises 26 periods after the first clock edge that sees en and ready (22 for codes 0 and 63); the logic bench checks that count in 64 wake-ups. Without it the loop had settled at the first TEST within 0.021 of a step (wake at slow_cold, no mismatch, extracted core, design run: the amplifier's input difference 0.8 uV from its settled value at the same code after done, against a 37.6 uV step).
     - wake at every corner with 6 samples (ready_us, core_ready_us); logic_bench; the crossed corners.
     - Enable to done 882.7 to 913.2 us over the 21 wake-ups against the 950 us target; ready 10.7 to 50.2 us after en; logic_bench 13008 checks, no failure.
   * - M3
     - The model can fit and compare a false operating point: a DC sweep over temperature at tt on the extracted core, started near the closed loop at -40 C, left the loop from -20 C on (vptat 51 to 62 mV against about 100 mV, inputs up to 18 mV apart).
     - serious
     - The model testbench solves no operating point from scratch. Each of its 12 temperatures is one transient from en rising that settles the loop at code 3 and then holds every code in turn; a reading is refused when the amplifier's inputs are more than 0.1 mV apart, the kick is on, vptat is more than 0.5 % off the settled value, or V_REF is still moving. A seeded operating point did converge to a false point once (fast_hot, -40 C, code 15, design failure 58), which led to this method. The unit tests plant the review's false point in a run's table and show that it is refused.
     - model at every corner; unit tests (test_model.tcl, doubts-false and doubts-false-planted).
     - model in the CI run of this tree: no reading refused at any corner, and the model agreed with the transistors within 0.028 % (tt), 0.039 % (slow_cold) and 0.031 % (fast_hot); the model fault (code 3 wired to the N ladder) read 6.6 to 7.7 % and failed the row. The unit tests pass.
   * - M4
     - The lambda fit's grid and the code table's low end: a 5 C grid from -40 C has no 27 C point, and the two lowest P codes are 0.0175 %/C apart, so a 0.259 %/C shunt reads 0.71 % at -40 C.
     - moderate
     - The fit interpolates V_REF to 27 C by a quadratic through the three nearest rows when the table has no 27 C row, and its unit tests compare a table with and without that row. The model's table is in steps of 1 C with 27 C in it. The datasheet gives the worst error midway between neighbouring codes for every part of the span.
     - model at every corner; unit tests (test_lambda_fit.tcl, fit-no-27); the datasheet's section on choosing a code.
     - Shunt ratio error at the best code (code 3 at every corner) 0.018, 0.052 and 0.062 %. Midway between neighbouring codes: up to 0.71 % between codes 7, 6 and 5 and up to 0.54 % between codes 0 and 8, 0.46 % or less elsewhere (datasheet, section 4.1).
   * - M5
     - 150 CPU-minutes cannot hold with the model and a larger array: CI took 200 to 429 CPU-minutes by machine.
     - moderate
     - The model's transistor side is 12 transients of 570 us, about 4.7 CPU-minutes a corner. ptat_ratio, slow_ramp and startup were cut as in D6.
     - The clean-clone CI run recorded in the README.
     - Clean-clone CI run at commit 9bb8024: 22.0 minutes and 119 CPU-minutes alone on 8 cores, against 150 CPU-minutes (97 CPU-minutes an hour before for the same circuits, 150 to 175 at the speed of an earlier run, D6); the model's runs at the three corners spanned 8 run-minutes and the planted faults took 5.0 minutes. The budget stays open.
