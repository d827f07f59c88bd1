* -----------------------------------------------------------------------------
* ptat_core.spice    delta-VBE core, loop OTA, trim DAC, start-up
* -----------------------------------------------------------------------------

.subckt ptat_core vdd vss en cal cc_en trim5 trim4 trim3 trim2 trim1 trim0
+ ota_out pg vptat ichain_p ichain_n ready

* -----------------------------------------------------------------------------
* Control inverters
* -----------------------------------------------------------------------------

xien_n  en_b    en     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xien_p  en_b    en     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xical_n cal_b   cal    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xical_p cal_b   cal    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicc_n  cc_en_b cc_en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicc_p  cc_en_b cc_en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xit5_n  trim5_b trim5  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit5_p  trim5_b trim5  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xit4_n  trim4_b trim4  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit4_p  trim4_b trim4  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xit3_n  trim3_b trim3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit3_p  trim3_b trim3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xit2_n  trim2_b trim2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit2_p  trim2_b trim2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xit1_n  trim1_b trim1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit1_p  trim1_b trim1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xit0_n  trim0_b trim0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit0_p  trim0_b trim0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* pnp array, 3x3 common centroid
* -----------------------------------------------------------------------------

* unit at the centre, eight around it
xq_c  vss bu na  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ centre, branch A
xq_nw vss b8 ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ring, branch B
xq_n  vss b8 ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ring, branch B
xq_ne vss b8 ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ring, branch B
xq_e  vss b8 ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ring, branch B
xq_se vss b8 ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ring, branch B
xq_s  vss b8 ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ring, branch B
xq_sw vss b8 ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ring, branch B
xq_w  vss b8 ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ring, branch B

* base resistors
* R1/ln 8 over-corrects the base-current term (-0.18 % at -40 C, tt) and
* none leaves +0.21 %, so 0.6 R1/ln 8 is used.
xrb_u bu vbase vss sky130_fd_pr__res_high_po w=0.35 l=155.4 $ 0.6 R1/ln 8, simulated best at tt and slow_cold
xrb_8 b8 vbase vss sky130_fd_pr__res_high_po w=0.35 l=155.4 $ same, separate net for the eight

* -----------------------------------------------------------------------------
* R1 and R2, 134.5 kohm unit segments
* -----------------------------------------------------------------------------

xr1_1  nb    r1_1  vss sky130_fd_pr__res_high_po w=0.35 l=134.2
xr1_2  r1_1  r1_2  vss sky130_fd_pr__res_high_po w=0.35 l=134.2
xr1_3  r1_2  r1_3  vss sky130_fd_pr__res_high_po w=0.35 l=134.2
xr1_4  r1_3  ne8   vss sky130_fd_pr__res_high_po w=0.35 l=134.2
xr2_1  vptat r2_1  vss sky130_fd_pr__res_high_po w=0.35 l=134.2
xr2_2  r2_1  r2_2  vss sky130_fd_pr__res_high_po w=0.35 l=134.2
xr2_3  r2_2  r2_3  vss sky130_fd_pr__res_high_po w=0.35 l=134.2
xr2_4  r2_3  r2_4  vss sky130_fd_pr__res_high_po w=0.35 l=134.2
xr2_5  r2_4  r2_5  vss sky130_fd_pr__res_high_po w=0.35 l=134.2
xr2_6  r2_5  r2_6  vss sky130_fd_pr__res_high_po w=0.35 l=134.2
xr2_7  r2_6  r2_7  vss sky130_fd_pr__res_high_po w=0.35 l=134.2
xr2_8  r2_7  vss   vss sky130_fd_pr__res_high_po w=0.35 l=134.2
xrd_1  vss   vss   vss sky130_fd_pr__res_high_po w=0.35 l=134.2 $ dummy
xrd_2  vss   vss   vss sky130_fd_pr__res_high_po w=0.35 l=134.2 $ dummy

* -----------------------------------------------------------------------------
* Degenerated copies on pg
* -----------------------------------------------------------------------------

* every copy is the same unit: W/L 20/10 over 3.0 Mohm in two 527 um2 segments
xrs_a1  vdd   sa_m  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_a2  sa_m  sa    vss sky130_fd_pr__res_high_po w=0.35 l=1507
xm_a    na    pg    sa  vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

xrs_b1  vdd   sb_m  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_b2  sb_m  sb    vss sky130_fd_pr__res_high_po w=0.35 l=1507
xm_b    nb    pg    sb  vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascodes with the gate at vss hold the drain near V_A
xrs_v1  vdd   sv_m  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_v2  sv_m  sv    vss sky130_fd_pr__res_high_po w=0.35 l=1507
xm_v    dv    pg    sv  vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc_v   vptat vss   dv  vdd sky130_fd_pr__pfet_01v8 w=20 l=2  ad=5.8 as=5.8 pd=40.58 ps=40.58

