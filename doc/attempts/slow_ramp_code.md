# Trim code under a 20 ms supply ramp at slow_cold

The project's row slow_ramp_code holds the code found while the supply
creeps up over 20 ms with en high to within 1 LSB of the code found after an
en step, at slow_cold. It fails when ready rises before the loop amplifier
regulates, so that the search runs on a starved amplifier. It was open until
attempt 4, which meets it.

## Why it fails

At slow_cold the amplifier's pfet loads need about 1.07 V of gate drive, so
below about 1.55 V d1 and o1 sit on the tail node and the first stage has no
gain. In .op sweeps of the core alone at ss, -40 C (with the 4:32 pnp array
of the V_PTAT ratio's attempt 1, supply swept from 1.0 to 1.8 V, one
mismatch sample), pg rose above vptat from 1.26 V on, while
vptat reached 99 % of its final value only at 1.55 V. Over the same sweep
the input difference inp - inn fell from -15 mV at 1.45 V to -1 mV at
1.55 V, and the first stage's headroom d1 - tail rose from 9 mV at 1.45 V to
114 mV at 1.6 V and 213 mV at 1.7 V.

## Attempt 1: pg against the base-lift node (first cut)

The first cut's ready compared pg with its base-lift node at about 0.2 V.
Result (schematic, sign-off run of the first cut): ready at 1.61 V, code 30
against 31, 1 LSB, met. The reworked core removed the base-lift node.

## Attempt 2: pg against vptat (reworked core)

Result (extracted core, clean CI runs of the reworked core): ready at
1.41 V on a starved amplifier, code 0 against 31 (Design failures, entry 49).

## Attempt 3: first-stage headroom, d1 against tail

A comparator was added to the ready detector and its output put in series
with the latch's set condition. A matched pfet pair (W/L 2/4 each, gates on
d1 and tail) on a 6 nA tail from cref drives an nfet mirror of 40:1 (W/L
0.5/20 diode, 1/1 output), so its output rises once d1 stands about
nVT ln 40 above tail. A 47:1 pfet pair in place of the mirror tripped at
25 mV of headroom in the same sweep, where 0.1 V was intended.

Results:

- .op sweep of the core alone at ss, -40 C: the output rose at 1.62 V with
  133.9 mV of headroom and vptat at its final 84.3 mV; at tt, 27 C it rose at
  1.32 V, and at ff, 85 C below 1.3 V.
- slow_ramp at slow_cold on the schematic (`signoff sim` on a development
  configuration with every block as a schematic): code 30 against 31,
  code_error_lsb 1, met.
- The drawn core passed DRC, LVS and core_phase_margin (after core_loop was
  made to solve its AC operating point by gmin stepping, Design failures,
  entry 53).
- wake at tt on the extracted core: ready fell at 60.6 us and rose again at
  61.1 us, a single time point in which ready read 0 V while the latch's
  set and clear inputs held still. The same 70 us run with the schematic
  core showed no fall. A clean CI run of the 4:32 core without the detector
  showed the same single-point fall at tt sample 3, so it is not the
  detector's own, and that run's deck stopped at 100 us instead of 1.5 ms
  showed no fall (attempt 1 of the record V_PTAT ratio over temperature).

The detector had been built on the 4:32 pnp array (attempt 1 of the record
V_PTAT ratio over temperature), and it was taken out together with that
array. The next step is to put it on the 3x3 core, draw it, and run the
slow ramp and the wake on the extraction.

## Attempt 4: the headroom comparator on the drawn 4:32 core

The comparator of attempt 3 is in ready's set path of the 4:32 core (the
V_PTAT ratio record's second attempt) and drawn in the ready row. Its output
pulls regulating low through a second nfet beside the pg comparator's, so
ready's set condition needs pg above vptat and d1 about 0.1 V above tail.

Results, extracted core:

- slow_ramp at slow_cold (`signoff sim` on the sign-off configuration),
  before the kick was resized: code 30 against 31, 1 LSB, met; after the
  first resizing (pull-down on pg of W/L 0.5/8): code 30 against 31 again.
- The bias of the comparators was later raised fourfold so that ready is
  not held back at slow_cold (Design failures, entry 63).
- Clean CI run of commit 8e04888 (`signoff run`, recorded in the README),
  with the final kick, the comparators' bias and the latch capacitors:
  code 30 under the 20 ms ramp against 30 for the en step, 0 LSB. The row is
  met.

- Clean CI run of commit ad86eee, whose controller gives TRY(4) a second
  cycle: code 30 under the 20 ms ramp against 31 for the en step, 1 LSB, met.
  ready rose at 1.5975 V of the ramp, as before. The en-step case of this
  testbench holds the ADC's sampler closed; the wake testbench's en step at
  slow_cold, with the sampler switching, found 30 with a residue of +0.46
  step, so the nominal part's null lies near the middle of codes 30 and 31
  and either is a correct result of the search.
