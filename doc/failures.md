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
