# gamutbias at crossed corners

## 1. Corners

The locked corners pair slow process with low supply, cold and high passives,
and fast process with high supply, hot and low passives. The specification's
ranges (1.7 to 1.9 V, −40 to 85 °C, process and passives independent) also
allow the crossings below, which `make crossed` runs once each, outside CI.

| Corner | Process | vdd (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v7_hot | ss | 1.7 | 85 | typical |
| ff_1v7_cold | ff | 1.7 | −40 | typical |
| ff_1v7_hot | ff | 1.7 | 85 | typical |
| tt_rc_high | tt | 1.8 | 27 | high |
| tt_rc_low | tt | 1.8 | 27 | low |
| ss_rc_low_cold | ss | 1.7 | −40 | low |
| ss_rc_low_hot | ss | 1.7 | 85 | low |
| ff_rc_high_hot | ff | 1.9 | 85 | high |
| ff_rc_high_cold | ff | 1.9 | −40 | high |

## 2. Runs

The corners are defined in tests/crossed/crossed.toml, which includes the
sign-off configuration and adds only these corners and one row. It lies
outside `signoff/`, so `make test` and CI never run it. `make crossed` calls
`signoff sim` on one corner at a time with the benches below and writes
build/crossed/summary.md. Each run is the nominal one, on the extracted PTAT
core with the other blocks as schematics, with no mismatch sample.

| Bench | Blocks exercised | Rows judged |
|---|---|---|
| loop_stability | ptat_core, cal_hold hold switch and C_hold | loop_phase_margin |
| startup | ptat_core start-up and ready, the controller | startup |
| compliance | bias_dist | ccia_bias_compliance, int_bias_compliance |
| psrr | the closed loop, dtmost_cell, sum_network | psrr_1k, psrr_10k |
| wake | every block, the cal_hold comparator, the controller | wake_time, function_corners, supply_current, offset_after_cal_nominal |

The locked offset row is judged over mismatch samples only, so the
configuration holds the same 400 µV limit on the nominal wake as
offset_after_cal_nominal. With `--corner`, signoff judges every row at the
corner given, including rows that the specification sets at one corner
(supply_current at tt, compliance at slow_cold). Such figures are recorded
here but bind nothing.

The run recorded here is that of the core at commit 8e04888 (the 4:32 pnp
array, the headroom comparator in ready's set path, vstr and vptat kept clear
of the TEST lines, and the calibration comparator's latch capacitors). It
shared the 8-core machine with a clean-clone CI run, so its CPU time (5,379 s
over the nine corners, 57.5 minutes of wall time with two corners at once) is
not a measure of the target's cost alone. The crossings were not run again
after the controller's TRY(4) and TRY(3) gained their second cycles, which
add two clock periods (61 µs) to enable to done, and the calibration
comparator a tail that is cut once it has decided (datasheet, section 3;
Design failures, entries 68, 72 and 73).

## 3. Results

The table below gives the figure of each row at each corner. A figure in
bold misses its limit.

| Corner | Phase margin (deg) | Start-up (µs) | ccia compliance (%) | int compliance (%) | PSRR 1 kHz (dB) | Function error (%) | Enable to done (µs) | Offset after calibration (µV) | Residue (steps) | ready falls | Supply current (µA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v7_hot | 71.2 | 82.7 | 0.089 | 0.101 | 52.2 | 0.31 | 852.1 | 20.7 | −0.56 | 0 | 1.92 |
| ff_1v7_cold | 62.2 | 70.5 | 0.117 | 0.137 | 52.1 | 1.12 | 852.1 | 17.1 | −0.33 | 0 | 1.31 |
| ff_1v7_hot | 68.7 | 106.5 | 0.093 | 0.105 | 51.2 | 1.00 | 821.6 | 11.2 | +0.22 | 0 | **2.09** |
| tt_rc_high | 71.6 | 95.0 | 0.092 | 0.108 | 50.7 | 0.73 | 821.6 | 8.1 | −0.18 | 0 | 1.47 |
| tt_rc_low | 62.1 | 47.6 | 0.077 | 0.091 | 55.0 | 0.64 | 821.6 | 7.9 | −0.18 | 0 | 1.95 |
| ss_rc_low_cold | 57.4 | 77.3 | 0.101 | 0.117 | 54.8 | 0.31 | 852.1 | 22.2 | −0.61 | 0 | 1.69 |
| ss_rc_low_hot | 66.7 | 60.0 | 0.079 | 0.089 | 54.4 | 0.24 | 852.1 | 14.1 | −0.38 | 0 | **2.24** |
| ff_rc_high_hot | 73.0 | 137.4 | 0.065 | 0.080 | 49.2 | 1.06 | 821.6 | 14.7 | +0.29 | 0 | **2.03** |
| ff_rc_high_cold | 68.0 | 121.1 | 0.116 | 0.138 | 50.7 | 1.12 | 821.6 | 6.6 | −0.12 | 0 | 1.17 |

The limits are 45 deg, 150 µs, 1 %, 40 dB, 5 %, 1000 µs, 400 µV and, at
tt with typical passives only, 2 µA. Every calibration ended on code 31 or
32 (32 at ss and 85 °C), the code of every start-up case was the en-step
code, ready never fell with en high, and the closed-loop step from code 31
to 32 lay between 36.6 and 54.0 µV. The supply rejection at 10 kHz (22.0 to
27.1 dB) missed its 30 dB stretch goal at every corner. Nothing that binds
failed.

## 4. Misses and observations

### 4.1 Supply current away from typical

Every branch is a copy of ΔVBE/R, so the supply current follows temperature
and the resistor corner. The 2 µA row holds at tt, 1.8 V and 27 °C. It
reaches 2.09 µA at ff_1v7_hot, 2.03 µA at ff_rc_high_hot and 2.24 µA at
ss_rc_low_hot. These figures bind nothing.

### 4.2 Start-up with high passives at ff

The slowest start-ups are at ff, 1.9 V, with high resistors and capacitors:
137.4 µs at 85 °C and 121.1 µs at −40 °C, both after the en step, within the
row's 150 µs but above the 110 µs that the locked corners keep (86.4 µs worst
in the clean CI run recorded in the README). Their cause was not looked
into further.

### 4.3 Other observations

The lowest phase margin was 57.4 deg (ss_rc_low_cold) and the lowest
supply rejection at 1 kHz 49.2 dB (ff_rc_high_hot). The largest offset
left by the calibration was −0.61 of a step (ss_rc_low_cold, 22.2 µV). The
supply rejection bench takes its operating point from a settled transient
and refuses one that fell back to a transient operating point, so no
corner's figure rests on such a fallback (Design failures, entry 65).

## 5. Earlier runs

The first run of the crossings, on the 3x3 core, found the start-up at
ff_1v7_cold unprinted (the TEST entry's dip fell inside the bench's window,
mended by Design failures, entry 51) and the start-up at tt with high
passives at 152 µs, both since mended. A run on the first drawing of the
4:32 core (commit affa86f) met every binding row as well, with start-up up
to 105.9 µs (ff_1v7_hot).
