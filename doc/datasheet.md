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

The controller is reset while en or ready is low; ready rises when the core
current passes half its nominal value and the loop amplifier's output has left
its low rail. The release is synchronised by two flip-flops. The states
follow, one clock cycle each unless counted.

| State | Cycles | Loop | Amplifier inputs | Miller capacitor | Action |
|---|---|---|---|---|---|
| SYNC | 2 | closed | A, B | in | trim = 100000 |
| SETTLE | 3 | closed | A, B | in | loop settles |
| TRY(k) | 1 | closed | A, B | in | bit k of the trial code set |
| TEST(k) | 1, 2 for k = 1, 0 | open, gate held | both at A | out | comparator strobed at mid-cycle of the last cycle, bit k kept when ota_out is below pg |
| FINAL | 4 | closed | A, B | in | final code, loop settles |
| DONE | | closed | A, B | in | done = 1 |

Enable to done is therefore the start-up time to ready, two synchroniser
cycles and 23 clock cycles, about 0.79 ms at 32.768 kHz.

## 4. λ codes

The taps are placed from the loaded equation of the summing network and the
simulated V_CT(T) of the DTMOST under its R_top load (`model/code_table.tcl`,
which writes `model/code_table.txt`). The TC is the slope of the best straight
line of V_REF from −40 to 85 °C, divided by V_REF at 27 °C, from the network
equation at tt.

CODE_TABLE

Eight codes on the P side cannot reach 0.250 %/°C with steps of 0.015 %/°C
below 0.28 %/°C, because that side starts below the pure PTAT coefficient of
0.333 %/°C and must hold 0.300 %/°C on a code. The two lowest codes therefore
take steps of 0.0175 %/°C so that the table spans the specified 0.25 to
0.40 %/°C. Inside 0.28 to 0.32 %/°C adjacent codes are 0.0075 %/°C apart.

## 5. Electrical characteristics

CHARACTERISTICS

## 6. Calibration over temperature

The trim step is a ratio of the core current and scales with absolute
temperature, while the amplifier's offset is a threshold mismatch and barely
moves. A code found at one temperature therefore leaves a residue at another.
HELD_TEXT
Toggle en to recalibrate after the die temperature has moved by more than
RECAL_STEP, which removes V_REF and both bias currents for about 0.8 ms.

## 7. Verification status

STATUS
