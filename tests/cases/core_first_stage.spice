* -----------------------------------------------------------------------------
* core_first_stage.spice    ptat_core cut down to its first stage
* -----------------------------------------------------------------------------

.subckt other a b
xm_ib a inp b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other

.subckt ptat_core vdd vss en cal cc_en trim5 trim4 trim3 trim2 trim1 trim0
+ ota_out pg vptat ichain_p ichain_n ready
xsb_n   inp   cal_b  nb  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X7      o1    inp    sb_i vss sky130_fd_pr__nfet_01v8
+ w=20 l=20
X8      sb_i  inp    tail vss sky130_fd_pr__nfet_01v8 w=20 l=20
X9      d1    inn    sa_i vss sky130_fd_pr__nfet_01v8 w=20 l=20
X10     sa_i  inn    tail vss sky130_fd_pr__nfet_01v8 w=20 l=20
X11     d1    d1     vdd  vdd sky130_fd_pr__pfet_01v8 w=160 l=10
X12     o1    d1     vdd  vdd sky130_fd_pr__pfet_01v8 w=160 l=10
X13     vbase d1     vdd  vdd sky130_fd_pr__pfet_01v8 w=3.5 l=10
.ends ptat_core
