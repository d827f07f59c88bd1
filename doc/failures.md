# Design failures

Each entry gives what failed, its cause and the fix. Figures are from
schematic simulations at tt unless a corner is named.

## 1. Code table TCs off by up to 0.004 %/C

The first tap table was computed from V_CT of an unloaded DTMOST. In the
macro R_top draws I_div (about 45 nA) out of I_D, so V_CT falls more slowly
with temperature (about 5 % less slope) and every code's TC came out high.
Fix: V_CT(T) is simulated with R_top loading vct, and the taps are placed from
that curve. The simulated TCs then land within 0.0005 %/C of their targets.

## 2. Temperature sweeps that stayed at the corner temperature

A deck that swept temperature with `option temp=...` followed by `reset`
measured every point at the corner's temperature, because `reset` reloads the
deck and its `.temp` line wins. Fix: temperature sweeps use `.dc temp` or
run without `reset`, and the first analysis runs at the corner's own
temperature.

## 3. Kit resistor instantiated as a primitive

The first driver subcircuit of the testbench fixture instantiated
sky130_fd_pr__res_generic_po with an R prefix. In the kit's combined models
it is a two-terminal subcircuit, so every deck that used the driver stopped
with "unknown parameter". Fix: every kit resistor is instantiated with an X
prefix.

## 4. Co-simulation library path not expanded

The d_cosim model line inside cells/ctrl_cosim.spice named the library as
`$ROOT/build/cosim/...`. The sign-off tool expands `$ROOT` in a deck but not in
a listed cell, so the library failed to load. Fix: the model `ctrl_logic` is
defined by each deck that uses the controller, and the command testbenches
write it with the absolute path.

## 5. Held code read by `$fopen` crashed the simulator

The co-simulation wrapper read the held trim code with `$fopen`, which gave a
double free, and `$fatal` hung ngspice. The ngspice shim frees the Verilator
context at the end of its set-up, and both calls use it. Fix: `$system` runs a
shell that reads `hold_trim` and returns the code as its exit status; a bad
file stops ngspice.

## 6. Co-simulation library built as `.so`

With `.sv` sources vlnggen names the library after a source ending in `.v`,
finds none and writes `.so`. Its missing `--` separator also passed the
sources to the wrong program. Fix: the Makefile passes `--` before the
Verilator arguments and renames the library after the build.

## 7. Controller outputs before the first clock edge

Verilator starts every flop at 0, so trim was 000000 until the first clock
edge instead of the reset value 100000. Fix: `--x-initial-edge`, so the
asynchronous reset acts at time 0.

## 8. Output buffers leaking 1.5 uA

With 0.15 um devices the idle controller buffers leaked 1.5 uA at fast_hot
(9.3 nA at tt). Fix: every buffer device is 0.35 um long, giving 0.4 nA at
fast_hot with edges still within 20 ns.

## 9. Reset test blind to some flops

Clocking from the unknown state let the state machine's default branch turn
unknown flops into known but wrong values, so four registers went unseen.
Fix: reset is asserted before the first clock edge, done is decoded from the
state, and a wake-up after release that misses its done or code counts those
outputs as unknown. Removing the reset of any register group in a scratch
copy now gives a nonzero count.

## 10. Trim DAC shorted the first stage

The M-2M trim ladder with its gates at vdd joined the two first-stage outputs
through a low resistance, which collapsed the stage's gain and left a 7 mV
loop error. Fix: the ladder gates go to a bias 0.3 V above the tail bias, so
the ladder runs in weak inversion with saturated output devices.

## 11. DAC step at the major carry

The step from 100000 to 011111 was 20.6 uV against an LSB of 48 uV, because
one series unit of W/L 1/2 passes slightly more than half of two in series,
so each ladder stage split at about 1.978. Fix: the two-unit legs and the
terminator are 3 % wider. The carry step is now 48.8 uV and the LSB 46.0 uV.

## 12. Start-up overshoot killed the core

A kick that pulled pg to vss made the current overshoot, the self-biased
amplifier then drove pg up and the core decayed to zero. Fix: the kick feeds
the amplifier's bias and pulls pg through a weak path, and stops once the
core shows about half its current.

## 13. Loop oscillated at 25 kHz

With a 4 pF Miller capacitor the phase margin was -8 degrees. Fix: 12 pF with
a 1 Mohm nulling resistor, 79.5 degrees at tt. A nulling resistor of
1.5 Mohm or more gave a second crossing near 47 kHz.

## 14. Slew asymmetry starved the core

The 600 nA tail slews the first stage through the Miller capacitor faster than
the 200 nA sink can pull ota_out down, so a large error pushed pg up and the
core died at fast_hot. Fix: the sink's gate is coupled to the first stage
through 1 pF with 3 Mohm back to its bias, a class-AB boost.

## 15. Comparator decision set by the time step

The comparator gave the wrong answer with a 0.1 us maximum step, and resetting
its tail node to vss kicked 1.8 V into the inputs. Fix: a weak tail device and
a tail node that rests one threshold above pg between strobes.

## 16. Slow start from a supply ramp with en high

With en rising together with vdd, the start-up capacitor was never
precharged, the kick was weak and latched off after one trip, and the core
crept up for 380 us while ready had already risen at 68 us. Fix: the kick is a
continuous inverter on the core's current sense, on from any state until the
core passes half its current, and ready waits for the kick to end. Start-up
is now 95 us at tt and 131 us at slow_cold.

## 17. No operating point at the slow corner

Every deck failed its operating point at ss with NaN in every node, at any
temperature. The kit's ss card for nfet_01v8 at W 0.42 um and L 16 to 20 um
has a negative pclm, which BSIM4's parameter check takes as fatal. Removing
any single device never helped because three such devices were used. Fix:
those devices are 0.5 um wide, and every geometry of the netlist is now
checked at each corner at all four terminals, not only as a diode.

## 18. Comparator latch metastable at the operating point

The NOR latch behind the comparator has no defined state at a DC operating
point and drew 25 uA at fast_hot until the first strobe. Fix: a clear input
holds cmp at 0 while the loop is closed. It follows loop_en through a slow
inverter, so it acts long after the clock edge that ends TEST has sampled cmp.

