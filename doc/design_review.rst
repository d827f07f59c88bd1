=========================================
gamutbias design review
=========================================

1. Scope
========

The plan of the macro was reviewed before design work by reviewers who had
only the specification and the plan. They worked concrete cases through it
(headroom, range, stability and start-up at the worst corner, the logic's
sequences, the CPU time of the longest run) and reported the faults they
could show. A second reading of the plan added three cases (S1 to S3). The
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
     - wake at tt takes 27.3 s of CPU for 1.4 ms; the CI run's time is in the README.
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
     - Not fixed: the trim DAC is still fed a PTAT current. error_held_pct is printed but gates nothing.
     - ptat_ratio's error_held_pct.
     - ptat_ratio at tt, 6 samples: error_held_pct up to 0.262 %, within 0.02 % of the recalibrated figure; still open, see Fix.
   * - S3
     - Calibration decision noise is missing from the budget.
     - moderate
     - The input-stage tail is 600 nA, which halves the decision noise of a 300 nA tail. The noise is not yet in the budget or the reported error.
     - A .noise estimate, not yet run.
     - noise bench at tt (estimate from .noise, run by signoff sim): 109 nV/sqrt(Hz) input-referred at 1 kHz, about 19.7 uV rms a decision (0.43 LSB), 17.6 to 21.2 uV over the corners. Not yet in the budget.
