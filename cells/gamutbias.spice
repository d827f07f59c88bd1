* -----------------------------------------------------------------------------
* gamutbias.spice    macro top: analog blocks and wake-up controller
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Analog blocks
* -----------------------------------------------------------------------------
.subckt gamutbias_analog vdd vss en cal cc_en loop_en cmp_clk
+ trim5 trim4 trim3 trim2 trim1 trim0
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7
+ steer8 steer9 steer10 steer11 steer12 steer13 steer14 steer15
+ vrefp vrefn ibias_ccia ibias_int vptat ready cmp

xcore vdd vss en cal cc_en trim5 trim4 trim3 trim2 trim1 trim0 ota_out pg vptat
+ ichain_p ichain_n ready ptat_core
xhold vdd vss loop_en cmp_clk ota_out pg cmp cal_hold
xbias vdd vss en pg ibias_ccia ibias_int idtm bias_dist
xdtm  vss idtm vct dtmost_cell
xsum  vss vct ichain_p ichain_n
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7
+ steer8 steer9 steer10 steer11 steer12 steer13 steer14 steer15
+ vrefp vrefn sum_network

* routing between blocks
cw_pg      pg      vss 40f   $ wire load estimate
cw_ota     ota_out vss 20f   $ wire load estimate
cw_idtm    idtm    vss 15f   $ wire load estimate
cw_chainp  ichain_p vss 25f  $ wire load estimate
cw_chainn  ichain_n vss 25f  $ wire load estimate
.ends gamutbias_analog

* -----------------------------------------------------------------------------
* Macro
* -----------------------------------------------------------------------------
.subckt gamutbias vdd vss en clk lam_sign lam_mag2 lam_mag1 lam_mag0
+ vrefp vrefn ibias_ccia ibias_int vptat done trim5 trim4 trim3 trim2 trim1 trim0

xanalog vdd vss en cal cc_en loop_en cmp_clk
+ trim5 trim4 trim3 trim2 trim1 trim0
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7
+ steer8 steer9 steer10 steer11 steer12 steer13 steer14 steer15
+ vrefp vrefn ibias_ccia ibias_int vptat ready cmp gamutbias_analog

xctrl vdd vss clk en ready cmp lam_sign lam_mag2 lam_mag1 lam_mag0
+ loop_en cal cc_en cmp_clk trim5 trim4 trim3 trim2 trim1 trim0
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7
+ steer8 steer9 steer10 steer11 steer12 steer13 steer14 steer15
+ done ctrl_cosim
.ends gamutbias

* The leaf blocks come from the sign-off netlist, so only the controller's
* co-simulation interface is included here.
.include ctrl_cosim.spice
