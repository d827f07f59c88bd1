# gamutbias datasheet

## 1. Description

gamutbias generates the reference and the bias currents of a shunt
current-sense ADC in a battery fuel gauge. The reference is
V_REF = V_PTAT + V_CT/λ. V_PTAT is the ΔVBE of a pnp_05v5 pair with a 1:8
emitter ratio, forced across R1 by a loop amplifier and copied into resistor
ladders of the same res_high_po material. V_CT is the source voltage of a
minimum-length pfet_01v8 whose gate, drain and n-well are tied together
(a dynamic-threshold MOSFET, DTMOST), fed with a PTAT current. A resistor R_top
carries a CTAT current from V_CT into one tap of the ladder on either side of
the differential output, so the sign bit and the 3-bit magnitude of the λ code
set the temperature coefficient of V_REF to match the shunt. The macro also
sources two cascoded PTAT bias currents for the ADC's amplifier tails.

Each time en rises, the controller lets the loop settle, opens the loop with
the mirror gate held on a MIM capacitor, shorts the amplifier's inputs and
finds a 6-bit trim code by a SAR search against a clocked comparator. It then
closes the loop and raises done.

## 2. Pins

The macro's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| en | input | 1 runs the macro; 0 powers every block down and resets the controller |
| clk | input | 32.768 kHz |
| lam_sign, lam_mag[2:0] | input | λ code, static while the ADC converts |
| vrefp, vrefn | output | differential V_REF, each side loaded by 800 fF switched at 32 kHz |
| ibias_ccia, ibias_int | output | 400 nA and 200 nA PTAT sources into OTA tails, 0.3 to 1.3 V |
| vptat | output | V_PTAT monitor, for a probe load only |
| done | output | calibration finished |
| trim[5:0] | output | code found by the calibration |

## 3. Wake-up sequence

The controller is reset while en or ready is low. ready is a latch in the
core. It is set once the sense copy shows half the core current and pg stands
above vptat, which puts the amplifier's output sink in saturation, and it is
cleared only by en or by a loss of the core current, so the search's own
disturbances of pg cannot reset the controller. The release is synchronised
by two flip-flops. The states follow, one clock cycle each unless counted.

| State | Cycles | Loop | Amplifier inputs | Miller capacitor | Action |
|---|---|---|---|---|---|
| SYNC | 2 | closed | A, B | in | trim = 100000 |
| SETTLE | 3 | closed | A, B | in | loop settles |
| TRY(k) | 1 | closed | A, B | in | bit k of the trial code set |
| TEST(k) | 1, 2 for k = 1, 0 | open, gate held | both at A | out | bit k kept when ota_out is below pg at the strobe |
| RETRY | 1 | closed | A, B | in | the found code's other boundary set: code + 1 for an odd code, the code itself for an even one |
| RETEST | 3 | open, gate held | both at A | out | one code moved where the long test disagrees |
| FINAL | 4 | closed | A, B | in | final code, loop settles |
| DONE | | closed | A, B | in | done = 1 |

The comparator is strobed once a test, in the second half of its last cycle.
Half a trim step is steered from o1 to d1 while the loop is open, so a test
reads half a step low and the search ends on the code nearest the null
rather than the highest code below it. The re-test covers the boundary of
the found code that a one-cycle test of a higher bit decided (31 to 32 is
decided by bit 5). Codes 0 and 63 skip it.

Enable to done is the start-up time to ready, two synchroniser cycles and
26 or 27 clock cycles, about 0.86 ms after ready at 32.768 kHz. The figure
below shows a wake-up at tt from the wake testbench (extracted core, no
mismatch): the loop opens for each test, the trial codes move vptat, and
done rises after FINAL. After done the testbench forces codes 31 and 32 for
four cycles each to measure the closed-loop trim step. It is drawn by
`doc/plots.tcl` from the run's recorded waveforms.

![Wake-up at tt](wake_tt.png)

## 4. λ codes