## 19. Start-up time read against the calibrated current

The first start-up measurement took the core current at the end of the run
as its target. The SAR's trial codes move the current by more than 1 % on
purpose, so every case read about 580 us. Fix: the target is the current over
the 5 us before the first TEST opens the loop, with the trim still at
mid-scale.

## 20. Power-down pull-ups leaked at fast_hot

The 1/0.15 um pull-ups on pg and on the first-stage output leaked tens of nA
at ff, 1.9 V and 85 C. That added about 0.8 mV of closed-loop offset and
lifted the held pg by 47 mV during TEST, so the search ended at code 54
against a null near 46, 530 uV from zero after calibration. Fix: both devices
are 0.42/2 um; the offset after calibration is 38 uV at fast_hot.

## 21. Comparator kickback skewed its threshold

The strobe's tail step coupled through the comparator's input devices onto
the light ota_out node (about 50 mV) but not onto the heavy pg, which moved
the threshold by about -25 mV, and the search landed one code low at
slow_cold. Fix: equal 2 Mohm res_high_po resistors in series with both
comparator gates; the threshold is within 2.3 mV and the offset after
calibration 7.7 uV at slow_cold.

## 22. Base resistors over-corrected the V_PTAT ratio

With R_B = R1/ln 8 in both base nets, the recalibrated V_PTAT ratio at tt
read -0.18 % at -40 C; without R_B it read +0.21 %. The base-current term of
this kit's pnp at these densities is about half of what R1/ln 8 cancels. Fix:
R_B = 0.6 R1/ln 8, which gives 0.075 % worst at tt and 0.068 % at slow_cold
with no mismatch.

## 23. Start-up read as failed when calibration began during the ramp

At fast_hot under the 1 ms supply ramp, ready rose while vdd was still
between 1.7 and 1.9 V, so the loop opened for the first TEST before the ramp
ended and the start-up measurement found no window to settle in, printing
1e6. Fix: when the loop opens before the ramp ends, the core was already
regulating at the reference time and its start-up time is zero.

## 24. ready rose before the loop regulated on a slow supply ramp

Under a 20 ms supply ramp with en high at slow_cold, ready rose at 1.32 V
with pg at its low rail, because its regulation test compared the second
stage's current with a copy of its sink, and a sink in weak inversion reaches
nearly full current with 3 to 4 UT across it. The controller calibrated an
unregulated core and kept code 0 instead of 31. Fix: a small pfet-pair
comparator holds ready low until pg is above the base-lift node (I_core times
2 Mohm), so the sink has real headroom. The same ramp now gives code 30 with
ready at 1.61 V.

## 25. ready pulsed after the en step

With the new comparator, ready pulsed high for 2 us after en rose, because
the comparator has no bias until the core's bias rises and its output floated
high. Fix: a pfet gated by en holds the comparator's output in the safe state
while the macro is off.

## Rework of the core

