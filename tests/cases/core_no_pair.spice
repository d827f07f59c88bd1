* -----------------------------------------------------------------------------
* core_no_pair.spice    ptat_core with its input pair missing
* -----------------------------------------------------------------------------

.subckt ptat_core vdd vss cal
X11     d1    d1     vdd  vdd sky130_fd_pr__pfet_01v8 w=160 l=10
X12     o1    d1     vdd  vdd sky130_fd_pr__pfet_01v8 w=160 l=10
.ends ptat_core
