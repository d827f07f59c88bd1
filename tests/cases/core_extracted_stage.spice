* -----------------------------------------------------------------------------
* core_extracted_stage.spice    first stage as Magic extracts it
* -----------------------------------------------------------------------------

* Magic writes drain and source in either order: here every load has its
* source first, and the feed copy has vdd first too.
.subckt ptat_core vdd vss en cal cc_en trim5 trim4 trim3 trim2 trim1 trim0
+ ota_out pg vptat ichain_p ichain_n ready
X3 sb_i inp tail vss sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
X4 o1 inp sb_i vss sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
X5 tail inn sa_i vss sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
X6 sa_i inn d1 vss sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
X18 vdd d1 o1 vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=10
X57 vdd d1 d1 vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=10
X61 vdd d1 vbase vdd sky130_fd_pr__pfet_01v8 ad=0.696 pd=5.38 as=0.696 ps=5.38 w=2.4 l=10
C1 d1 cal 7.4e-16
.ends ptat_core