xrs_p1  vdd   sp_m  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_p2  sp_m  sp    vss sky130_fd_pr__res_high_po w=0.35 l=1507
xm_p    dp    pg    sp  vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc_p   ichain_p vss dp vdd sky130_fd_pr__pfet_01v8 w=20 l=2  ad=5.8 as=5.8 pd=40.58 ps=40.58

xrs_n1  vdd   sn_m  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_n2  sn_m  sn    vss sky130_fd_pr__res_high_po w=0.35 l=1507
xm_n    dn    pg    sn  vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc_n   ichain_n vss dn vdd sky130_fd_pr__pfet_01v8 w=20 l=2  ad=5.8 as=5.8 pd=40.58 ps=40.58

* OTA bias reference, with ng 0.3 V above nbias for the DAC ladder
xrs_r1  vdd   sr_m  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_r2  sr_m  sr    vss sky130_fd_pr__res_high_po w=0.35 l=1507
xm_r    ng    pg    sr  vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrg_1   ng    rg_1  vss sky130_fd_pr__res_high_po w=0.35 l=1004
xrg_2   rg_1  rg_2  vss sky130_fd_pr__res_high_po w=0.35 l=1004
xrg_3   rg_2  nbias vss sky130_fd_pr__res_high_po w=0.35 l=1004

* base lift, 2 Mohm below vbase, 7 Mohm above it for the ready detector
xrs_l1  vdd   sl_m  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_l2  sl_m  sl    vss sky130_fd_pr__res_high_po w=0.35 l=1507
xm_l    vstr  pg    sl  vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrl_1   vstr  rl_1  vss sky130_fd_pr__res_high_po w=0.35 l=1004
xrl_2   rl_1  rl_2  vss sky130_fd_pr__res_high_po w=0.35 l=1004
xrl_3   rl_2  rl_3  vss sky130_fd_pr__res_high_po w=0.35 l=1004
xrl_4   rl_3  rl_4  vss sky130_fd_pr__res_high_po w=0.35 l=1004
xrl_5   rl_4  rl_5  vss sky130_fd_pr__res_high_po w=0.35 l=1004
xrl_6   rl_5  rl_6  vss sky130_fd_pr__res_high_po w=0.35 l=1004
xrl_7   rl_6  vbase vss sky130_fd_pr__res_high_po w=0.35 l=1004
xrl_8   vbase rl_8  vss sky130_fd_pr__res_high_po w=0.35 l=1004
xrl_9   rl_8  vss   vss sky130_fd_pr__res_high_po w=0.35 l=1004

* -----------------------------------------------------------------------------
* Loop OTA
* -----------------------------------------------------------------------------

* input short: inp takes B in normal operation and A in TEST
xsb_n   inp   cal_b  nb  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb_p   inp   cal    nb  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa_n   inp   cal    na  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa_p   inp   cal_b  na  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn_n   inn   vdd    na  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, matches inp
xsn_p   inn   vss    na  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, matches inp

* first stage, 0.17 mV pair and 0.19 mV load offset at 1 sigma
xm_ib   o1    inp    tail vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm_ia   d1    inn    tail vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm_ld   d1    d1     vdd  vdd sky130_fd_pr__pfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm_lo   o1    d1     vdd  vdd sky130_fd_pr__pfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm_tail tail  nbias  vss  vss sky130_fd_pr__nfet_01v8 w=48 l=10 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 600 nA

* second stage, same current density as the loads
xm_2p   ota_out o1    vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=20 ad=15.66 as=15.66 pd=108.58 ps=108.58
xm_2n   ota_out nsink vss vss sky130_fd_pr__nfet_01v8 w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 200 nA

* The sink gate follows o1 through xc_boost above about 10 kHz. Without it
* the 600 nA tail slews o1 through Cc faster than 200 nA can pull ota_out
* down, and a large error drives pg up until the core current collapses.
xrsk_1  nbias nsk_m vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrsk_2  nsk_m nsink vss sky130_fd_pr__res_high_po w=0.35 l=1507
xc_boost o1   nsink sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bias mirror
xm_nb   nbias nbias  vss  vss sky130_fd_pr__nfet_01v8 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller compensation, opened in TEST
xrz     o1    nz     vss  sky130_fd_pr__res_high_po w=0.35 l=1004
xcc_n   nz    cc_en  nc   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc_p   nz    cc_en_b nc  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc     nc    ota_out sky130_fd_pr__cap_mim_m3_1 w=77 l=77 $ 12 pF, 70 deg at tt with the 1 Mohm zero resistor

* -----------------------------------------------------------------------------
* Trim DAC, M-2M ladder into o1 and d1
* -----------------------------------------------------------------------------

