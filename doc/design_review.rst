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
review of the first cut added L1 to L6 and C1 to C5. The
table below keeps each finding, its fix and the run that covers it.

2. Findings
===========

The severity is that of the failing case before its fix. A result names the
run that produced it and says whether the netlist was the schematic.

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
     - R_B = R1/ln 8 in the unit's base net and a separate one in the eight's common base net.
     - ptat_ratio at every corner; the core with and without R_B at tt, recalibrated at each temperature.
     - ptat_ratio at tt, no mismatch, recalibrated at each temperature: without R_B +0.21 % at -40 C and -0.16 % at 85 C; with R_B = R1/ln 8 -0.18 % and +0.04 %, an over-correction; with 0.6 R1/ln 8, as built, 0.075 % worst (0.068 % slow_cold, 0.084 % fast_hot). Schematic.
   * - R2
     - Weak-inversion mirror mismatch moves as 1/T and is outside the calibration.
     - serious
     - Every precision copy (A, B, vptat, I_P, I_N) sits on pg with 0.3 V of res_high_po degeneration in 527 um2 segments; the bias outputs take the undegenerated gate pgb.
     - ptat_ratio with 6 mismatch samples at each corner.
     - ptat_ratio, 6 samples at each corner: worst 0.265 % (fast_hot sample 6) against 0.3 %. Schematic.
   * - R3
     - Offset spread exceeds the 6-bit trim range with lvt inputs.
     - serious
     - nfet_01v8 input pair W/L 40/20 with lifted pnp bases; LSB 46 uV at 27 C; two cycles for the last two decisions.
     - offset_after_cal and offset_before_cal with mismatch at every corner, trim code printed.
     - wake, nominal and 6 samples at each corner: offset before calibration 11 to 217 uV, after 5 to 82 uV against 400 uV; codes 22 to 34. Schematic.
   * - R4
     - A code held from 27 C leaves a residue at other temperatures, because the trim step scales with T and the offset does not.
     - serious, documented
     - The macro calibrates on every enable; ptat_ratio prints error_held_pct with the 27 C code forced at -40 and 85 C; the datasheet states when to recalibrate.
     - ptat_ratio's error_held_pct.
     - ptat_ratio error_held_pct, 6 samples a corner: worst 0.282 % with the 27 C code held at -40 and 85 C. Schematic.
   * - R5
     - A supply ramp with en high calibrates a dead core.
     - serious
     - ptat_core gives ready; the controller is reset while en or ready is low.
     - startup's en step, 10 us and 1 ms ramps with the controller; the logic bench's reset cases.
     - startup: worst 130.0 us (slow_cold, 10 us ramp); the ramp codes equal the en-step code at every corner, and ready precedes done. Schematic.
   * - R6
     - Benches pass on a dead core.
     - serious
     - Every analog bench checks vptat against 2 (kT/q) ln 8 within 30 % and prints a failing figure otherwise; startup measures against the settled current.
     - The planted fault that disables the start-up branch, against the startup row.
     - The planted fault no_startup_kick gives start_us = 1e6 at tt (the cores of the step and 10 us ramp cases stay dead); signoff's faults check passed, with the startup row failing under the fault and met without it.
   * - R7
     - A Miller OTA behind an undegenerated loop cannot be stable, and PSRR caps near 31 dB.
     - serious
     - Degenerated mirror (loop gain about 0.16 A_OTA); PMOS common-source second stage with a 1 Mohm nulling resistor and a 12 pF MIM; C_hold from pg to vdd; B on the non-inverting input.
     - loop_phase_margin and psrr_1k at every corner.
     - loop_stability: 80.0 deg at tt, 76.7 deg worst (fast_hot); psrr_1k 55.9 dB at tt, 53.8 dB worst (slow_cold). Schematic.
   * - R8
     - The summing equation ignored the tap voltage.
     - moderate
     - Taps placed from the loaded equation I_div = (V_CT - I h)/(R_top + h) with V_CT simulated under its R_top load.
     - model_agreement at all 16 codes.
     - Not run: the model is not built. The taps come from the loaded equation (model/code_table.tcl).
   * - R9
     - Uniform code steps leave the 0.5 % shunt row thin at the corners.
     - moderate
     - Non-uniform table, 0.0075 %/C apart from 0.28 to 0.32 %/C.
     - shunt_ratio_error at every corner.
     - Not run: the model is not built.
   * - R10
     - CI time rests on an unmeasured wake cost.
     - moderate
     - ptat_ratio's wakes stop 100 us after done; the wake's CPU time and CI's time are recorded in the README.
     - The CI run's time.
     - wake at tt takes about 52 s of CPU for 1.5 ms; the CPU time of CI is in the README.
   * - R11
     - V_REF's nominal and V_CT depend on open choices (DTMOST length, R_P).
     - moderate
     - Minimum-length DTMOST, W 3 um; R_P scaled so that the 0.30 %/C code gives 112 mV at tt.
     - function_typical.
     - wake at tt: V_REF 111.4 mV, function error 0.53 % against 2 %. Schematic.
   * - R12
     - Smaller points of the sequence: mid-cycle strobe, power-up in any state, pfet pair well, sampling step.
     - low
     - Strobe in the second half of the last TEST cycle; Icarus reset test from an unknown state; an nfet pair is used, so no well question arises.
     - logic_bench and logic_reset.
     - logic_bench: 6533 checks, 0 failures; logic_reset: 0 unknown outputs.
   * - S1
     - A 20 ms supply ramp with en high lets ready rise while the amplifier is railed, so the code is found on an unregulated core and kept.
     - serious
     - ready also requires pg above the base-lift node (a pfet-pair comparator), so the second stage's sink has headroom, and the start-up kick to have ended.
     - The project's row slow_ramp_code (bench slow_ramp) at slow_cold.
     - slow_ramp at slow_cold: code 30 against 31 for the en step (code 0 before the fix), ready at vdd = 1.61 V. Schematic.
   * - S2
     - The V_PTAT row recalibrates at every temperature and hides the drift of a running macro.
     - serious
     - error_pct is now the worse of the recalibrated case and the 27 C code held at -40 and 85 C, so the locked row judges both. The trim DAC of the sign-off netlist is still fed a PTAT current; the flat root is in the rework (L3).
     - ptat_ratio at every corner with 6 samples.
     - ptat_ratio, 6 samples a corner: error_pct worst 0.282 % (fast_hot sample 4, the held case), recalibrated worst 0.246 %. Schematic, with the decision noise of S3 counted.
   * - S3
     - Calibration decision noise is missing from the budget.
     - moderate
     - Counted in error_pct by simulation (C4).
     - ptat_ratio at every corner with 6 samples.
     - .noise gives 92 to 126 nV/sqrt(Hz) input-referred at 1 kHz from -40 to 85 C; with it, error_pct is met in every sample (S2). Schematic.
   * - L1
     - The calibration lands off the null: in 5 of 21 wake-ups the offset after calibration was worse than before, each ending on code 31.
     - serious
     - Not fixed in the sign-off netlist. Two causes were found in the rework: the M-2M carry (C1), and the search itself, which keeps the highest code that tests low and so leaves the residue between zero and one step. A half-step unit that sinks from d1 during TEST only centres it (doc/failures.md, entry 39). The wake bench now prints the residue and the closed-loop 31 to 32 step of every run.
     - wake at every corner with 6 samples (residue_uv, residue_lsb, step_31_32_uv).
     - Sign-off netlist: residue +7 to +82 uV over 21 runs, all positive, more than one mean step in four samples (up to 1.75). Rework, tt at -40 C, two samples: 2.5 and 19.6 uV. Schematic.
   * - L2
     - Decision noise of 19.7 uV rms a one-cycle decision (0.43 LSB) eats the V_PTAT margin.
     - serious
     - Counted in error_pct (C4). The longer integration of the found code's boundary (C2) is in the rework only.
     - ptat_ratio at every corner with 6 samples.
     - See S2 and S3.
   * - L3
     - A held code drifts: the PTAT trim against a flat offset gave error_held_pct 0.282 %.
     - serious
     - error_pct takes the held case (S2). The rework feeds the DAC's root diode with the pnp base currents, which fall with temperature, and a copy of the first stage's load current; the input-referred LSB then stays within 1.5 % at tt and fast_hot and 4 % at slow_cold from -40 to 85 C, against 22 % for the PTAT root.
     - ptat_ratio (error_pct, error_recal_pct, error_held_pct).
     - Sign-off netlist: held worst 0.282 %. Rework: LSB flatness from transient operating points at codes 16 and 48; the rework's ratio runs are not clean (entry 40).
   * - L4
     - Supply current has 8 % margin (1.846 uA against 2 uA).
     - moderate
     - Not in the sign-off netlist. In the rework the base currents lift vbase through the root diode (no base-lift copy), the OTA-bias copy draws a quarter of I_core, bias_dist's copy half with a 1:1 re-mirror, and a third-current copy senses start-up.
     - wake at tt (idd_ua).
     - Sign-off netlist 1.846 uA. Rework 1.64 to 1.67 uA in the operating point and the wake at tt.
   * - L5
     - Start-up has 13 % margin (130 us against 150 us at slow_cold on the 10 us ramp).
     - moderate
     - Not in the sign-off netlist. The rework feeds nbias directly, uses small sense and OTA-bias copies that follow pg within 1 us, ties o1 to d1 while the kick lasts, and lifts vbase during and after the kick.
     - startup at every corner.
     - Sign-off netlist 130.1 us (slow_cold, 10 us ramp). Rework, the analog blocks with static controls and no controller, at the three corners: 28 to 69 us after the ramp and 26 to 79 us after en; the rework's wake-up at tt and -40 C still overshoots to 184 %. Schematic.
   * - L6
     - The search's own transients can reset the controller through ready.
     - serious
     - The wake bench counts ready's falls with en high and fails the run on any. The rework latches ready (set on core current and regulation, cleared by en or core current only).
     - wake at every corner with 6 samples (ready_falls).
     - Sign-off netlist: no fall in 21 wake-ups. Rework: a 5 us solver step once flipped the latch during a start-up overshoot (entry 35).
   * - C1
     - The M-2M ladder's 31 to 32 step is about 2 LSB at 1 sigma.
     - serious
     - The rework uses binary-weighted units of W/L 2.5/8, each its own device (about 0.2 LSB at 1 sigma); lumping a bit into one wide device had put 0.6 LSB of systematic error at the carry.
     - wake at every corner with 6 samples (step_31_32_uv).
     - Sign-off netlist: -117 to +123 uV against about 46 uV nominal, non-monotonic in 13 of 18 samples. Rework, operating points at tt with codes 30 to 33 forced, no mismatch: 33.5 uV against 36.6 uV for the steps either side. Schematic.
   * - C2
     - Early bits decide a quarter of the code boundaries, 31|32 by bit 5.
     - serious
     - In the rework the controller re-tests the found code's other boundary (code + 1 when odd, the code itself when even) in a three-cycle TEST and moves one code when it disagrees; the logic bench plants a wrong first decision and checks that 31 and 32 are mended.
     - logic_bench.
     - Rework: 8767 checks, no failure. Not in the sign-off controller.
   * - C3
     - The wake has two spare cycles, and the noise line had no budget.
     - serious
     - The re-test costs four cycles; the rework's wake-up ends 883 us (tt) and 913 us (slow_cold) after en. The comparator is strobed once, in the last cycle of each TEST, in both controllers.
     - wake at every corner.
     - Sign-off netlist 791 us worst.
   * - C4
     - Both ways of counting the noise were wrong.
     - serious
     - ptat_ratio sizes the amplifier's input noise from .noise of the closed loop at each temperature (the operating point checked live) and adds it in its own copy of the netlist as a seeded Gaussian source in series with the amplifier's inp side, live only while cal is high, a sample every 5 us. Each calibration takes the sequence from another point.
     - ptat_ratio at every corner with 6 samples.
     - See S2 and S3.
   * - C5
     - The supply table was 0.5 uA below the netlist.
     - moderate
     - The rework's branch currents were read from operating points and its supply from the wake's transient.
     - wake at tt (idd_ua).
     - See L4.
   * - X1
     - Crossed corners: ss at 1.7 V and 85 C; ff at 1.7 V and -40 and 85 C; passives high and low at tt, low at ss, high at ff.
     - moderate
     - `make crossed` runs loop_stability, startup, compliance, psrr and wake once at nine crossings, outside CI (doc/crossed_corners.md).
     - make crossed.
     - Sign-off netlist: every row met except start-up on the 10 us ramp, 152.0 us at ff, 1.7 V, -40 C and 152.2 us at tt with passives high (listed in signoff/pending). Schematic.
