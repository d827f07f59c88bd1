# gamutbias

gamutbias is a self-calibrating reference and bias macro for the shunt
current-sense ADC of a battery fuel gauge, in SKY130 at 1.8 V. It delivers a
differential reference V_REF = V_PTAT + V_CT/λ, whose temperature
coefficient is chosen from pins to match the shunt (0.25 to 0.40 %/°C, with
0.30 %/°C on a code), and two PTAT bias currents of 400 nA and 200 nA for the
ADC's amplifiers. A wake-up controller calibrates the loop amplifier's offset
by a SAR search each time the macro is enabled.

```
  en ─────────►┌──────────────── ptat_core ──────────────────┐── vptat (monitor)
               │ pnp 3x3 (1:8), base resistors, R1/R2        │── ready
               │ degenerated mirror: A, B, vptat, I_P, I_N    │
               │ loop OTA + 6-bit trim DAC, start-up          │
               └─┬───────────▲────────────▲─────────┬────┬────┘
              pg │   ota_out │  trim[5:0] │ cal     │I_P │I_N
                 ▼           │            │         │    │
          ┌── cal_hold ──┐   │   ┌────────┴───────┐ │    │
          │ C_hold (MIM) │   └───┤ gamutbias_ctrl ├◄── clk, en, ready,
          │ hold switch  ├─cmp──►│ SystemVerilog  │    lam_sign, lam_mag[2:0]
          │ comparator   │       └───────┬────────┘──► done, trim[5:0]
          └──────┬───────┘          steer[15:0]
              pg │                       │          │    │
        ┌────────┴─ bias_dist ─┐         ▼          ▼    ▼
        │ degenerated copy,    ├─► ibias_ccia   ┌── sum_network ──┐
        │ re-mirror to pgb,    ├─► ibias_int    │ R_P, R_top, two ├─► vrefp
        │ cascoded PMOS copies │                │ ladders, 16     ├─► vrefn
        └────────┬─────────────┘                │ steering NMOS   │
            I_D  ▼                              └────────▲────────┘
        ┌─ dtmost_cell ─┐ ────────── vct ────────────────┘
        └───────────────┘
```

## Results

RESULTS_TABLE

## Set-up

Two commands are used. The tools come with the machine (ngspice 45 with
Verilator for d_cosim, Icarus Verilog, OpenROAD-flow-scripts, the sky130A
PDK under `$PDK_ROOT`) and `signoff`, the sign-off tool this project needs.

| Command | What it does |
|---|---|
| `make` | builds the controller's co-simulation library and runs the wake-up at tt, printing V_REF, the bias currents, the trim code and the time to done |
| `make test` | runs the unit tests of the project's measurements, then `signoff run` on every configuration in `signoff/`, and prints the open items of `signoff/pending` |

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. A last
line of `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending` with its reason. `.ci/run` installs what is missing and
calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the macro top `gamutbias.spice` |
| `rtl/` | the controller and its co-simulation wrapper |
| `benches/` | ngspice testbenches and their Tcl measurements |
| `model/` | the λ code table generator |
| `flow/` | the controller through the stock OpenROAD flow on sky130hd |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, the logic testbenches, planted faults |
| `doc/` | datasheet, design review, design failures |
