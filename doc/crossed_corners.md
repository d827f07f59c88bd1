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

The run recorded here shared the 8-core machine with a sign-off run, so its
CPU time is not a measure of the target's cost. Two of its corners
(ss_1v7_hot and ff_1v7_cold) ran their startup bench under a 30-minute limit
and ran out of it; their startup bench was run again alone with the 60-minute
limit of the configuration.

## 3. Results

The table below gives the figure of each row at each corner. A figure in
bold misses its limit.

| Corner | Phase margin (deg) | Start-up (µs) | ccia compliance (%) | int compliance (%) | PSRR 1 kHz (dB) | Function error (%) | Enable to done (µs) | Offset after calibration (µV) | Residue (steps) | ready falls | Supply current (µA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v7_hot | 71.0 | 90.1 (rerun) | 0.087 | 0.100 | 50.9 | 0.14 | 913.2 | 2.5 | −0.08 | 0 | 1.90 |
| ff_1v7_cold | 62.4 | 99.5 (rerun) | 0.117 | 0.137 | 50.3 | 0.93 | 882.6 | 19.7 | −0.42 | 0 | 1.28 |
| ff_1v7_hot | 68.6 | 91.4 | 0.094 | 0.107 | 50.0 | 0.88 | 882.6 | 1.9 | −0.04 | 0 | 2.06 |
| tt_rc_high | 71.8 | 80.4 | 0.096 | 0.113 | 49.4 | 0.56 | 913.2 | 9.8 | −0.25 | 0 | 1.43 |
| tt_rc_low | 62.1 | 81.6 | 0.075 | 0.088 | 53.3 | 0.47 | 882.6 | 9.5 | −0.24 | 0 | 1.91 |
| ss_rc_low_cold | 57.4 | 90.0 | 0.101 | 0.116 | 52.5 | 0.11 | 913.2 | 26.2 | −0.80 | 0 | 1.66 |
| ss_rc_low_hot | 66.1 | 82.7 | 0.081 | 0.092 | 53.0 | 0.08 | 913.2 | 0.4 | −0.01 | 0 | 2.23 |
| ff_rc_high_hot | 73.0 | 134.9 | 0.081 | 0.096 | 48.1 | 0.92 | 882.6 | 3.7 | +0.08 | 0 | 2.01 |
| ff_rc_high_cold | 68.5 | 76.1 | 0.117 | 0.138 | 49.3 | 0.92 | 882.6 | 8.2 | −0.17 | 0 | 1.16 |

The limits are 45 deg, 150 µs, 1 %, 40 dB, 5 %, 1000 µs, 400 µV and, at
tt with typical passives only, 2 µA. Every calibration ended on code 31, the
code of every start-up case was the en-step code, ready never fell with en
high, and the closed-loop step from code 31 to 32 lay between 32.5 and
48.1 µV. The supply rejection at 10 kHz (22.2 to 26.9 dB) missed its 30 dB
stretch goal at every corner. These runs were made before the static
testbenches' code steering was mended (Design failures, entry 56), so their
supply rejection and compliance were simulated with every steering switch
open; at slow_cold the mended testbench moved the supply rejection by 0.2 dB
at 1 kHz and left compliance unchanged.

## 4. Misses

### 4.1 Start-up at ff_1v7_cold

In the recorded run the startup bench printed no start time at ff_1v7_cold,
because none of its three cases met its own definition. A start time was the
first moment after which vptat stays within 1 % of its value just before the
loop opens for the first TEST, up to that opening. At this corner the entry
into TEST pulls vptat down by about 5 % for 0.2 µs, and the simulator's time
points inside that edge fell outside the band. The bench's window and its
settled value now end 1 µs before the loop opens (Design failures, entry
51). Run again alone with that bench (`signoff sim tests/crossed/crossed.toml
startup --corner ff_1v7_cold`), the core settles 99.5 µs after the en step,
97.0 µs after the 10 µs ramp and 33.0 µs after the 1 ms ramp, all within
150 µs, with the en-step code in every case. The figure in the table is from
that run, and the other corners' start-up figures were read with the earlier
window. The dip itself, which reaches vptat through the drawing's
coupling, is not yet understood.

### 4.2 Supply current away from typical

Every branch is a copy of ΔVBE/R, so the supply current follows temperature
and the resistor corner. The 2 µA row holds at tt, 1.8 V and 27 °C, where
the sign-off run gives 1.63 µA. It reaches 2.06 µA at ff_1v7_hot, 2.01 µA at
ff_rc_high_hot and 2.23 µA at ss_rc_low_hot. These figures bind nothing.

### 4.3 Other observations

The lowest phase margin was 57.4 deg (ss_rc_low_cold) and the lowest
supply rejection at 1 kHz 48.1 dB (ff_rc_high_hot). The largest offset
left by the calibration was −0.80 of a step (ss_rc_low_cold, 26.2 µV). At
ss_1v7_hot the supply rejection deck's printed vptat (133.7 mV against
129.5 mV in the other benches) came from an operating point that had fallen
back to a transient one. The AC analysis computes its own operating point,
and at fast_hot, where the same fallback was seen, a rerun with a node set
gave the same figures; at ss_1v7_hot that has not been checked.