* The ladder runs in weak inversion with its output devices saturated, so
* o1 and d1 keep their high impedance. Bit k takes 2^k/64 of the root
* current and the terminator 1/64, into d1. The two-unit legs and the
* terminator are 3 % wider because one series unit passes slightly more than
* half of two in series, which had shrunk the step at the major carry to
* 0.4 LSB.
xm_dac  n5    nbias  vss vss sky130_fd_pr__nfet_01v8 w=1.16 l=10 ad=0.3364 as=0.3364 pd=2.9 ps=2.9
xm_h4   n4    ng n5 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_h3   n3    ng n4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_h2   n2    ng n3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_h1   n1    ng n2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_h0   n0    ng n1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_t1   t0    ng n0  vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xm_t2   t1    ng t0  vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xm_t3   d1    vdd t1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the bit switches

xm_va5  va5   ng n5  vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xm_vb5  vb5   ng va5 vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xm_o5   o1    trim5   vb5 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_d5   d1    trim5_b vb5 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_va4  va4   ng n4  vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xm_vb4  vb4   ng va4 vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xm_o4   o1    trim4   vb4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_d4   d1    trim4_b vb4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_va3  va3   ng n3  vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xm_vb3  vb3   ng va3 vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xm_o3   o1    trim3   vb3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_d3   d1    trim3_b vb3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_va2  va2   ng n2  vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xm_vb2  vb2   ng va2 vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xm_o2   o1    trim2   vb2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_d2   d1    trim2_b vb2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_va1  va1   ng n1  vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xm_vb1  vb1   ng va1 vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xm_o1   o1    trim1   vb1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_d1   d1    trim1_b vb1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_va0  va0   ng n0  vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xm_vb0  vb0   ng va0 vss sky130_fd_pr__nfet_01v8 w=1.03 l=2 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xm_o0   o1    trim0   vb0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_d0   d1    trim0_b vb0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58


* -----------------------------------------------------------------------------
* Start-up and power-down
* -----------------------------------------------------------------------------

* det is an inverter on vstr. Its pull-up is a long pfet that is fully on in a
* dead core and sits below threshold once vstr shows core current, so the kick
* holds from any state (en step or supply ramp) until the core passes about
* half its current, and it then draws only leakage.
xm_sen  su    en_b   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sup1 su2   vstr   su  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sup2 det   vstr   su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sdn  det   vstr   vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips at 0.5 V at slow_cold
xm_soff det   en_b   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_su   det   vdd    sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ det follows a supply ramp before the pfet can

* kick: OTA bias up and pg down. No nfet here is 0.42 um wide and long,
* because the kit's ss card for nfet_01v8 at W 0.42, L 16 to 20 has a negative
* pclm and turns every node of the deck into NaN.
xm_sk1  vdd   det    nsk vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_sk2  nsk   det    nse vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_se   nse   en     nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_kp1  pg    det    kp1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_kp2  kp1   det    kp2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_kp3  kp2   det    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The pull-ups on pg and o1 are 2 um long. At 0.15 um they leaked tens of nA
* at fast_hot, which added 0.8 mV to the OTA's offset and lifted the held pg
* by 47 mV during TEST, so the search settled about 10 codes off the null.
xm_pg   pg    en     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_po1  o1    en     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_pnb  nbias en_b   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Ready detector
* -----------------------------------------------------------------------------

* The second stage's sink conducts its full current with ota_out only a few
* tens of mV above vss, so it cannot tell a regulating loop from a railed one.
* pg is compared with vbase instead (0.19 V at slow_cold, where pg settles at
* 0.28 V), which puts the sink well into saturation before ready is allowed.

* comparator bias, 3 nA reference and 6 nA tail from nbias
xm_cr   cref  nbias  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_cm   cref  cref   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ct   ctail cref   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pg against vbase, pfet pair for the low common mode
xm_cg   cout  pg     ctail vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cb   cdio  vbase  ctail vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cd   cdio  cdio   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_co   cout  cdio   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cout is set high in power-down. The comparator has no bias for the first
* microseconds after en, while det still sits low from power-down, and a
* floating cout let ready pulse.
xm_pco  cout  en     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* regulating rises once pg is above vbase
xm_rgn  regulating cout vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rgp  regulating cref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ok1 rises once det has ended the kick, i.e. vstr shows half the core current
xiq1_n  ok1   det    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiq1_p  ok1   det    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna_n1  rdy_b ok1    na1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna_n2  na1   regulating na2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna_n3  na2   en     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna_p1  rdy_b ok1    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna_p2  rdy_b regulating vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna_p3  rdy_b en     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xird_n  ready rdy_b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xird_p  ready rdy_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

cw_pg    pg      vss 30f $ wire load estimate
cw_out   ota_out vss 10f $ wire load estimate
cw_na    na      vss 10f $ wire load estimate
cw_nb    nb      vss 10f $ wire load estimate
cw_o1    o1      vss 10f $ wire load estimate
cw_nbias nbias   vss 20f $ wire load estimate
cw_vbase vbase   vss 10f $ wire load estimate

.ends ptat_core