The taps are placed from the loaded equation of the summing network and the
simulated V_CT(T) of the DTMOST under its R_top load (`model/code_table.tcl`,
which writes `model/code_table.txt`). The TC is the slope of the best straight
line of V_REF from −40 to 85 °C, divided by V_REF at 27 °C, from the network
equation at tt. The transistor-level TCs of the first table, simulated at tt,
agreed with the equation within 0.0005 %/°C; codes 6 and 7 were moved later
and their transistor-level TCs have not been simulated.

The table below gives each code with its tap and its TC.

| lam_sign | lam_mag | Side | Tap (kohm above vss) | TC (%/°C) | V_REF at 27 °C (mV) |
|---|---|---|---|---|---|
| 0 | 0 | P | 31.2 | 0.3225 | 108.8 |
| 0 | 1 | P | 53.7 | 0.3150 | 109.9 |
| 0 | 2 | P | 76.8 | 0.3075 | 110.9 |
| 0 | 3 | P | 100.5 | 0.3000 | 112.0 |
| 0 | 4 | P | 124.8 | 0.2925 | 113.1 |
| 0 | 5 | P | 149.7 | 0.2850 | 114.1 |
| 0 | 6 | P | 210.1 | 0.2675 | 116.6 |
| 0 | 7 | P | 273.9 | 0.2500 | 119.1 |
| 1 | 0 | N | 8.1 | 0.3360 | 107.0 |
| 1 | 1 | N | 36.4 | 0.3460 | 105.6 |
| 1 | 2 | N | 64.2 | 0.3560 | 104.4 |
| 1 | 3 | N | 91.6 | 0.3660 | 103.1 |
| 1 | 4 | N | 118.5 | 0.3760 | 101.9 |
| 1 | 5 | N | 144.9 | 0.3860 | 100.8 |
| 1 | 6 | N | 171.0 | 0.3960 | 99.7 |
| 1 | 7 | N | 196.8 | 0.4060 | 98.6 |

![TC of each code](code_table.png)

Eight codes on the P side cannot reach 0.250 %/°C with steps of 0.015 %/°C
below 0.28 %/°C, because that side starts below the pure PTAT coefficient of
0.333 %/°C and must hold 0.300 %/°C on a code. The two lowest codes therefore
take steps of 0.0175 %/°C so that the table spans the specified 0.25 to
0.40 %/°C. Inside 0.28 to 0.32 %/°C adjacent codes are 0.0075 %/°C apart.

## 5. Electrical characteristics

The figures below come from the sign-off run of `signoff run
signoff/gamutbias.toml` recorded in the README, on the extracted PTAT core
(capacitance only) with the other blocks as schematics with estimated wire
loads. The corners are tt (1.8 V, 27 °C), slow_cold (ss, 1.7 V, −40 °C,
resistors and capacitors high) and fast_hot (ff, 1.9 V, 85 °C, low). Where a
row is held with mismatch, six fixed-seed samples were run at each corner
besides the nominal run. Figures of the last sign-off run lists every run's
figures.

