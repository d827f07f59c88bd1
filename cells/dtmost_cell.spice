* -----------------------------------------------------------------------------
* dtmost_cell.spice    dynamic-threshold pfet CTAT source
* -----------------------------------------------------------------------------

.subckt dtmost_cell vss idtm vct

* DTMOST
* Gate, drain and n-well all sit at vss, so the body follows the gate. The
* drawn source area sets the source-to-well diode that conducts at 85 C.
Xdtmost idtm vss vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W sets V_CT near 0.40 V at tt with I_D = 150 nA

* Tap to vct
Rwire idtm vct sky130_fd_pr__res_generic_m1 w=0.14 l=2 $ short metal piece so idtm and vct are separate pins

* Wire loads
Cidtm idtm vss 10f $ wire load estimate
Cvct  vct  vss 5f  $ wire load estimate

.ends dtmost_cell