Entries 26 to 39 were met while reworking the core for a temperature-flat
trim root (the pnp base currents and a copy of the first stage's load
current in the DAC's root diode), a unit-source trim DAC, a latched ready, a
re-test of the found code's boundary, cheaper bias branches and larger
precision copies. The rework is kept in the repository's history and is not
the sign-off netlist: its last simulations still showed a 184 % vptat
overshoot at start-up at -40 C, one fall of ready there, and trial codes
decided before the slower loop had settled (entry 40).

## 26. The base-current lift left the OTA no headroom at slow_cold

With the trim root on the pnp bases, the base lift became a diode voltage,
0.39 V at -40 C against 0.19 V from the old resistor lift. At slow_cold the
input pair's drains then sat 77 mV above the tail, the first stage lost its
gain, and V_REF supply rejection at 1 kHz fell to 35.9 dB. Fix: the input
pair is W/L 20/40 (two 20/20 devices in series) and the loads and the second
stage are W/L 16 and 10.8 at the same gate areas, which gives 0.19 V across
the pair at slow_cold and 53.4 dB of rejection, with the same offset spread.

## 27. The OTA's bias rose through the core-current sense resistor

The first arrangement fed nbias from the OTA-bias copy through the 9 Mohm
sense resistor, so nbias charged the 4 pF of the tail gate with a 45 us time
constant and was even pulled below ground by the boost capacitor as o1 fell.
The loop lost regulation after the kick, vptat fell to 60 mV, and ready came
114 us after en at tt. The kick on nbias could not be kept, because it also
raised the sense node and ended itself. Fix: the OTA-bias copy feeds nbias
directly, a separate third-current copy drives the sense resistor to vss, and
the kick on nbias is back. ready now comes 17 us after en at tt.

## 28. The sense copy lagged the core by 10 us

A sense copy of the core's own unit (W/L 20/10) behind 9 Mohm had a 10 us
time constant at its source, so the kick went on until vptat overshot to
140 % and the loop then collapsed once before it regulated. Fix: the sense
and OTA-bias copies are W/L 4/2, the same ratio at an eighth of the area,
whose sources follow pg within 1 us.

## 29. 50 pF on the base lift

The DAC's unit sources need 20 um2 each for 0.2 LSB of DNL at the carry, and
at 0.16 nA a unit the root diode holds as much gate area again, about 50 pF on
vbase in all. The 30 nA of base and feed current would take hundreds of
microseconds to lift it, and the pnp emitters ride on it. Fix: a pull-up of
0.42/20 um, on only while the kick lasts, lifts vbase within the start-up;
vbase is then within 1 mV of final 100 us after en at every corner.

## 30. The OTA bias copy drew 30 % more than intended

The small OTA-bias copy (W/L 4/2) runs at another threshold than the 20/10
unit, so at the same degeneration it gave 41 nA where 36 nA were meant, and
the tail drew 804 nA. The supply current read 1.95 uA. Fix: the copy has
12 Mohm of degeneration (31 nA) and the nbias diode is W/L 3/10, which sets
the tail at 600 nA; the supply current is 1.67 uA at tt in the operating
point.

## 31. The LSB tilted once the first stage left weak inversion

After the first stage was resized for headroom, its transconductance no
longer followed I/UT, and the mix of base and feed current that had held the
LSB flat gave 8 % more LSB at -40 C than at 85 C. Fix: the feed copy was
raised from 1/46 to 1/27 of a load and the root widened to keep the LSB near
43 uV; the LSB now stays within 1.5 % at tt.

## 32. The core did not start with the trim held at the end of its range

An operating point taken with the trim forced to code 63 from power-up found
a dead core at tt and 85 C and at fast_hot: the DAC's full imbalance held
ota_out, and with it pg, above what the 0.5/20 um kick transistors could
pull down. The cause is the one of entry 33, and so is the fix.

## 33. The amplifier held a dead core off against the kick

After a 10 us supply ramp, and with the trim forced to code 63, the second
stage (W/L 108/10 since the headroom change, four times the old drive) held
ota_out, and with it pg, near 1 V against the 0.5/20 um kick transistors, and
the core stayed dead for up to 200 us. Fix: o1 is held away from the second
stage's turn-on while the kick lasts (entry 35 gives the final form).

## 34. The copies' drains drifted apart with the new base lift

The vptat and chain copies' cascodes had their gates at vss, which put their
drains about 1.1 V up whatever the temperature, while V_A now follows the
base lift and falls by 0.45 V from -40 to 85 C. The copies' output
conductance turned the 0.26 V change of the gap into 0.14 % of V_PTAT ratio
error at -40 C, with no mismatch. Fix: lvt cascodes with their gates on
vbase, which keep the drains within 70 mV of V_A; the error without
calibration is 0.09 % or less at every corner.

## 35. The kick's release overshot, and a latch flipped in a 5 us step

Holding o1 at vdd during the kick turned the second stage off, but at the
kick's end the first stage had to slew o1 down by 0.9 V through the 12 pF
Miller capacitor, and vptat overshot to 180 % of final. pg then fell below
vptat, the ready comparator's output fell, and in two of six mismatch samples
the ready latch was found in its reset state one 5 us time step later, with
its clear input inactive. With 0.5 us steps the latch held, so the flip was
the solver's, but the overshoot was the circuit's. Fix: o1 is tied to d1
during the kick, where the second stage carries its own bias, so the loop
takes over from its balance point. vptat peaks at 120 % after an en step,
and no sample shows a fall of ready.

## 36. The A-to-B mismatch tilted the V_PTAT ratio

Two mismatch samples in six read 0.32 % and 0.33 % (tt and slow_cold,
sample 1), with the same code at every temperature and a residue under
21 uV. A 1 mV threshold step on the B copy alone moved the uncalibrated ratio
by +0.12 % at -40 C and -0.07 % at 85 C, because the degenerated copies run
in moderate inversion and their current error changes with temperature. The
calibration cannot see it, since TEST shorts only the amplifier's inputs.
Fix: every precision copy is W/L 80/10 (four times the area, closer to weak
inversion), which halves the threshold spread and lowers the sensitivity to
0.15 % a millivolt over the range; R_B was retuned to 0.8 R1/ln 8 for the
new copies.

## 37. The loop bench settled on a wrong operating point at slow_cold

With the new circuit, the operating point of the loop-gain deck at slow_cold
came out with vptat at 74.6 mV against 84.4 mV, inside the 30 % live-core
window, and the phase margin read -206 degrees. Fix: the deck's node set
was moved to the new circuit's voltages between the corners; the margin
reads 85 degrees there, with vptat at 84.4 mV.

## 38. A strong base-lift charge locked the core off

With the vbase charge raised to about 2 uA, vbase overshot to 0.52 V, the DAC
units carried ten times their current into o1 and d1, d1 fell, and the feed
copy on d1 held vbase up: at codes 16 and 48 the core never started. Fix: the
charge is limited to about 0.3 uA (0.42/20 um), and the feed copy is 1/67 of
a load; every code from 16 to 63 starts at the three corners.

## 39. The calibration truncated instead of rounding

The residue after calibration was positive in every run, 12 to 50 uV, up to
one step. The search keeps the highest code whose TEST reads low, so it
leaves the residue between zero and one step wherever the offset puts the
null; removing the DAC's spare unit only moved every null by half a step and
changed nothing. Fix: a half-step unit sinks from d1 during TEST only, so
TEST reads half a step low and the residue lies within half a step of zero.
In two mismatch samples at tt and -40 C the residue then read 2.5 and
19.6 uV.

## 40. Trial codes decided before the loop settled

With the four-times larger copies the loop's crossover fell from about
12 kHz to 8 kHz, and one TRY cycle no longer let it settle after the kick of
the previous TEST. TEST reads the instantaneous closed-loop error, not the
settled residue, so the wake-up at tt and -40 C rejected code 28 while its
settled residue was +120 uV and ended three codes below the null. Halving
the Miller capacitor brought the crossover back to 12 to 14 kHz with 65 to
69 degrees of margin, but the same wake-up then overshot to 184 % at
start-up. Not fixed; this is why the rework is not the sign-off netlist.

## 41. The noise sizing read a third of the noise

In one mismatch sample at 27 C the V_PTAT ratio bench read 36.9 nV/sqrt(Hz)
of input noise against about 108 at the temperatures beside it. The
operating point of its .noise deck had failed and fallen back to a
transient one that left the core off its regulating point, and the density
was taken there. Fix: the deck sets node values near the closed-loop point,
and the bench stops with an error unless vptat shows a live core before the
density is used.

## 42. The step probe's file came out empty

The wake testbench first wrote the probe's code with `shell echo 31 >
probe_trim`. ngspice takes the redirection for its own output, so the file
was created empty, the co-simulation wrapper found no code in it and ended
the run. Fix: ngspice's own `echo 31 > probe_trim`, which writes the file.

## 43. TEST read a step high because of charge injected into d1

Entry 40 blamed the unsettled loop. With TRY lengthened to two cycles the
wake-up at tt and -40 C made exactly the same decisions, so settling was not
the cause. On entering TEST, d1 stepped up by 0.72 mV and o1 then ran down
by 1.1 mV within 3 us before the real offset took over, which put ota_out
70 to 90 mV above pg at every strobe. The half-step switch on d1 (W/L 1/2)
formed its channel from d1, and the Miller switches (W 2) dumped their charge
onto nc, which dragged ota_out by 20 mV. Code 31, with a settled residue
of -2 uV at tt, was rejected and the search ended on 30 at +48 uV. Fix: the
half-step, trim and Miller switches are minimum devices, the input-short
switches 1 um and the hold switch 0.84 um wide. d1 now steps 0.15 mV, the
error left is about 0.3 LSB at a one-cycle strobe and under 0.1 LSB at the
two- and three-cycle strobes, and all four wake-ups (tt at 27 and -40 C,
slow_cold, fast_hot) ended on the code nearest the null.

## 44. Pre-charging the amplifier's inputs stopped the core

The start-up overshoot (vptat to 230 % of final at tt and -40 C) comes from
the 7 pF of gate on each of the amplifier's inputs. The core current needs
about 10 us to lift them, and in that time the first stage reads the core
as starved. Two pre-charges were tried. A 1 uA pull-up on each emitter set
nb I R1 above na, and the amplifier held pg at 1.75 V for good. Shorting na
to nb during the kick with a 0.4 uA pull-up left a 48 mV step between them
when the kick ended, and the amplifier pulled pg to 1.1 V, so the kick
started again and ready fell. Both were removed. The overshoot lasts about
10 us, start-up is 100.6 us at slow_cold and 66.6 us at tt, and the ready
latch holds through it.

## 45. The drawn core calibrated three to fifteen codes off

The first wake-ups on the extracted core ended on codes 16 to 28 at the
three corners, with residues of 3 to 15 steps. The cc_en_b spine ran 4 um
from d1's for 336 um and coupled 8.6 fF into it, so d1 took several
millivolts at every entry into TEST. Once the spines were kept 10 um apart
the codes improved but still sat three codes low, because bh, the half-step
unit's drain, carried 22 fF of wiring and was dumped from about 0.3 V above
d1 into it. Fix: the layout keeps every switching line (cal, cc_en, their
complements, det, ok1, en, the trim lines) 10 um from the amplifier's
high-impedance spines and an empty track from them in every channel, and the
half-step unit is half a unit (two units in series) steered between o1 and
d1, so bh never moves by more than a few millivolts. The extracted wake-ups
then ended on code 31 at every corner and temperature tried, with residues
from -0.77 to +0.13 steps.

## 46. Benches that named the core's devices failed on the extraction

The noise testbench read the first stage's noise by instance name, and the
first-stage search took a load's drain from the fourth field of its line.
Magic names the devices X0, X1 and so on and writes drain and source in
either order, so the noise deck stopped on a missing vector and the search
found no loads. Fix: noise is a command testbench that finds the first stage
by its nets, and a load is any pfet on d1 with d1 or o1 at either end. The
planted start-up fault patched only the schematic, which the extracted core
no longer follows; it now patches the schematic and the drawing alike.

## 47. The noise source stopped the first calibration of every sample

On the extracted core, 16 of 18 V_PTAT ratio runs stopped in their first
wake-up (-40 C) with "timestep too small" at 10 us. The seeded noise source
of that wake-up started its 5 us steps at time zero, so one of its
breakpoints fell on the en edge at 10 us, and rounding left two breakpoints
about 1e-17 s apart. The deck still stopped with the noise removed from the
amplifier's input and the source's steps kept, and ran to the end with the
steps started 2.5 us later. Fix: every noise sequence starts half a step off
the 5 us grid. The bench reported each stop as a failed run, not as a
figure.

## 48. The noise operating point left the core half dead

In one mismatch sample at tt the .noise deck's operating point on the
extracted core failed through gmin and source stepping and fell back to a
transient one with vptat at 55 mV against 109 mV, and the live-core check
stopped the V_PTAT ratio bench. The seven node values of the deck's node set
were no longer enough. Fix: the bench first runs the static closed loop from
power-up for 400 us, writes every node voltage with wrnodev, and starts the
operating point of the .noise deck from all of them; the run fails unless
that operating point lies within 1 % of the settled vptat. The supply
rejection deck, whose printed vptat at fast_hot came from the same kind of
fallback, got a node set too.

## 49. Under a 20 ms supply ramp the reworked core calibrated a starved amplifier

At slow_cold the reworked core's amplifier has no headroom below about
1.6 V. Its loads need 1.07 V of gate drive, so at 1.4 V d1 and o1 sit at
0.34 V, level with the tail, and the first stage has no gain. pg then
settles at a floor of about 0.19 V, set by the second stage against the
sink, while vptat is 49 mV. The ready comparator of the rework compares pg
with vptat and took that as regulation: ready rose at vdd = 1.41 V, the
search ran on a dead amplifier and ended on code 0 against 31 for the en step
(row slow_ramp_code, 31 LSB against 1). The first cut compared pg with its
base-lift node, about 0.2 V, which the rework removed. Not fixed: a
regulation detector that holds at every corner is still to be designed (for
example one that checks the first stage's headroom, d1 against the tail),
and the row is listed as open. Its attempts are kept in the record Trim
code under a 20 ms supply ramp at slow_cold.

## 50. The V_PTAT ratio missed 0.3 % in three mismatch samples

On the extracted core the recalibrated case read 0.357 % at tt sample 4,
0.350 % at fast_hot sample 2 and 0.347 % at slow_cold sample 2, where the
held code read 0.254 %, 0.226 % and 0.259 %. The first and last were read
run by run; both carry about 0.25 % of ratio error from mismatch
before any residue, and the calibration then put one step of residue
between two temperatures: at tt sample 4 the 27 C reference ended on code
36 at -24.5 uV where 35 lay about 17 uV on the other side, and -40 C ended on
35 at +12.4 uV; at slow_cold sample 2, -40 C ended on 39 at +35 uV where 40
was at -2.3 uV. One step of residue between 27 and -40 C is worth about
0.09 %. The codes that decide those boundaries come from one-cycle tests
(the 35|36 and 39|40 boundaries are decided by bits 2 and 3), and the
re-test of the other boundary of the found code did not move them under the
decision noise and the test's residual bias of up to 0.3 LSB. Not fixed: a
smaller step or a second re-test at the final code, and a smaller
mismatch term, are candidates; the row is listed as open.

## 51. Start-up figures lost at a crossed corner and to time limits

At ff, 1.7 V, -40 C the startup testbench printed no start time on the
extracted core, though the core settled within 1 % about 100 us after en.
The window in which vptat must stay within 1 % ends at the interpolated
moment the loop opens for the first TEST, and the entry into TEST pulls
vptat down by about 5 % for 0.2 us, so the simulator's time points on that
edge fell outside the band and reset the entry time. Fix: the window, and
the 5 us over which the settled value is taken, end 1 us before the loop
opens; a unit test puts a 5 % dip 0.5 us before the opening and another 10 us
before it, which must restart the entry. Run again alone at that corner, the
bench printed 99.5 us. In the same work, the 20 ms supply ramp ran out of
its 40-minute limit and two crossed start-up runs out of the default
30 minutes while the machine was shared, because every whole-macro run on
the extracted core costs about twice as much. Fix: the limits are 120 minutes
for the ramp and 60 for the start-up and V_PTAT ratio benches, and the two
crossed start-up runs were repeated alone.

## 52. The V_PTAT ratio's mismatch term came from the pnps' XTI

The part of entry 50's error that no calibration removed was traced in .op
sweeps of the core alone, with the trim interpolated to a zero input offset
at every temperature. With the kit's pnp mismatch switched off the ratio
error stayed within 0.09 %, and with it on it reached 0.25 %. The kit's
mismatch term for the pnp moves XTI together with IS, so the unit and the
eight differ in the temperature exponent of their saturation currents. That
adds VT dXTI ln(T/T0) to delta-VBE, which bends V_PTAT against T and which
an offset trim at each temperature cannot see. Fix tried: four units a side
(4:32), which met the ratio on the extracted core at the three corners
(0.198 % worst, `signoff sim` of ptat_ratio at each corner) but slowed the start-up at slow_cold to about 150 us and
was not kept (attempt 1 of the record V_PTAT ratio over temperature). The
row stays open.

## 53. The core's loop bench lost its loop gain at slow_cold

With a first-stage headroom detector added to the drawn core (attempt 3 of
the record Trim code under a 20 ms supply ramp at slow_cold), core_loop read
a DC loop gain of -18.5 dB and no phase margin at slow_cold, while its op
found the right point (vptat 84.1 mV, d1 0.62 V) and the schematic read
59.8 dB and 70.7 deg. ngspice solves the AC analyses' operating point
again, and from the nodesets Newton's method found another point there, at
which the probe's injected current saw a few kilohms at pg, as it would with
the start-up kick on. The check on the first op could not see it. Solving every operating point by gmin stepping (option noopiter) gave
69.1 deg there, but on the 3x3 core the same change put loop_stability at
fast_hot on a point with vptat 14 % low (110.8 mV against 128 mV, inside the
live-core window) and a phase margin of 89 deg. Not fixed: the detector was
taken out and the benches were left as they were. The AC analyses' own
operating point needs a check of its own (for example the DC loop gain)
before the detector is drawn again.

## 54. A 47:1 pfet pair tripped at a quarter of its intended threshold

The first headroom detector for ready (slow-ramp attempt 3) compared d1 with
tail through a pfet pair of W 20 against W 0.42 at L 4, meant to trip at
nVT ln 47, about 0.1 V at -40 C. In .op sweeps of the core alone at ss,
-40 C it tripped with 23.5 mV of headroom, at 1.47 V, where vptat was still
21 % low. The narrow device does not follow the width ratio in weak
inversion. Fix: a matched pair (W/L 2/4 each) over a 40:1 nfet mirror (W/L
0.5/20 diode, 1/1 output), which tripped at 133.9 mV and 1.62 V in the same
sweep.

## 55. A single time point upset the ready latch in the wake

In a clean CI run of the 4:32 core, the wake at tt sample 3 read ready at
0 V at one time point, 61.6 us, just after a clock edge, and at 1.8 V on
either side, while the latch's set and clear inputs held still; the bench
counted a fall and failed function_typical. A latch that had really flipped
would have stayed flipped with set_b high. The same deck run from its folder
with the stop time cut from 1.5 ms to 100 us, which changes the time grid,
showed no fall, so the simulator's solution at that one point jumped to the
latch's other state. Not fixed: the 4:32 core was not kept, and the 3x3
core shows no such point in any CI run; the wake's simulation of the latch
needs a remedy that does not change what counts as a fall before a larger
pnp array is tried again.

## 56. The static testbenches steered no λ code

The closed-loop testbenches that hold the controls static (psrr, compliance,
noise) selected their λ code with B-sources of the form
`(steer_index == 3) * v(vdd)`. In ngspice 45 that comparison gave 0 for
every code, so all sixteen steering switches were open and R_top carried no
current: supply rejection and noise were simulated without the CTAT path.
It was found when the model's operating points at code 3 showed V_CT at
0.523 V, the DTMOST's unloaded value, at −40 °C. Fix: each code has a dc
level set by numparam (`steer_index == 3 ? 1 : 0`, which ngspice evaluates
correctly), and the steering source multiplies it by v(vdd). With the CTAT
path in, supply rejection at slow_cold moved from 49.41 to 49.64 dB at
1 kHz and from 23.06 to 22.92 dB at 10 kHz (`signoff sim` of psrr at
slow_cold); compliance did not move.

## 57. Operating points scattered by the default tolerance

The first model bench read V_REF from operating points of the whole analog,
one a code, each seeded with the node values of a settled transient, at
ngspice's default reltol of 1e-3. At fast_hot one point (code 6 at 70 °C)
stood 0.09 % off the model while its neighbours in code and temperature
agreed within 0.01 %, half the 0.2 % of the model agreement row, because
Newton's method may stop anywhere inside that tolerance. Tightening reltol
to 1e-5 led to entry 58. Fix: see entry 58.

## 58. A seeded operating point converged to a false point

With reltol at 1e-5, the operating point of code 15 at fast_hot and −40 °C
failed Newton's method from the settled node values, failed gmin stepping
and fell back to a transient operating point, which ended with the start-up
kick on (det at 1.89 V), vptat 13 % low and the amplifier's inputs 105 mV
apart: the false point of the design review's finding M3. In a deck that
solved the codes in turn, the codes after it started from that state. The
three checks refused the point. Fix: no operating point is solved. Each
temperature is one transient from en rising, in which the loop settles at
code 3 for 250 µs and every code is then held for 20 µs and read 0.5 µs
before the next edge, 17 times the slowest time constant of the network
(about 1.1 µs, R_P and the P ladder with the 800 fF sampler). The
transient follows the closed loop through each change of code. At the
default reltol its readings at fast_hot, −40 °C agreed with a run at 1e-5
within 1e-7 of V_REF at every code. Each reading is also refused if V_REF
or vptat moved by more than 0.01 % over the 5 µs before it.

## 59. Simulator messages attributed to the wrong code

The first model testbench read which code's operating point had needed a
transient fallback from the order of lines in ngspice's log. The log
interleaved ngspice's notes (standard error, unbuffered) with the
testbench's own echo lines (standard output, buffered), so the notes of
code 15's failure appeared before code 15's block and were blamed on code 14,
and a fresh deck for code 14 alone then converged. Fix: every ngspice run of the
command testbenches goes through `stdbuf -oL`, as the sign-off's own runs do, so
both streams keep their order.

## 60. A stepped code read as still moving

In the first stepped transient the check that V_REF had stopped moving
refused code 8 at slow_cold and −40 °C (0.015 % over the last 5 µs of its
step), although the network settles with a 1.2 µs time constant. The
simulator had crossed the code's edge and the next 10 µs in steps of about
5 µs, which left an error of 12 µV on V_REF that decayed only with that
time constant, and the check compared against a point inside the decay.
Fix: the code lines' pwl has a corner every microsecond over the 10 µs
before each reading, which keeps the steps short there; the largest move
over the last 5 µs fell to 0.002 %, and the readings moved by less than
1e-5 of V_REF.

## 61. The latch's flip fell below the charge tolerance

The single time point of entry 55 was found again by running the same wake
at tt sample 3 on the same 4:32 extraction with the latch's nodes saved. At
61.6 µs, after a 2.4 µs step, held read 0 V and held_b 1.8 V, with set_b at
1.8 V, clear at 0 V and clear_b at 1.8 V: the latch's other stable state,
while regulating crossed mid-rail on its way up and the set gate had not yet
pulled set_b down. At the next point the rising regulating set the latch
again. held and held_b carried 2 to 5 fF, so the flip moved a few fC of
gate charge, below ngspice's charge tolerance (chgtol, 10 fC), and the
truncation-error check accepted the point. The same deck with chgtol at
0.1 fC showed no fall, at 51 % more time points. Fix: a W/L 2/2 nfet on
held and a pfet on held_b as gate capacitors, about 35 fF each, so that a
flip moves about 60 fC and the step is cut. On the same deck they removed the
fall, at 0.3 % more time points, and done came at 892.7 µs instead of
923.2 µs.

## 62. The 4:32 array's kick released far from the operating point

With the 4:32 array the core took 126.1 µs to start after an en step at
slow_cold as a schematic (startup bench), and vptat rang to 2.5 times its
final value. The sense copy's vstr lags the core current by several
microseconds, so det released the kick at 42 µs with pg at 0.12 V against a
final 0.35 V. After the release the emitter node of the 32 units, behind R1,
trailed na by 0.10 to 0.13 V, so the amplifier read a starved core and held
pg at vss from 46 to 82 µs while its o1 came back through the Miller
capacitor. Tying o1 to d1 for longer, a smaller capacitor on det and a weaker
pull-down on pg cut the ringing of the en step to 1.1 to 1.2 times final, but
left the 10 µs supply ramp at 107 to 117 µs, and about 75 sizings of the
existing kick fell on the same trade. Fix: the sense copy has five source
segments instead of six, so det trips at a lower share of the core current,
and the pull-down on pg is three W/L 0.5/4 nfets instead of 0.5/20, so the
kick ends sooner. On the drawn core this read 87.6 µs at slow_cold after an
en step (0.5/8 read 114.1 µs, 0.5/11 128.1 µs). vptat still rings to about
twice its final value after the en step at slow_cold, because the kick and
the o1 tie end on the same signal.

## 63. The ready comparator's bias held ready back

With the headroom comparator and the shorter kick on the drawn core, ready
rose 123 µs after en at slow_cold (wake, no mismatch), although vptat was
within 1 % of final from about 100 µs, and enable to done read 943.7 µs. The
comparators' reference cref carried 3 nA into about 1 pF of long pfet gates
(the references of both comparators and their pull-ups) and drifted from
0.9 to 0.65 V over 100 µs, so the headroom comparator's tail stayed starved
until then, and regulating then rose on its 3 nA pull-up. Fix: the reference
nfet is W/L 2/20 instead of 0.5/20, four times the current. On the same
corner ready then rose at 44.5 µs and done at 852.1 µs (821.6 µs at tt),
and the supply current at tt rose by 31 nA. W/L 1/20 gave 86.1 µs.

## 64. The TEST entry kicked vptat and the first stage through vstr

In the clean CI run of the drawn 4:32 core the V_PTAT ratio read 0.359 %
at slow_cold sample 6, recalibrated, with the 27 °C code two steps off the
codes found at the other temperatures (33 against 30 and 31). The
TEST-entry transient was run at tt sample 1 with the core's nodes saved
(design run of the ratio bench's 27 °C deck, without the noise source):
loop_en and cc_en fall within 0.5 ns, cal rises over 3 ns and cal_b follows
1.3 ns later. vstr, the core-current sense node, fell 81 mV within 0.44 ns
and was still 62 mV low 200 ns later, because a cc_en track ran beside it
(12.3 fF in the extraction); vstr took vptat down through 13.4 fF, and
vptat fell 5.6 mV (5.2 %) in 2.4 ns, with ota_out still 5.4 mV off 1 µs
into the TEST. Fix: vstr and vptat are quiet nets in the drawing, so the
channel router keeps 10 µm between them and every switching line. On the
re-extracted core the same deck showed vstr move by 0.2 mV, vptat dip by
1.6 mV (through nb, which the input switches move) and recover within
200 ns, and ota_out 0.3 mV off at 1 µs. The redrawn core numbers its
devices differently, so each sample is now another mismatch draw, and the
failing draw could not be run again on it.

## 65. The supply rejection's operating point fell back on the new core

The same CI run read 0 dB of supply rejection at fast_hot: the deck's
operating point from fixed starting values failed and fell back to a
transient one with vptat at 86.6 mV, 33 % low, which the deck refuses.
Starting values for the ready latch (set, as after start-up) mended it on
the first 4:32 extraction but not on the redrawn one. Fix: the supply
rejection bench takes its operating point from the state of a settled
transient of the same circuit, as the noise figures already did, and
refuses a point more than 1 % from it or one reached by the transient
fallback. At tt and slow_cold it gave the old deck's figures to the last
printed digit.

## 66. The crossed-corner summary passed runs that had not run

`make crossed` did not build the Verilog-A model that the configuration
loads, so every run stopped on the missing file, and the summary, which
read only lines with a figure, printed a table of dashes under "Every row
that was judged is met" and exited 0. Fix: the target builds the model,
and the summary lists a row without a figure as a miss with signoff's
reason and exits 1 when a corner has no log, no judged row or a row
without a figure; unit tests plant each case.

## 67. The calibration comparator's latch flipped inside one time step

The clean CI run on the redrawn core read the V_PTAT ratio at 0.471 % at
fast_hot sample 4, recalibrated, with the −10 °C code at 39 against 35 and
36 at the other temperatures. Run again from its run folder with the
comparator's nodes saved, the third TEST (code 40) saw ota_out 275 mV above
pg at the strobe, and the latch split the right way (outb high) within
25 ns; 40 ns later, in a single step of 15 ns, outa rose to 1.2 V and outb
fell to 0, and the output latch followed, so the controller read "low" for
a code 4.5 steps above the boundary. The latch's nodes carried only the few
fF of minimum devices, so the flip moved less charge than ngspice's charge
tolerance and the truncation check let the step stand, as with the ready
latch (entry 61). The failing case of the run before (slow_cold sample 6 at
27 °C, code 33 against 30 and 31) had the same sign: two tests of code 34
disagreed. Fix: a W/L 2/2 nfet gate capacitor, about 35 fF, on each node of
the comparator's latch and of its output latch. On the same two decks the
codes became 35 (fast_hot sample 4, −10 °C) and 30 (slow_cold sample 6,
27 °C, first 4:32 drawing), the latch split within 30 ns of each strobe and
did not flip again, and the run took 1 % more time points.

## 68. A trial code four steps from the boundary decided the wrong way

In the clean CI run with entry 67's fix, the wake at slow_cold sample 5
ended on code 16 with a residue of 3.96 steps, while the ratio bench's
recalibration of the same sample at the same temperature found 20. Run
again from its run folder with the comparator's nodes saved, the second
TEST (code 16, about four steps below the boundary) began with ota_out
rising 29 mV above pg over 5 µs before the input's true sign turned it
down; it crossed pg 0.3 µs before the mid-cycle strobe, which read +1.2 mV,
and ota_out ended the TEST 113 mV below pg. The comparator decided on what
it was given. The first TEST had moved the code from 32 to 16 one closed
cycle earlier, and the core had not settled from that step when the second
TEST opened the loop: over that cycle the amplifier's input difference swung
from −2.35 mV to +0.81 mV and was still +503 µV when TEST began, and vptat
rang between 77.4 and 85.3 mV. The kick came from the first TEST itself:
at code 32, twelve steps above the null, ota_out had integrated from 0.352 V
to 0.969 V by the end of the cycle, and closing the loop shared that charge
into pg, which jumped 21 mV. Fix: the TRY after the first decision lasts two
cycles (the controller's TRY(4)), which adds one clock period to enable to
done (entry 73 gives TRY(3) the same). Run again from the same folder, the wake ended on code 20 with a
residue of −0.012 step (0.46 µV) and done at 882.6 µs, and `signoff sim` of
the wake at slow_cold with its six samples gave the other six runs the
same codes and residues as before to five digits. In the clean CI run at
commit ad86eee the residues of the 21 wake-ups lay within −0.48 and +1.44
steps, with a mean of +0.12.

## 69. The held code's operating point could not come from the macro's deck

The held-code readings of the V_PTAT ratio bench were first to be taken from
an operating point of the whole macro's deck with the code forced, started
from a settled state at the same temperature, since another deck would give
each device another mismatch draw (the draws follow the order of the
devices in the netlist). In that operating point every output of the
co-simulated controller read 0 V (trim code 0, loop_en low): d_cosim gives
its outputs only once the transient runs. Fix: each held reading is a short
transient of the same deck, with the ADC's sampling switches held closed,
that ends 31 µs after done (about 0.28 ms instead of 0.5 ms). In the
testbench's runs before and after at tt without mismatch (`signoff sim` of
ptat_ratio on the first 4:32 drawing, README, Run time) it read vptat within
0.6 ppm of the 0.5 ms run, in 73 % fewer time points.

## 70. Shorter settling transients saved nothing

The V_PTAT ratio testbench settles the closed loop in a 400 µs transient
from power-up before each .noise operating point, and those transients were
a third of its cost once its whole-macro runs had been cut. Cut to 200 µs
and 150 µs (the slow_cold sample 1, −40 °C deck of the clean CI run of
commit affa86f, run again from its folder), they took 9.5 and 9.1 s of CPU
against 8.5 s and gave the same noise density to six digits: the cost lies
in the start-up at the beginning of the transient, not in its settled end.
Fix: at every temperature after the first, the transient starts from the
state settled at the temperature before (.ic). In the testbench's run at tt
without mismatch this took 2 to 3 s of wall time a transient instead of 22
to 30 s from power-up, with other runs beside it, and gave the same densities and operating points to
six digits.


## 71. The power-up settle spent its time in the operating point

The V_PTAT ratio and supply-rejection testbenches settle the closed loop in
a 400 µs transient from power-up before their operating points, and entry 70
put the cost of that transient in the start-up. It lay in the operating
point at t = 0: with the supply at its full value and en tied to it, dynamic
gmin, true gmin and source stepping all failed, and the transient operating
point that followed took 6079 iterations and 12 s of CPU before the 400 µs
of time steps, which took 0.7 s (the 27 °C settle deck of a `signoff sim`
run of ptat_ratio at tt without mismatch, run again by hand). Fix: the settle
ramps the supply from 0 V over 10 µs, so its operating point is that of a
circuit without supply. The −40 °C settle of the ratio testbench then took
3.8 s instead of 12.4 s, and its .noise operating point and noise density
were the same to six digits. Operating points that started from the state of
the temperature before, with no settling transient, were tried as well; at
−10 °C one converged 0.08 % low in vptat, so each temperature still settles
a transient from the state before it.

## 72. The calibration comparator flipped during its hold

`make spread` on the tree with the second TRY(4) cycle found one draw in 30
(tt sample 21) whose recalibration at −40 °C ended on code 47 where the
other temperatures found 34, an error of 1.46 % against the 0.3 % row. Run
again from its run folder with the comparator's nodes saved, the TEST of
bit 4 at code 48, fourteen steps above the null, was decided the right way:
ota_out stood 357 mV above pg at the strobe and cmp rose within 30 ns. The
amplifier kept integrating, and 2 µs later, with ota_out near 0.9 V, the
latch flipped to the other state between two time points 0.6 µs apart; the
output latch followed, and the clock edge that ends TEST read the wrong
sign. With the step capped at 1 µs, or with reltol at 1e-4, the latch held,
so the flip was the solver's, but it came from a latch that stayed fed
through its input pair for the whole 15 µs hold while one input ran on
towards 1.4 V. Fix: the comparator's tail is fed through two pfets whose
gates are the latch outputs, so the tail is cut once either output rises,
and the decided latch holds with its inputs out of the loop. Run again from
the same folder, the latch decided within 27 ns, cmp held through the TEST,
and the search went on to code 40. The cut starves the latch while both
outputs rise together in a small decision, so such decisions take longer and
their threshold moves: in the clean CI run of the fix (commit add15d7),
tt sample 2 decided a test with ota_out 25 mV below pg the wrong way after
95 ns and ended on code 28 instead of 29 (residue +0.86 step, 39.5 µV, within
the 400 µV row). Two other mends were tried on the same decks and not kept.
Latch node capacitors of 100 fF instead of 35 fF held the decision at
sample 21 and made the same wrong decision at sample 2. A feed cut through an
RC on cmp_clk, 0.6 µs after the strobe, decided sample 2 the right way, but
in the clean CI run of commit e00807f the latch flipped as its feed died, at
fast_hot sample 1, −40 °C, with ota_out 155 mV below pg, and that
recalibration ended on code 14 where the gated tail ends on 16; the V_PTAT
ratio read 0.307 % against the 0.3 % row. In the clean CI run of commit
47cba3c (the gated tail with the second TRY(3) cycle of entry 73), tt sample 2
ended on 29 again and fast_hot sample 1 read 0.107 %, and the largest
offset after calibration over the 21 wake-ups was 26.6 µV. `make spread` on
that tree then found tt sample 28 recalibrated at 27 °C on code 16 where the
other temperatures found 28 (0.99 %, 0.32 % with the code held): the gated
tail had left the decided latch's high output floating at 1.35 V, and within
one time step both outputs settled near 0.7 V, which set the output latch.
Not yet mended. A rest after the decision was tried: an RC on cmp_clk
(2 MΩ, 500 fF) pulled both latch outputs to vss from about 0.3 µs after the
strobe and cut the tail's feed from about 1 µs. Run again from their
folders, tt sample 28 then ended on 28 at 27 °C, sample 21 on 34 and
fast_hot sample 1 on 15 at −40 °C, but the clean CI run of that tree
(commit 8799488) read the V_PTAT ratio at up to 1.20 % (tt sample 4, codes
47, 39, 36, 36 and 37 over the five temperatures) with six samples above
0.3 %, and start-up cases two and three codes apart, so it was taken out
before its wrong decisions were traced.

## 73. The third test decided on a ringing core under the slow ramp

The clean CI run of commit 84c9a53 failed slow_ramp_code at slow_cold: under
the 20 ms supply ramp the search ended on code 20 against 30 for the en
step. Its recorded codes show the first test (code 32) and the second (16)
decided the right way, and the third, at code 24, six steps below the null,
decided that 24 was too high. The second test had run fourteen steps from
the null and ended with ota_out far from pg, so it kicked the core on
closing the loop, as the first test did in entry 68, and the one-cycle TRY(3)
that followed left the core ringing into the third test. That commit fed
the comparator's tail through an RC (entry 72), which changed only how the
ringing met the strobe: the runs before it found 30 and 31. Fix: TRY(3) lasts
two cycles as well, which adds another clock period to enable to done. On
that tree `signoff sim` of slow_ramp at slow_cold then found 30 under the
ramp and 30 for the step, and of the wake at slow_cold with its six samples
the same codes as before except sample 1, which moved from 8 (residue +1.44
steps) to 9 (+0.47); enable to done was 913.2 µs. The clean CI run of
commit 47cba3c, with the comparator's tail gated by its latch outputs, gave
the same: 30 under the ramp and for the step, and sample 1 on code 9.

## 74. Device bypass moved vptat by a tenth of a percent

To cut the V_PTAT ratio testbench's cost, the 27 °C recalibration deck of a
`signoff sim` run at tt without mismatch was run again by hand with
`.option bypass=1`. It saved about a third of the device load time (6.7 s
against 10.1 s), but the vptat reading 30 µs after done moved by 26 µV
(240 ppm) and the last point by 0.1 %, because bypassed devices keep stale
currents while their nodes creep. Fix: none; bypass stays off in every deck.

## 75. A comment stopped the co-simulation build

After the held-after-done code was added to rtl/gamutbias_ctrl_cosim.sv,
`make cosim` failed with Verilator's BADVLTPRAGMA: a wrapped comment line
began with the word Verilator, which Verilator reads as a pragma. Fix: the
comment was reworded so that no line starts with that word.
