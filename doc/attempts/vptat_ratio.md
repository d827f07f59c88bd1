# V_PTAT ratio over temperature

The locked row holds V_PTAT/V_PTAT(27 C) within 0.3 % of T/300.15 K from
-40 to 85 C, after calibration and with mismatch, judged on the worse of a
recalibration at each temperature and the 27 C code held. On the drawn 3x3
core it reads 0.128 to 0.357 % over 18 samples, and the row is open.

## Where the error comes from

The clean CI run of the drawn 3x3 core was read run by run. With the code
held, the error grows linearly from one end of the range to the other and
its sign differs from sample to sample. The recalibrated case adds up to one
step of residue between two temperatures, about 0.09 %.

The mismatch term was traced in .op sweeps of the core alone (schematic,
trim interpolated to a zero input offset at each temperature, 12 mismatch
seeds at tt). With the kit's pnp mismatch switched off the error stayed
within 0.09 % (a systematic +0.04 to +0.09 % at -40 C); with it on it
reached 0.25 %. Switching off only the IS term of the pnp mismatch removed
it, and switching off only the BF term did not. The kit moves XTI together
with IS (XTI = 5 (1 + mm_is) for the 3.4 um device), so the unit and the
eight differ in the temperature exponent of their saturation currents and
delta-VBE gains VT dXTI ln(T/T0), which bends V_PTAT against temperature and
which no offset trim can see.

## Attempt 1: four units a side (4:32)

The pair was redrawn as 4:32 in three rows of twelve, four 3x3 blocks each
with a unit of A at its centre, which halves the spread of dXTI. At a
quarter of the current density the 0.8 R1/ln 8 base resistors left +0.22 %
at -40 C, so they were retuned to 1.07 R1/ln 8 (0.07 % or less at tt,
slow_cold and fast_hot in the same .op sweeps without mismatch).

Results, extracted core:

- ptat_ratio by `signoff sim signoff/gamutbias.toml ptat_ratio` at each
  corner, 6 samples each: worst 0.189 % at tt, 0.198 % at slow_cold and
  0.189 % at fast_hot, recalibrated and held. The row was met.
- ptat_core.toml: DRC, LVS and core_phase_margin passed (65.6 to 69.2 deg).
- startup at slow_cold: vptat rang up to 0.2 V (2.4 times its final value)
  after the kick, and the bench's reading of the en-step record is 150.6 us
  against the 150 us limit (the run was stopped before its ramp cases); the
  3x3 core reads 89.8 us. With the 4:32 array as a schematic the same
  bench printed 126.1 us, so the slower start-up comes from the array
  itself and the drawing adds to it.
- wake in a clean CI run: at tt sample 3 ready read 0 V at a single time
  point, 61.6 us, and 1.8 V on either side, with the latch's set and clear
  inputs still, which the bench counts as a fall. The CI run was stopped
  there. The same deck, run again from its folder with the stop time cut
  from 1.5 ms to 100 us (and so another time grid), showed no fall, so the
  fall belongs to the time points the simulator chose and not to the
  circuit.

In the same .op sweeps (core alone, schematic, 12 seeds at tt), a 2:16
array with base resistors of 0.93 R1/ln 8 read up to 0.20 %, against
0.25 % for the 3x3 array and 0.18 % for 4:32, before any residue.

The 4:32 array was not kept. A second attempt must bring the start-up back
under the row's limit with the larger array's capacitance (for example with
a start-up kick retuned for it, or 2:16, which cuts the spread of dXTI by
0.71), and make the wake's simulation of the ready latch proof against a
single time point's jump to its other state.
