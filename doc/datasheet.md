# gamutbias datasheet

## 1. Description

gamutbias generates the reference and the bias currents of a shunt
current-sense ADC in a battery fuel gauge. The reference is
V_REF = V_PTAT + V_CT/λ. V_PTAT is the ΔVBE of a pnp_05v5 pair with a 1:8
emitter ratio (four units against 32), forced across R1 by a loop amplifier and copied into resistor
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

A Verilog-A model of V_REF (section 7), whose parameters are fitted from
simulations of the blocks at each corner, gives V_REF for every code and
temperature. It gives the TCs of the λ code table and the shunt ratio
error, and it agrees with the transistors within 0.2 %.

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
core. It is set once the sense copy shows half the core current, pg stands
above vptat, which puts the amplifier's output sink in saturation, and the
first stage's d1 stands about 0.1 V above its tail, so that the amplifier has
gain. It is cleared only by en or by a loss of the core current, so the
search's own disturbances of pg cannot reset the controller. The release is
synchronised by two flip-flops, and the controller starts in SETTLE. The
states follow, one clock cycle each unless counted.

| State | Cycles | Loop | Amplifier inputs | Miller capacitor | Action |
|---|---|---|---|---|---|
| SETTLE | 3 | closed | A, B | in | trim = 100000, loop settles |
| TRY(k) | 1, 2 for k = 4 and 3 | closed | A, B | in | bit k of the trial code set |
| TEST(k) | 1, 2 for k = 1, 0 | open, gate held | both at A | out | bit k kept when ota_out is below pg at the strobe |
| RETRY | 1 | closed | A, B | in | the found code's other boundary set: code + 1 for an odd code, the code itself for an even one |
| RETEST | 3 | open, gate held | both at A | out | one code moved where the long test disagrees |
| FINAL | 4 | closed | A, B | in | final code, loop settles |
| DONE | | closed | A, B | in | done = 1 |

The comparator is strobed once a test, in the second half of its last cycle.
Its tail is cut once either latch output rises, so the decided latch holds
with its inputs out of the loop until the clock edge that ends the test
reads cmp.
Half a trim step is steered from o1 to d1 while the loop is open, so a test
reads half a step low and the search ends on the code nearest the null
rather than the highest code below it. The re-test covers the boundary of
the found code that a one-cycle test of a higher bit decided (31 to 32 is
decided by bit 5). Codes 0 and 63 skip it.

The first two tests run far from the null for most parts, so ota_out can
end them some 600 mV from pg, and closing the loop then kicks the core while
the code moves by 16 or 8 steps. TRY(4) and TRY(3) therefore last two
cycles, because with one the core was still ringing when the next test began
at slow_cold and that test decided the wrong way (Design failures, entries
68 and 73).

done rises 28 clock periods after the first rising edge that sees en and
ready both high (24 for codes 0 and 63, which skip the re-test), so enable
to done is the time to ready, the wait for that edge and about 0.85 ms at
32.768 kHz. The figure
below shows a wake-up at tt from the wake testbench (extracted core, no
mismatch): the loop opens for each test, the trial codes move vptat, and
done rises after FINAL. After done the testbench forces codes 31 and 32 for
four cycles each to measure the closed-loop trim step. It is drawn by
`doc/plots.tcl` from the run's recorded waveforms.

![Wake-up at tt](wake_tt.png)

### 3.1 Mode changes

The controller's response to the changes that a system can make is given
below. Each is checked by the controller's self-checking testbench in
Icarus (logic_bench), cycle by cycle.

| Change | Behaviour |
|---|---|
| en pulse shorter than one clock period, from power-down | The reset is never released, because the release needs two rising clock edges with en and ready high. Every output keeps its reset value and done stays low. |
| en low during calibration, for any time | Every output returns to its reset value at once, and a comparator strobe in progress is cut short. The calibration starts again from SETTLE after the release that follows en's return, and done rises after the full count. |
| ready falls during calibration (a brown-out), then rises | As for en low. A fall of ready after done also clears done and the trim code, and the macro recalibrates. |
| λ code changed after done | steer follows at once, since the decoder is combinational. done and the trim code stay, and the loop's controls do not move. V_REF settles to the new code with a time constant of about 1.2 µs (R_P with the 800 fF sampler) and is within 0.01 % of its new value 15 µs after the change (model testbench, section 7, in the sign-off run). |
| Clock stopped during TEST, then restarted | The state is held, and the sequence resumes and ends with the same code on the same count of rising edges. With the clock stopped high, cmp_clk stays low. With the clock stopped low in a strobe cycle, cmp_clk stays high until the next rising edge, so each test still has one strobe. |

