# V_PTAT ratio over temperature

The locked row holds V_PTAT/V_PTAT(27 C) within 0.3 % of T/300.15 K from
-40 to 85 C, after calibration and with mismatch, judged on the worse of a
recalibration at each temperature and the 27 C code held. On the drawn 3x3
core it read 0.128 to 0.357 % over 18 samples. On the drawn 4:32 core of
attempt 2 it reads 0.066 to 0.254 %, and the row is met.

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

## Attempt 2: 4:32 in a ring of dummies, with its start-up mended

The array of attempt 1 was drawn again inside a ring of 34 dummy units,
five rows of fourteen, each dummy's emitter, base and collector tied by a
met1 strap at the top of the unit. The base resistors stay at 1.07 R1/ln 8.
What had slowed attempt 1 was mended in the same core:

- the kick: five source segments on the sense copy and a pull-down on pg of
  W/L 0.5/4 (Design failures, entry 62);
- ready: the first-stage headroom comparator in its set path (slow-ramp
  record, attempt 4), with a fourfold comparator bias (entry 63), and gate
  capacitors on the latch's nodes against the single-point flip (entry 61);
- the controller's SYNC state removed, which moves done two periods earlier.

Results, extracted core:

- Clean CI run of commit affa86f: 0.359 % at slow_cold sample 6, the
  27 C code two steps off the others, and the supply rejection's operating
  point failed at fast_hot (Design failures, entries 64 and 65). vstr and
  vptat were then kept clear of the TEST lines, and the supply rejection
  bench took its operating point from a settled transient.
- Clean CI run of commit 5d60fe5, stopped after the ratio bench: 0.471 % at
  fast_hot sample 4, the -10 C code four steps off, from the calibration
  comparator's latch flipping inside one time step (entry 67). Its latch
  nodes were given gate capacitors.
- Clean CI run of commit 8e04888 (`signoff run`, recorded in the README):
  0.066 to 0.254 % over the 18 samples, worst at slow_cold sample 5 with
  the 27 C code held (0.189 % recalibrated); recalibrated at most 0.235 %
  (tt sample 5), held at most 0.254 %. The row is met; the worst figure is
  above the 0.24 % that leaves a fifth of margin. Start-up 86.4 us worst,
  ready 13.1 to 50.9 us after en over the 21 wake-ups, enable to done 821.6
  to 852.1 us, no fall of ready, slow_ramp code 30 against 30.
- ptat_core.toml in the same run: DRC, LVS, core_phase_margin 66.2 to
  69.6 deg, the layout fault caught; area 266,140 um2.

The mismatch draws of a sample depend on the order of the devices in the
netlist, so each redrawing gives each sample another draw; the 18 samples
are six draws, shared by the three corners.

