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
`signoff sim` on one corner at a time with the benches below, two corners at
once on one core each, and writes build/crossed/summary.md. Each run is the
nominal one on the schematic netlists, with no mismatch sample.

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

The whole target took 4968 s of CPU (user and system, ngspice included) and
49 minutes of wall time on a shared 8-core machine.

## 3. Results

The table below gives the figure of each row at each corner. A figure in
bold misses its limit.

| Corner | Phase margin (deg) | Start-up (µs) | ccia compliance (%) | int compliance (%) | PSRR 1 kHz (dB) | Function error (%) | Enable to done (µs) | Offset after calibration (µV) | Supply current (µA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_1v7_hot | 81.6 | 114.2 | 0.088 | 0.101 | 56.3 | 0.07 | 791.1 | 14.8 | 2.21 |
| ff_1v7_cold | 76.1 | **152.0** | 0.116 | 0.135 | 54.9 | 1.14 | 791.1 | 16.0 | 1.41 |
| ff_1v7_hot | 81.4 | 122.0 | 0.093 | 0.106 | 55.4 | 0.94 | 760.6 | 20.6 | 2.30 |
| tt_rc_high | 84.3 | **152.2** | 0.088 | 0.104 | 53.5 | 0.55 | 760.6 | 25.4 | 1.62 |
| tt_rc_low | 75.0 | 95.8 | 0.075 | 0.087 | 58.4 | 0.50 | 760.6 | 26.1 | 2.16 |
| ss_rc_low_cold | 69.0 | 111.1 | 0.100 | 0.115 | 58.4 | 0.12 | 791.1 | 8.3 | 1.78 |
| ss_rc_low_hot | 76.3 | 91.8 | 0.080 | 0.091 | 59.0 | 0.04 | 791.1 | 15.7 | 2.59 |
| ff_rc_high_hot | 86.1 | 149.6 | 0.068 | 0.083 | 52.8 | 0.97 | 760.6 | 37.3 | 2.16 |
| ff_rc_high_cold | 81.7 | 144.4 | 0.111 | 0.132 | 53.0 | 1.08 | 760.6 | 36.0 | 1.26 |

The limits are 45 deg, 150 µs, 1 %, 40 dB, 5 %, 1000 µs, 400 µV and, at
tt with typical passives only, 2 µA. Every calibration ended on code 31, the
code of every start-up case was the en-step code, and the supply rejection at
10 kHz (23.8 to 28.9 dB) missed its 30 dB stretch goal at every corner.

## 4. Misses

### 4.1 Start-up after a 10 µs supply ramp

The core reached 1 % of its final current 152.0 µs after the ramp at
ff_1v7_cold and 152.2 µs at tt_rc_high, against 150 µs. The en step at
ff_rc_high_hot took 149.6 µs and the ramp at ff_rc_high_cold 144.4 µs, so
the high-resistance and cold corners all lie within 6 µs of the limit. The
sequence below was read from a rerun of the startup bench's ramp deck at
both failing corners with the core's inner nodes saved. The rerun is not part
of the target.

1. For 45 to 65 µs after vdd settles, the start-up kick and the loop work
   against each other. The OTA's input common mode (na, nb, the emitters
   over the base lift) is still charging, at 0.3 to 0.8 V against 0.86 V
   (tt_rc_high) and 0.96 V (ff_1v7_cold) in regulation. The tail node sits
   near vss (at most 0.04 V) for the first 15 to 20 µs and below its settled
   0.29 to 0.34 V after that, so the first stage is starved. When the core
   current sags and det fires the kick again, nbias is raised to 0.56 to
   0.59 V (0.50 to 0.54 V settled), o1 falls to 0.36 to 0.57 V, and the
   second stage drives ota_out and pg up against the kick's pull-down (to
   0.99 V at ff_1v7_cold and 1.55 V at tt_rc_high). The core current then
   collapses to nothing (vptat 0.6 mV at 60 µs and 0.9 mV at 51 µs), after
   which the kick restarts it with an overshoot to 143 and 192 mV.
2. ready rises with vptat at 40 to 41 % of its final value (the detector's
   own copy, vstr, at 49 to 60 %). At ff_1v7_cold it rises at 74.1 µs,
   falls at 78.3 µs as the kick fires once more, and rises again at
   83.8 µs. The 4.2 µs high pulse is shorter than the two clock periods
   of the controller's release, so the code was not affected, but ready did
   fall with en high.
3. The rest is the loop's own settling from about half current. The OTA's
   input difference falls from 22 to 5 mV in 45 µs at tt_rc_high, a time
   constant of about 28 µs, because the loop's bandwidth scales with the
   core current (crossover 8.8 kHz at tt_rc_high when settled, against
   14.1 kHz at tt_rc_low). vptat overshoots its settled value by 1.1 %
   (tt_rc_high) and 2.0 % (ff_1v7_cold) and re-enters the 1 % band 163 µs
   after the start of the ramp at both corners.

The high-resistance corners have the lowest core current (ΔVBE/R1), hence
the slowest loop and OTA, and the cold corners the highest input common mode
to reach. The en step at ff_rc_high_hot shows the third part alone: ready at
26 µs, vptat climbing from 52 to 138 mV and overshooting its 129.6 mV by
6.4 %, then decaying with a time constant of 20 to 28 µs.

### 4.2 Supply current away from typical

Every branch is a copy of ΔVBE/R, so the supply current follows temperature
and the resistor corner. The 2 µA row holds at tt, 1.8 V and 27 °C, where
the sign-off run gives 1.85 µA. With low resistors at the same process,
supply and temperature (tt_rc_low) it is 2.16 µA, and it reaches 2.59 µA at
ss_rc_low_hot. These figures bind nothing, but the 2 µA figure holds only
with typical passives.

### 4.3 Other observations

The bias currents stayed within the ±30 % window of the function row, from
283 nA (−9 %, ff_rc_high_cold) to 574 nA (+20 %, ss_rc_low_hot) for the
400 nA output. At ff_rc_high_hot the offset after calibration (37.3 µV, code
31) was about one LSB larger than before it (1.0 µV at mid-scale, code 32).
The 31|32 boundary is decided by the first, one-cycle decision of the
search. The lowest phase margin was 69.0 deg (ss_rc_low_cold).
