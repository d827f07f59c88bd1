* -----------------------------------------------------------------------------
* cal_hold.spice    hold capacitor, hold switch, clocked comparator
* -----------------------------------------------------------------------------

.subckt cal_hold vdd vss loop_en cmp_clk ota_out pg cmp

* -----------------------------------------------------------------------------
* Hold
* -----------------------------------------------------------------------------

xc_hold pg vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF

xil_n  loop_b loop_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xil_p  loop_b loop_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pg sits 0.2 to 0.7 V above vss, so the nfet alone is well on. At 0.84 um
* the switch still adds no pole below a few MHz, and the charge it leaves on
* ota_out when TEST starts is a fifth of what a 4 um switch left.
xsw_n  ota_out loop_en pg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsw_p  ota_out loop_b  pg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Comparator
* -----------------------------------------------------------------------------

* pg sits 0.25 to 0.7 V above vss, so the latch has a pfet input pair
xic_n  clk_b cmp_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xic_p  clk_b cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ctail rests one threshold above pg between strobes and reaches vdd within
* 10 ns of the strobe, the time the latch takes to decide. Its source is cut
* off once the latch has decided (below).
xct    ctail clk_b tfeed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcin_o xo    cin_o ctail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcin_g xg    cin_g ctail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Both gates sit behind equal 2 Mohm resistors, so the strobe's kick through
* Cgs lands on both alike within the 10 ns decision. Wired straight to the
* light ota_out and the heavy pg, the kick skewed the threshold by 25 mV.
xrin_o ota_out cin_o vss sky130_fd_pr__res_high_po w=0.35 l=2000
xrin_g pg      cin_g vss sky130_fd_pr__res_high_po w=0.35 l=2000

* outb rises first when ota_out is above pg
xclp_a outa  outb  xo    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclp_b outb  outa  xg    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcln_a outa  outb  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcln_b outb  outa  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset to vss while cmp_clk is low
xcr_a  outa  clk_b vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcr_b  outb  clk_b vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcr_o  xo    clk_b vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcr_g  xg    clk_b vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Output latch
* -----------------------------------------------------------------------------

* NOR set-reset latch, both inputs low between strobes. clear holds cmp at 0
* while the loop is closed, so the latch has one DC state and draws no
* crowbar current before the first strobe. clear rises about 0.2 us after
* loop_en, long after the clock edge that ends TEST has sampled cmp.
xl1_na cmp   outa  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1_nb cmp   cmp_b vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1_nc cmp   clear vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1_pa l1m   outa  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl1_pc l1c   clear l1m   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl1_pb cmp   cmp_b l1c   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl2_na cmp_b outb  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2_nb cmp_b cmp   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2_pa l2m   outb  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl2_pb cmp_b cmp   l2m   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slow clear, fast release
xcl_p  clear loop_b vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl_n  clear loop_b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_cl  clear vss    sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* -----------------------------------------------------------------------------
* Latch node capacitors
* -----------------------------------------------------------------------------
* Each node of both latches carries about 35 fF of nfet gate, so that a flip
* moves some 50 fC. With the few fF of minimum devices alone a flip moved less
* than the simulator's charge tolerance: in a clean CI run (V_PTAT ratio
* testbench, fast_hot sample 4, -10 C) the latch flipped to its wrong state
* within a single 15 ns step, 40 ns after deciding on a 275 mV overdrive.
* With them the latch still splits within 30 ns of the strobe (same run),
* against the 15 us that cmp is held before it is read.
xc_oa  vss outa  vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_ob  vss outb  vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_q   vss cmp   vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_qb  vss cmp_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Tail cut-off after the decision
* -----------------------------------------------------------------------------
* The tail is fed only while both latch outputs are low. Fed for the whole
* 15 us hold while ota_out ran on to 1.4 V, the latch flipped within one
* 0.6 us time step at tt, -40 C (Design failures, entry 72); with no tail
* the decided latch holds with its inputs out of the loop, and cmp with it.
* A feed cut 0.6 us after the strobe through an RC kept the small decisions
* faster, but the latch flipped as its feed died.
xtd_a  tcut  outa  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtd_b  tfeed outb  tcut  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

cw_pg  pg      vss 20f $ wire load estimate
cw_out ota_out vss 10f $ wire load estimate
cw_cmp cmp     vss 5f  $ wire load estimate

.ends cal_hold