| Parameter | Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| V_REF, 0.30 %/°C code | 27 °C, tt | | 111.4 | | mV |
| V_REF error against 112 mV (1 + 0.003 (T − 27)) | every corner and sample | | | 1.60 | % |
| V_PTAT ratio error against T/300.15 K, −40 to 85 °C | worse of recalibrated and 27 °C code held, decision noise counted, 6 samples a corner | | | 0.357 | % |
| V_PTAT ratio error, recalibrated at each temperature | 6 samples a corner | | | 0.357 | % |
| V_PTAT ratio error, code held from 27 °C | at −40 and 85 °C, 6 samples a corner | | | 0.270 | % |
| Loop offset before calibration | 6 samples a corner | | | 438 | µV |
| Loop offset after calibration | 6 samples a corner | | | 31.2 | µV |
| Offset left by the calibration, in the local trim step | 6 samples a corner | −0.81 | | 0.61 | steps |
| Closed-loop trim step from code 31 to 32 | 6 samples a corner | 21.3 | | 52.1 | µV |
| Trim step, input-referred | nominal, tt (slow_cold, fast_hot) | | 38.8 (32.6, 46.4) | | µV |
| Amplifier input noise density at 1 kHz, estimate from .noise | −40 to 85 °C, every corner and sample | 90.5 | | 129.4 | nV/√Hz |
| Enable to done, V_REF within 0.1 % | every corner and sample | 882.6 | | 913.2 | µs |
| Core start-up to 1 % | en step, 10 µs and 1 ms ramps | | | 89.8 | µs |
| ibias_ccia | 27 °C, tt | | 402.6 | | nA |
| ibias_int | 27 °C, tt | | 201.3 | | nA |
| Bias current change, 0.3 to 1.3 V | slow_cold | | | 0.15 | % |
| Supply current, less delivered currents | tt, 1.8 V, 27 °C | | 1.63 | | µA |
| Supply rejection of V_REF | 1 kHz, every corner | 49.4 | | | dB |
| Supply rejection of V_REF | 10 kHz, every corner | 23.1 | | | dB |
| Loop phase margin | every corner | 64.0 | | | deg |
| Loop crossover | every corner | 11.0 | | 13.3 | kHz |
| Trim code under a 20 ms supply ramp, against the en step | slow_cold | | | 31 | LSB |

The offsets are the closed-loop difference between the amplifier's inputs.
Before calibration the trim is at mid-scale; after calibration it holds the
code found. The offset left by the calibration is also given in the local
step, the mean closed-loop step between the code found and the nearer of
codes 31 and 32, which the wake testbench forces for four cycles each after
done. The step from 31 to 32 is the DAC's major carry, positive in every run.
Two figures miss their limits: the V_PTAT ratio (0.357 % against 0.3 %, in
three of 18 samples) and the trim code under a 20 ms supply ramp (31 LSB
against 1 LSB); section 8 gives their causes. The supply rejection at 10 kHz
misses its 30 dB stretch goal. The noise density is an estimate from .noise
of the closed loop, because ngspice has no periodic noise analysis
(section 6).

## 6. Calibration over temperature

The amplifier's offset is a threshold mismatch and barely moves with
temperature, so the trim DAC is fed from a temperature-flat root: the pnp
base currents, which fall with temperature, and a copy of the first stage's
load current, which rises, sum in the DAC's root diode. In transient
operating points of the core's schematic at codes 16 and 48 (design runs
outside the sign-off), the input-referred step held within 1.5 % at tt and
fast_hot and 4 % at slow_cold from −40 to 85 °C, and a code found at one temperature still holds at another. The
V_PTAT ratio row is judged on the worse of two cases: the macro recalibrated
at each of −40, −10, 27, 55 and 85 °C, and the 27 °C code held at −40 and
85 °C. Over the six mismatch samples of each corner the recalibrated case
reached 0.357 % and the held case 0.270 % (`ptat_ratio`, error_pct,
error_recal_pct and error_held_pct). Toggling en recalibrates, but it
removes V_REF and both bias currents for about 0.9 ms, so a converting ADC
must pause.

The decision noise of the calibration is counted in those figures by
simulation. At each temperature the amplifier's input-referred noise density
is taken from .noise of the closed loop at 1 kHz (90.5 to 129.4 nV/√Hz from
−40 to 85 °C over the corners and samples), and a seeded Gaussian source of
that density is placed in series with the amplifier's input in the bench's
own copy of the netlist, live only while the loop is open for TEST. ngspice
has no periodic noise analysis, so the density is an estimate from .noise;
the 1 kHz value includes some flicker noise and is taken as flat over the
decisions' bandwidth. A one-cycle decision then sees about 20 µV rms, half
a step. The two last bits integrate three times as long and the re-test of
the found code's boundary five times as long, which lowers it by √3 and √5.

## 7. Drawn PTAT core