The analog side of a stopped clock was not simulated. While TEST lasts the
loop is open and the mirror gate is held on C_hold, whose droop is sized
for one clock cycle, so the clock must run during calibration. A code
found with the clock stopped for long inside TEST is not guaranteed.

## 4. λ codes

The taps are placed from the loaded equation of the summing network and the
simulated V_CT(T) of the DTMOST under its R_top load at tt
(`model/code_table.tcl`, which writes `model/code_table.txt`). The table
below gives each code's tap, as measured on the network at 27 °C, and its TC
and V_REF at 27 °C from the Verilog-A model fitted at each corner in the
sign-off run (section 7). The TC is the least-squares slope of V_REF from
−40 to 85 °C in steps of 1 °C, divided by V_REF at 27 °C.

<!-- model codes: generated by doc/model_tables.tcl, do not edit -->
| lam_sign | lam_mag | Side | Tap (kohm) | TC tt | TC slow_cold | TC fast_hot | V_REF tt (mV) | V_REF slow_cold (mV) | V_REF fast_hot (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | P | 31.1 | 0.3234 | 0.3234 | 0.3235 | 107.98 | 108.05 | 107.89 |
| 0 | 1 | P | 53.7 | 0.3158 | 0.3157 | 0.3162 | 109.03 | 109.19 | 108.83 |
| 0 | 2 | P | 76.8 | 0.3082 | 0.3080 | 0.3088 | 110.08 | 110.34 | 109.77 |
| 0 | 3 | P | 100.5 | 0.3007 | 0.3003 | 0.3014 | 111.14 | 111.50 | 110.72 |
| 0 | 4 | P | 124.8 | 0.2931 | 0.2927 | 0.2940 | 112.21 | 112.67 | 111.67 |
| 0 | 5 | P | 149.7 | 0.2855 | 0.2850 | 0.2866 | 113.28 | 113.85 | 112.62 |
| 0 | 6 | P | 210.1 | 0.2678 | 0.2672 | 0.2692 | 115.80 | 116.62 | 114.86 |
| 0 | 7 | P | 273.9 | 0.2501 | 0.2494 | 0.2518 | 118.33 | 119.42 | 117.09 |
| 1 | 0 | N | 8.1 | 0.3369 | 0.3372 | 0.3367 | 106.12 | 106.02 | 106.22 |
| 1 | 1 | N | 36.4 | 0.3470 | 0.3475 | 0.3465 | 104.79 | 104.56 | 105.03 |
| 1 | 2 | N | 64.2 | 0.3571 | 0.3579 | 0.3562 | 103.51 | 103.16 | 103.88 |
| 1 | 3 | N | 91.5 | 0.3672 | 0.3683 | 0.3659 | 102.28 | 101.81 | 102.78 |
| 1 | 4 | N | 118.4 | 0.3773 | 0.3787 | 0.3756 | 101.09 | 100.51 | 101.72 |
| 1 | 5 | N | 144.9 | 0.3874 | 0.3891 | 0.3853 | 99.94 | 99.25 | 100.70 |
| 1 | 6 | N | 171.0 | 0.3976 | 0.3996 | 0.3949 | 98.84 | 98.03 | 99.71 |
| 1 | 7 | N | 196.7 | 0.4077 | 0.4102 | 0.4046 | 97.77 | 96.85 | 98.76 |
<!-- model codes end -->

Eight codes on the P side cannot reach 0.250 %/°C with steps of 0.015 %/°C
below 0.28 %/°C, because that side starts below the pure PTAT coefficient of
0.333 %/°C and must hold 0.300 %/°C on a code. The two lowest codes therefore
take steps of 0.0175 %/°C so that the table spans the specified 0.25 to
0.40 %/°C. Inside 0.28 to 0.32 %/°C adjacent codes are 0.0075 %/°C apart.
The figure below shows V_REF of every code over temperature from the model
at tt (P codes in blue, N codes in red).

![V_REF of every code](vref_codes.png)

### 4.1 Choosing a code

The code whose TC is nearest the shunt's TC is used. For the 0.30 %/°C metal
shunt that is code 3 (lam_sign 0, lam_mag 3) at every corner, and the ratio
error after one gain trim at 27 °C is shown below.

![Shunt ratio error at the best code](shunt_error.png)

A shunt whose TC lies between two codes is read with an error that is
largest midway between them. The table below gives that worst case for each
part of the span: the shunt ratio error from −40 to 85 °C at the best code,
after one 27 °C gain trim, for a linear shunt whose TC is the mean of two
neighbouring codes' TCs at tt, from the model at each corner.

<!-- model steps: generated by doc/model_tables.tcl, do not edit -->
| Codes (TC at tt, %/°C) | Shunt TC (%/°C) | Worst error tt (%) | slow_cold (%) | fast_hot (%) |
|---|---|---|---|---|
| 7 (0.2501) and 6 (0.2678) | 0.2590 | 0.692 | 0.642 | 0.603 |
| 6 (0.2678) and 5 (0.2855) | 0.2767 | 0.685 | 0.645 | 0.642 |
| 5 (0.2855) and 4 (0.2931) | 0.2893 | 0.261 | 0.226 | 0.271 |
| 4 (0.2931) and 3 (0.3007) | 0.2969 | 0.256 | 0.227 | 0.291 |
| 3 (0.3007) and 2 (0.3082) | 0.3045 | 0.250 | 0.229 | 0.303 |
| 2 (0.3082) and 1 (0.3158) | 0.3120 | 0.244 | 0.232 | 0.282 |
| 1 (0.3158) and 0 (0.3234) | 0.3196 | 0.239 | 0.242 | 0.260 |
| 0 (0.3234) and 8 (0.3369) | 0.3302 | 0.486 | 0.506 | 0.476 |
| 8 (0.3369) and 9 (0.3470) | 0.3420 | 0.327 | 0.365 | 0.289 |
| 9 (0.3470) and 10 (0.3571) | 0.3521 | 0.319 | 0.379 | 0.263 |
| 10 (0.3571) and 11 (0.3672) | 0.3621 | 0.318 | 0.396 | 0.248 |
| 11 (0.3672) and 12 (0.3773) | 0.3722 | 0.323 | 0.416 | 0.232 |
| 12 (0.3773) and 13 (0.3874) | 0.3824 | 0.326 | 0.438 | 0.215 |
| 13 (0.3874) and 14 (0.3976) | 0.3925 | 0.330 | 0.464 | 0.196 |
| 14 (0.3976) and 15 (0.4077) | 0.4026 | 0.334 | 0.461 | 0.176 |
<!-- model steps end -->

Where neighbouring codes are at most 0.0102 %/°C apart (codes 5 to 0 on the P
side, 0.2855 to 0.3234 %/°C, and the whole N side, 0.3369 to 0.4077 %/°C at
tt), a shunt midway between two codes is read within 0.46 % at every
corner. The two lowest steps of the P side (codes 7, 6 and 5, 0.0177 %/°C apart) and the
step between the sides (codes 0 and 8, 0.0135 %/°C) are wider, and a shunt
midway is read with up to 0.69 %. There the error grows by about 0.08 % for
each 0.001 %/°C between the shunt and the nearest code (the table's mid-step
errors over their distance from the codes), so a shunt within
about 0.006 %/°C of a code is read within 0.5 %. These figures are the
model's, from the sign-off run.

A shunt with a second-order term, or a PCB trace, is matched by
running `model/lambda_fit.tcl` on the model's table with its own
coefficients (`tclsh model/lambda_fit.tcl TABLE TC1 TC2`, TC1 in 1/°C and TC2
in 1/°C²), which prints each code's worst error and the best code.

## 5. Electrical characteristics

The figures below come from `signoff run signoff/gamutbias.toml` in the
clean-clone CI run of commit 47cba3c (README, Run time; the run of commit
9bb8024 printed the same table), on the extracted PTAT core
(capacitance only) with the other blocks as schematics with estimated wire
loads. The corners are tt (1.8 V, 27 °C), slow_cold (ss, 1.7 V, −40 °C,
resistors and capacitors high) and fast_hot (ff, 1.9 V, 85 °C, low). Where a
row is held with mismatch, six fixed-seed samples were run at each corner
besides the nominal run. Figures of the last sign-off run lists every run's
figures.

| Parameter | Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| V_REF, 0.30 %/°C code | 27 °C, tt | | 111.2 | | mV |
| V_REF error against 112 mV (1 + 0.003 (T − 27)) | every corner and sample | | | 1.26 | % |
| Shunt ratio error, 0.30 %/°C shunt, best code (model) | −40 to 85 °C, one 27 °C gain trim, every corner | | | 0.111 | % |
| V_REF of the model against the transistors | 16 codes, 12 temperatures from −40 to 85 °C, every corner | | | 0.039 | % |
| Controller power at 32.768 kHz, after done (wake-up average) | tt Liberty, routed netlist, flow's power report | | 113.5 (142.8) | | nW |
| V_PTAT ratio error against T/300.15 K, −40 to 85 °C | worse of recalibrated and 27 °C code held, decision noise counted, 6 samples a corner | | | 0.254 | % |
| V_PTAT ratio error, recalibrated at each temperature | 6 samples a corner | | | 0.189 | % |
| V_PTAT ratio error, code held from 27 °C | at −40 and 85 °C, 6 samples a corner | | | 0.254 | % |
| Loop offset before calibration | 6 samples a corner | | | 880 | µV |
| Loop offset after calibration | 6 samples a corner | | | 26.6 | µV |
| Offset left by the calibration, in the local trim step | 6 samples a corner | −0.48 | | 0.54 | steps |
| Closed-loop trim step from code 31 to 32 | 6 samples a corner | 30.6 | | 65.2 | µV |
| Trim step, input-referred | nominal, tt (slow_cold, fast_hot) | | 43.2 (37.7, 50.9) | | µV |
| Amplifier input noise density at 1 kHz, estimate from .noise | −40 to 85 °C, every corner and sample | 90.0 | | 130.2 | nV/√Hz |
| Enable to done, V_REF within 0.1 % | every corner and sample | 882.7 | | 913.2 | µs |
| Core start-up to 1 % | en step, 10 µs and 1 ms ramps | | | 86.4 | µs |
| ibias_ccia | 27 °C, tt | | 401.9 | | nA |
| ibias_int | 27 °C, tt | | 201.0 | | nA |
| Bias current change, 0.3 to 1.3 V | slow_cold | | | 0.15 | % |
| Supply current, less delivered currents | tt, 1.8 V, 27 °C | | 1.67 | | µA |
| Supply rejection of V_REF | 1 kHz, every corner | 51.2 | | | dB |
| Supply rejection of V_REF | 10 kHz, every corner | 22.9 | | | dB |
| Loop phase margin | every corner | 64.4 | | | deg |
| Loop crossover | every corner | 11.1 | | 12.9 | kHz |
| Trim code under a 20 ms supply ramp, against the en step | slow_cold | | | 0 | LSB |

The offsets are the closed-loop difference between the amplifier's inputs.
Before calibration the trim is at mid-scale; after calibration it holds the
code found. The offset left by the calibration is also given in the local
step, the mean closed-loop step between the code found and the nearer of
codes 31 and 32, which the wake testbench forces for four cycles each after
done. The step from 31 to 32 is the DAC's major carry, positive in every run.
Every binding row is met in the sign-off run. One draw of the 30-draw
spread misses the V_PTAT ratio row (section 6.1). The V_PTAT ratio reads
0.254 % worst (slow_cold sample 5, with the 27 °C code held), under the
row's 0.3 % but above the 0.24 % that leaves a fifth of margin. The largest
offset after calibration is 26.6 µV (fast_hot sample 4) against the row's
400 µV, and the 21 wake-ups leave between −0.48 and +0.54 of the local
step, with a mean of +0.07. The supply rejection at 10 kHz misses its 30 dB
stretch goal. The noise density is an estimate from .noise of the closed
loop, because ngspice has no periodic noise analysis (section 6).

### 5.1 Supply budget

The supply current at tt, 1.8 V and 27 °C is shared among the branches as
sized in the netlist. The budget below gives the design currents of the
branches. The analog total was measured in the wake testbench after done,
and the controller's share comes from the flow's power report with the
activity of a gate-level simulation of the routed controller after done
(flow testbench, idle_power_nw, 113.5 nW at 1.8 V).

| Branch | Budget (nA) |
|---|---|
| core A, B and vptat copies | 300 |
| chain copies I_P and I_N | 200 |
| OTA bias, core-current sense and base-lift feed copies | 200 |
| loop OTA, 600 nA tail and 200 nA second stage | 800 |
| bias_dist's own copy and pgb reference | 150 |
| DTMOST feed I_D, which carries I_div | 150 |
| trim DAC, the ready comparators and start-up after start | 70 |
| sum of the analog budget | 1870 |
| analog, measured (wake at tt, idd_ua) | 1667 |
| controller, from the flow's power report | 63 |
| measured total, against 2000 | 1730 |

The measured analog current is 203 nA below the sum of the budget. The
branches were not measured one by one.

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
reached 0.189 % and the held case 0.254 % (`ptat_ratio`, error_pct,
error_recal_pct and error_held_pct). The held case is read in the
recalibrations at −40 and 85 °C themselves, which force the 27 °C code from
the second clock edge after done and read vptat three periods later. Where
the code found there differs from the 27 °C one, the loop is then still
settling from the step, by up to 21 ppm of vptat in the slow_cold samples
(`signoff sim` of ptat_ratio at slow_cold with six samples, against the
held-code runs from power-up of the clean CI run of commit 60fcade). Toggling en recalibrates, but it
removes V_REF and both bias currents for about 0.9 ms, so a converting ADC
must pause.

The decision noise of the calibration is counted in those figures by
simulation. At each temperature the amplifier's input-referred noise density
is taken from .noise of the closed loop at 1 kHz (90.0 to 130.2 nV/√Hz from
−40 to 85 °C over the corners and samples), and a seeded Gaussian source of
that density is placed in series with the amplifier's input in the bench's
own copy of the netlist, live only while the loop is open for TEST. ngspice
has no periodic noise analysis, so the density is an estimate from .noise;
the 1 kHz value includes some flicker noise and is taken as flat over the
decisions' bandwidth. A one-cycle decision then sees about 20 µV rms, half
a step. The two last bits integrate three times as long and the re-test of
the found code's boundary five times as long, which lowers it by √3 and √5.

A calibration runs at every rising edge of en and again after every fall of
ready (a brown-out of the core, section 3.1), and nothing else starts one.
Because the held code keeps the ratio within the figures above over the
whole temperature range, a running gauge need not recalibrate when its
temperature moves. Recalibration is worth its 0.9 ms only after an event
that can move the amplifier's offset itself, such as a long stop of the
clock inside TEST (section 3.1).

### 6.1 Spread over 30 mismatch draws

The sign-off judges the V_PTAT ratio row on six mismatch draws, which the
three corners share. `make spread` runs the same testbench at tt with 30
draws on the extracted core, outside CI. In its run on the circuits of this
revision (commit 47cba3c, `signoff sim signoff/gamutbias.toml ptat_ratio
--corner tt --samples 30`, 13.5 minutes on 8 cores beside `make crossed`,
build/spread/summary.md) the figures were:

| Figure | Mean (%) | σ (%) | Worst (%) |
|---|---|---|---|
| error_pct, worse of the two cases | 0.165 | 0.162 | 0.990 |
| error_recal_pct, recalibrated at each temperature | 0.143 | 0.166 | 0.990 |
| error_held_pct, 27 °C code held | 0.138 | 0.057 | 0.323 |

One draw misses the 0.3 % row: sample 28, whose recalibration at 27 °C
ended on code 16 where the other four temperatures found 28, because the
calibration comparator's latch settled into a wrong state during its hold
(Design failures, entry 72). That is not yet mended and stands in
`signoff/pending`. The other 29 draws read error_pct with a mean of 0.137 %
and a worst of 0.235 % (sample 5, the sign-off's tt sample 5), and the first
six draws read as in the sign-off run. The plan's budget gives the pnp pair
0.070 % at 1σ on the ratio for 4:32, to which the budget's other lines add.
The mean and σ above describe the magnitude of the worst error over the
range in each draw, not a signed error, so they are not a 1σ of the ratio.
The run before the changes to the controller's TRY cycles and to the
comparator (the circuits of commit 8e04888) read a mean of 0.141 %, a σ of 0.044 %
and a worst of 0.235 % over the same draws, with no draw above the row.

## 7. Verilog-A model

The model `model/gamutbias_vref.va` gives V_REF of one λ code over
temperature from the equations of the blocks: the PTAT core's ΔVBE, copies
of the core current in the chains and the DTMOST feed, V_CT of the DTMOST,
and the loaded summing network. It is compiled
by OpenVAF (`make model`) and loaded by ngspice through the sign-off's
start-up file. It uses no event or timer function, so it is continuous
in time and valid in DC, AC and transient analyses.

### 7.1 Equations

With T in kelvin, T0 = 300.15 K, V_T = kT/q and s(T) = 1 + res_tc1 (T − T0)
+ res_tc2 (T − T0)² the stretch of every res_high_po resistor:

| Quantity | Equation |
|---|---|
| ΔVBE across R1 | ΔV(T) = V_T (ln_ratio + xti_split ln(T/T0)) + v_offset |
| vptat | r2_over_r1 ΔV(T) |
| copies of the core current | I_P, I_N, I_D = i_p27, i_n27, i_d27 × ΔV(T)/ΔV(T0)/s(T) |
| V_CT at a DTMOST current I | vct_g0 − (vct_g0 − vct_27) T/T0 − vct_eta V_T ln(T/T0) + n_dtm V_T ln(I/(i_dtm27 T/T0)) |
| current into the tap | I_div = (V_CT(I_D − I_div) − I_X h s)/((r_top + h) s), with I_X the chain of the tap's side |
| outputs | vrefp = I_P r_p_side s + [side P] I_div h s, vrefn = I_N r_n_side s + [side N] I_div h s |

I_div is solved by four fixed-point passes, which settle it far below a
microvolt of V_REF, since V_CT moves by about 450 kΩ times a change of the
DTMOST current (n_dtm V_T/i_dtm27 with the parameters fitted at tt) against
the 8 MΩ of R_top. A code is given by side (+1 for
lam_sign 0, −1 for 1), tap (h, the tap's height above vss at 27 °C) and
r_top (R_top with the code's switch at 27 °C).

### 7.2 Parameters from the blocks

The model testbench (`benches/model.tcl`, a command testbench of the
sign-off) fits the parameters at each corner from simulations of the blocks
made in the same run, on the netlists that the sign-off gives (the extracted
PTAT core, the other blocks as schematics).

| Parameters | Simulation | Fit |
|---|---|---|
| ln_ratio, xti_split, v_offset | vptat of the core in the macro at 12 temperatures from −40 to 85 °C, read in the step of code 3 of the transient of section 7.3 | linear least squares of vptat/2 |
| i_p27, i_n27, i_d27 | the P and N chain currents and the DTMOST feed (DTMOST and R_top currents), read with vptat | least-squares scale of the copy law |
| vct_27, vct_g0, vct_eta, i_dtm27 | V_CT and the DTMOST current under its R_top load, read with vptat | linear least squares, with the slope term removed |
| n_dtm | dtmost_cell alone, fed at 1/√1.2 and √1.2 times its current in the macro, DC sweep of temperature | mean over the 12 temperatures |
| tap, r_top of each code | 16 copies of sum_network, each with one switch closed and vct held at 0.4 V, DC sweep of temperature | tap voltage over I_div, and 0.4 V over I_div less the tap |
| r_p_side, r_n_side, res_tc1, res_tc2 | a copy of sum_network with every switch open and 100 nA in each chain | value at 27 °C, and a quadratic in temperature of the P side |

r2_over_r1 is 2, the ratio of R2's unit segments to R1's, and is not
fitted. The parameters fitted at tt in the sign-off run are given below. In
that run the fit residuals over the three corners were at most 0.019 % for vptat, 0.020 % for the chain currents,
0.075 % for V_CT and 0.0001 % for the resistors. The DTMOST feed follows
the copy law within 0.56 %, which moves V_REF by far less, because it
enters only through n_dtm V_T ln(I). ln_ratio and v_offset are coefficients of
the fitted law rather than separate measurements: over −40 to 85 °C the terms
V_T, V_T ln(T/T0) and a constant are nearly collinear, and the base-current
terms of the pnp pair are absorbed in them.

<!-- model parameters: generated by doc/model_tables.tcl, do not edit -->
| Parameter | Value at tt | Unit |
|---|---|---|
| ln_ratio | 2.0311 |  |
| xti_split | 0.070299 |  |
| v_offset | 1631.5 | µV |
| i_p27 | 100.69 | nA |
| i_n27 | 100.69 | nA |
| i_d27 | 150.28 | nA |
| r_p_side | 1382.7 | kohm |
| r_n_side | 324.95 | kohm |
| res_tc1 | 504 | ppm/°C |
| res_tc2 | 1.213 | ppm/°C² |
| vct_27 | 383.68 | mV |
| i_dtm27 | 104.49 | nA |
| vct_g0 | 937.94 | mV |
| vct_eta | 0.23829 |  |
| n_dtm | 1.8308 |  |
<!-- model parameters end -->

### 7.3 Operating points that can be trusted

This core has settled at false DC points 12 to 13 % low before (design
failures 37 and 53). The transistor side of the model testbench therefore
solves no operating point from scratch. At each of the 12 temperatures one
transient starts from en rising with the controls held as after done
(loop closed, trim 100000), settles for 250 µs at code 3, then holds every
code for 20 µs in turn, and each code is read 0.5 µs before the next edge.
A reading is refused, and the testbench prints failing figures, when the
amplifier's inputs are more than 0.1 mV apart, the start-up kick is on
(det above a tenth of vdd), vptat is more than 0.5 % off its settled value
before the first step, or V_REF or vptat moved by more than 0.01 % over the
5 µs before the reading. The unit tests plant the false point of the design
review (inputs 17.8 mV apart, vptat at 56.2 mV against 103 mV) in a run's
table and show that it is refused.

### 7.4 Figures

| Figure | Definition |
|---|---|
| ratio_error_pct | the 20 mΩ shunt of 0.30 %/°C, simulated beside the model with 1 A through it, read against V_REF of each code from −40 to 85 °C in steps of 1 °C, normalised at 27 °C; its coefficients are fitted back from its simulated voltage, and the worst error of the best code is printed |
| vref_disagree_pct | the largest difference between the model and the transistors over 16 codes and 12 temperatures, with the trim at mid-scale on both sides |
| best_code, tc_pct_codeN, vref27_mv_codeN | the best code, and each code's TC and V_REF at 27 °C from the model |

The figures of the sign-off run recorded in the README are below.

| Corner | ratio_error_pct | vref_disagree_pct | best code |
|---|---|---|---|
| tt | 0.075 | 0.031 | 3 |
| slow_cold | 0.059 | 0.039 | 3 |
| fast_hot | 0.111 | 0.028 | 3 |

The stepped transient at the default reltol of 1e-3 agreed with one at 1e-5
within 1e-7 of V_REF at fast_hot, −40 °C (a design run of that transient
alone, outside CI), and the whole testbench at
fast_hot with reltol, vntol and abstol halved moved ratio_error_pct by
0.00004 % and vref_disagree_pct by 0.00002 % (`signoff sim`, outside CI).
The testbench took 4.6 to 5.0 CPU-minutes a corner, 14 over the three, in `signoff sim` runs of the three corners side by side.

## 8. Drawn PTAT core

ptat_core is drawn by `layout/ptat_core.tcl` in batch Magic from the kit's
device generators, with its wiring placed by coordinates. Rows of devices
alternate with channels of met3 tracks, and nets that leave a channel run on
met4 spines over the rows. The core measures 266,140 µm², passes the kit's
DRC with no error and matches its schematic in LVS, and its extraction
(capacitance only) is the netlist that every testbench of the macro
simulates.

The matching is drawn as follows.

| Devices | Arrangement |
|---|---|
| pnp 4:32 | four 3 x 3 blocks in a row, a unit of A at the centre of each, in a ring of 34 dummy units tied to vss |
| R1, R2 | 134 µm unit segments interdigitated R2 R1 R2, a dummy at each end |
| base resistors | two segments each in the order unit, eight, eight, unit, a dummy at each end |
| precision copies A, B, vptat, I_P, I_N | four units of 20/10 each, in two rows of mirrored order, a dummy at each end of a row |
| amplifier input pair and loads | two series devices a side, common centroid in two rows each, end dummies |
| trim DAC | 8 x 8 units, each bit point-symmetric about the centre and bit 5 on a checkerboard, in a ring of dummies |
| Miller and boost capacitors | MIMs beside the pnp array, over no device |
| ready latch | a W/L 2/2 gate capacitor of about 35 fF on each of its two nodes |

Switching lines (cal, cc_en, their complements, the start-up and trim lines)
keep 10 µm from the spines of the amplifier's high-impedance nodes, of the
core-current sense node vstr and of vptat, and an empty track from them in
every channel. With cc_en beside vstr, the entry into TEST had pulled vptat
5 % down (Design failures, entry 64). The core's own loop, closed through
a kit hold switch onto 2.5 pF as in the macro (testbench core_loop), has a
phase margin of 66.2° to 69.6° on the extracted netlist at the three corners
in the CI run's `signoff run signoff/ptat_core.toml`.

![Drawn PTAT core](ptat_core_layout.png)

## 9. Crossed corners

The locked corners pair slow process with low supply, cold and high
passives, and fast process with high supply, hot and low passives. Nine
crossings that the specification's ranges also allow (ss at 1.7 V and
85 °C; ff at 1.7 V and −40 and 85 °C; passives high and low at tt, low at ss
and high at ff, each cold and hot) were run once each outside CI with
`make crossed`, on the extracted core without mismatch, at commit 8e04888,
before the changes to the controller's TRY cycles and to the calibration
comparator. The summary below is that of the record Gamutbias at crossed
corners.

| Row | Worst over the nine crossings | Limit |
|---|---|---|
| Loop phase margin | 57.4° (ss, passives low, −40 °C) | at least 45° |
| Core start-up | 137.4 µs (ff, 1.9 V, passives high, 85 °C) | at most 150 µs |
| Bias current change, 0.3 to 1.3 V | 0.138 % (ff, 1.9 V, passives high, −40 °C) | at most 1 % |
| Supply rejection at 1 kHz | 49.2 dB (ff, 1.9 V, passives high, 85 °C) | at least 40 dB |
| Function error | 1.12 % (ff, −40 °C: 1.7 V, and 1.9 V with passives high) | at most 5 % |
| Enable to done, before the second TRY(4) and TRY(3) cycles | 852.1 µs | at most 1000 µs |
| Offset after calibration, nominal | 22.2 µV (ss, passives low, −40 °C) | at most 400 µV |
| Supply current (binds at tt with typical passives alone) | 2.24 µA (ss, passives low, 85 °C) | 2 µA |

Every crossing calibrated to code 31 or 32 with no fall of ready. The supply
rejection at 10 kHz misses its 30 dB stretch goal at every crossing (22.0 to
27.1 dB). The start-up at ff with high passives (137.4 µs hot, 121.1 µs
cold) is the slowest, within the row but above the 110 µs of the locked
corners. The model rows were not run at the crossings.

## 10. Verification status

Every binding row measured on transistors is met at the three corners on the
extracted PTAT core, with six mismatch samples where the row asks for them,
and both model rows are met at the three corners. The items below are open
and stand in `signoff/pending`.

| Item | State |
|---|---|
| Supply rejection at 10 kHz | 22.9 dB (slow_cold) against the 30 dB stretch goal |
| CI time | 22.0 minutes on 8 cores and 119 CPU-minutes in a clean-clone run of this tree alone on the machine (17.6 minutes and 97 CPU-minutes in a run of the same circuits an hour before), 150 to 175 CPU-minutes at the machine's speed of an earlier run, against a budget of 150 CPU-minutes |
| Start-up overshoot | vptat rises to about twice its final value during the kick's release at slow_cold (design runs), against the review's aim of 1.2 times |
| V_PTAT ratio margin | 0.254 % against the 0.24 % aim that leaves a fifth of the row's margin |
| V_PTAT ratio over 30 draws | tt sample 28 reads 0.99 % (`make spread`, outside CI), from a calibration comparator latch that settled into a wrong state during its hold (Design failures, entry 72) |

The V_PTAT ratio reads 0.254 % worst, under its 0.3 % row but above the
0.24 % aim that would leave a fifth of margin. The design carries the 4:32
pnp array in a ring of dummies (V_PTAT ratio record, attempt 2), the first
stage's headroom comparator in the set path of ready (slow-ramp record,
attempt 4), the kick resized for the array (Design failures, entry 62), the
comparators' bias raised fourfold (63), gate capacitors on the ready latch
(61) and on the calibration comparator's latches (67), vstr and vptat kept
clear of the TEST lines in the drawing (64), a second closed cycle after
each of the first two decisions, so that the core settles from a test's
kick before the next test (68 and 73), and a comparator tail that is cut
once the latch has decided, so that the decision holds through the test
(72). In the 30-draw spread one draw in 30 still read 0.99 % (section 6.1),
because the unfed latch left a floating node (72); that is not yet mended.

The drawn core passes its own configuration (DRC, LVS, extraction and the
core's loop at three corners), and its planted layout fault, a base resistor
joined to the wrong base net, fails LVS. The model's planted fault, the
steering switch of code 3 wired to the N ladder, fails the model agreement
row (6.6 to 7.7 % against 0.2 % at the three corners). The controller passes its self-checking testbench (13008
checks, with a wrong first decision and the mode changes of section 3.1
among them), the reset test in Icarus and the stock OpenROAD flow on
sky130hd with no violation and positive setup and hold slack at the slow and
fast corners.
