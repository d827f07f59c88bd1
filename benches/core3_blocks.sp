* -----------------------------------------------------------------------------
* core3_blocks.sp    analog blocks around the core
* -----------------------------------------------------------------------------

.include ../cells/ptat_core.spice
.include ../cells/cal_hold.spice
.include ../cells/bias_dist.spice
.include ../cells/dtmost_cell.spice
.include ../cells/sum_network.spice


xr_s0 vctl steer0  0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_sl 0    steer_lo 0 sky130_fd_pr__res_high_po w=0.35 l=10

xcore vdd 0 en cal cc_en t5 t4 t3 t2 t1 t0 ota_out pg vptat ichain_p ichain_n ready ptat_core
xhold vdd 0 loop_en cmp_clk ota_out pg cmp cal_hold
xbias vdd 0 en pg ibias_ccia ibias_int idtm bias_dist
xdtm  0 idtm vct dtmost_cell
xsum  0 vct ichain_p ichain_n
+ steer0 steer_lo steer_lo steer_lo steer_lo steer_lo steer_lo steer_lo
+ steer_lo steer_lo steer_lo steer_lo steer_lo steer_lo steer_lo steer_lo
+ vrefp vrefn sum_network

cw_pg      pg       0 40f $ wire load estimate
cw_ota     ota_out  0 20f $ wire load estimate
cw_idtm    idtm     0 15f $ wire load estimate
cw_chainp  ichain_p 0 25f $ wire load estimate
cw_chainn  ichain_n 0 25f $ wire load estimate

xm_lc ibias_ccia ibias_ccia 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_li ibias_int  ibias_int  0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_vp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc_vn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