ptat_core is drawn by `layout/ptat_core.tcl` in batch Magic from the kit's
device generators, with its wiring placed by coordinates. Rows of devices
alternate with channels of met3 tracks, and nets that leave a channel run on
met4 spines over the rows. The core measures 266,860 µm², passes the kit's
DRC with no error and matches its schematic in LVS, and its extraction
(capacitance only) is the netlist that every testbench of the macro
simulates.

The matching is drawn as follows.

| Devices | Arrangement |
|---|---|
| pnp 1:8 | 3 x 3 array, the unit in the centre |
| R1, R2 | 134 µm unit segments interdigitated R2 R1 R2, a dummy at each end |
| base resistors | two segments each in the order unit, eight, eight, unit, a dummy at each end |
| precision copies A, B, vptat, I_P, I_N | four units of 20/10 each, in two rows of mirrored order, a dummy at each end of a row |
| amplifier input pair and loads | two series devices a side, common centroid in two rows each, end dummies |
| trim DAC | 8 x 8 units, each bit point-symmetric about the centre and bit 5 on a checkerboard, in a ring of dummies |
| Miller and boost capacitors | MIMs beside the pnp array, over no device |

Switching lines (cal, cc_en, their complements, the start-up and trim lines)
keep 10 µm from the spines of the amplifier's high-impedance nodes and an
empty track from them in every channel. The core's own loop, closed through
a kit hold switch onto 2.5 pF as in the macro (testbench core_loop), has a
phase margin of 65.9° to 69.9° on the extracted netlist at the three corners
in the CI run's `signoff run signoff/ptat_core.toml`.

![Drawn PTAT core](ptat_core_layout.png)

## 8. Verification status

Every binding row measured on transistors except the V_PTAT ratio is met at
the three corners on the extracted PTAT core, with six mismatch samples where
the row asks for them. The items below are open and stand in
`signoff/pending`.

| Item | State |
|---|---|
| V_PTAT ratio | 0.357 % worst (tt sample 4) against 0.3 %; three of 18 samples read above it, each with one step of residue between two temperatures, and the held code reads at most 0.270 % |
| Trim code under a 20 ms supply ramp (project row) | code 0 against 31 at slow_cold: ready rises at 1.41 V on a starved amplifier |
| Verilog-A model, λ fit and its three tests | not built, so shunt_ratio_error and model_agreement are not measured |
| Planted fault in the model | not built |
| Supply rejection at 10 kHz | 23.1 dB against the 30 dB stretch goal |
| CI time | 69.8 and 71.5 minutes on 8 cores and 404 and 429 CPU-minutes in the last two clean-clone runs, against a budget of 150 CPU-minutes |
| Crossed corners | every binding row met at nine crossings of process, supply, temperature and passives (the supply current, which binds only at tt, reaches 2.23 µA away from typical); the 10 kHz stretch goal is missed everywhere |

Two changes were tried for the open rows and not kept. Four pnp units a
side (4:32) halve the pnps' mismatch in XTI, which no offset trim can see,
and met the V_PTAT ratio on the extracted core at the three corners
(0.198 % worst, `signoff sim` of ptat_ratio at each corner), but the larger
array slowed the start-up at slow_cold to about 150 µs (`signoff sim` of
startup at slow_cold). A comparator of the
first stage's headroom in the set path of ready met the slow-ramp row on the
schematic (code 30 against 31, `signoff sim` of slow_ramp at slow_cold with
every block as a schematic); it had been added to the 4:32 core and was
removed with it. Design failures 52 and 53 and the two attempt records give
the details.

The drawn core passes its own configuration (DRC, LVS, extraction and the
core's loop at three corners), and its planted layout fault, a base resistor
joined to the wrong base net, fails LVS. The controller passes its
self-checking testbench (8767 checks, a wrong first decision planted among
them), the reset test in Icarus and the stock OpenROAD flow on sky130hd with
no violation and positive setup and hold slack at the slow and fast corners.
