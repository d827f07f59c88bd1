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
* pnp array, 4:32 common centroid in a ring of dummies
* -----------------------------------------------------------------------------

* Three rows of twelve, four 3x3 blocks with a unit of A at each centre. The
* kit's pnp mismatch moves XTI with IS, which bends V_PTAT over temperature
* where no offset trim can reach it. Four units a side halve that against 1:8.
xq_a0   vss bu  na  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ branch A, block 0
xq_a1   vss bu  na  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ branch A, block 1
xq_a2   vss bu  na  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ branch A, block 2
xq_a3   vss bu  na  sky130_fd_pr__pnp_05v5_W3p40L3p40 $ branch A, block 3

xq_b0   vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b1   vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b2   vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b3   vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b4   vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b5   vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b6   vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b7   vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b8   vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b9   vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b10  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b11  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b12  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b13  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b14  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b15  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b16  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b17  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b18  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b19  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b20  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b21  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b22  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b23  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b24  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b25  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b26  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b27  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b28  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b29  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b30  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b31  vss b8  ne8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ring of 34 dummy units, every terminal on vss
xq_d0   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d1   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d2   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d3   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d4   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d5   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d6   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d7   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d8   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d9   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d10  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d11  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d12  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d13  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d14  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d15  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d16  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d17  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d18  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d19  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d20  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d21  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d22  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d23  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d24  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d25  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d26  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d27  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d28  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d29  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d30  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d31  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d32  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_d33  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

* base resistors
* None leaves about +0.2 % at -40 C. At the quarter current density of four
* units a side, 1.07 R1/ln 8 leaves 0.07 % or less at every corner before
* calibration.
xrb_u bu vbase vss sky130_fd_pr__res_high_po w=0.35 l=275 $ 1.07 R1/ln 8, simulated best at the three corners
xrb_8 b8 vbase vss sky130_fd_pr__res_high_po w=0.35 l=275 $ same, separate net for the eight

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

* every copy is the same unit: W/L 80/10 over 3.0 Mohm in two 527 um2
* segments. At 20/10 the A-to-B mismatch moved the V_PTAT ratio by 0.19 % a
* millivolt from -40 to 85 C, and one sample in six missed 0.3 %.
xrs_a1  vdd   sa_m  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_a2  sa_m  sa    vss sky130_fd_pr__res_high_po w=0.35 l=1507
xm_a    na    pg    sa  vdd sky130_fd_pr__pfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58

xrs_b1  vdd   sb_m  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_b2  sb_m  sb    vss sky130_fd_pr__res_high_po w=0.35 l=1507
xm_b    nb    pg    sb  vdd sky130_fd_pr__pfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58

* lvt cascodes with the gate on vbase hold each drain within 70 mV of V_A from
* -40 to 85 C, as vbase and V_EB fall together; with the gate at vss the gap
* moved by 0.26 V and put 0.14 % into the V_PTAT ratio at -40 C
xrs_v1  vdd   sv_m  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_v2  sv_m  sv    vss sky130_fd_pr__res_high_po w=0.35 l=1507
xm_v    dv    pg    sv  vdd sky130_fd_pr__pfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmc_v   vptat vbase dv  vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

xrs_p1  vdd   sp_m  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_p2  sp_m  sp    vss sky130_fd_pr__res_high_po w=0.35 l=1507
xm_p    dp    pg    sp  vdd sky130_fd_pr__pfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmc_p   ichain_p vbase dp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

xrs_n1  vdd   sn_m  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_n2  sn_m  sn    vss sky130_fd_pr__res_high_po w=0.35 l=1507
xm_n    dn    pg    sn  vdd sky130_fd_pr__pfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmc_n   ichain_n vbase dn vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* OTA bias reference, a quarter of a copy
xrs_r1  vdd    sr_1   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_r2  sr_1   sr_2   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_r3  sr_2   sr_3   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_r4  sr_3   sr_4   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_r5  sr_4   sr_5   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_r6  sr_5   sr_6   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_r7  sr_6   sr_7   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_r8  sr_7   sr     vss sky130_fd_pr__res_high_po w=0.35 l=1507
xm_r    nbias  pg     sr  vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 31 nA, small so its source follows pg within 1 us

* Core-current sense, just under half a copy. vstr reaches about 0.98 V at tt
* once the core carries its current, and it starts and ends the kick. Five
* source segments, not six, so that det trips before the kick has driven pg
* far past its operating point.
xrs_l1  vdd    sl_1   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_l2  sl_1   sl_2   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_l3  sl_2   sl_3   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_l4  sl_3   sl_4   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrs_l5  sl_4   sl     vss sky130_fd_pr__res_high_po w=0.35 l=1507
xm_l    vstr   pg     sl  vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same W/L as the copies, a twentieth of the area
xrdt1   vstr   rdt1   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrdt2   rdt1   rdt2   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrdt3   rdt2   rdt3   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrdt4   rdt3   rdt4   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrdt5   rdt4   rdt5   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrdt6   rdt5   rdt6   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrdt7   rdt6   rdt7   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrdt8   rdt7   rdt8   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrdt9   rdt8   rdt9   vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrdt10  rdt9   rdt10  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrdt11  rdt10  rdt11  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrdt12  rdt11  rdt12  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrdt13  rdt12  rdt13  vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrdt14  rdt13  vss    vss sky130_fd_pr__res_high_po w=0.35 l=1507

* Base lift and trim root
* The pnp base currents (about 16 nA at tt, falling with temperature) and a
* copy of the first stage's load current sum in the root diode. Mixed about
* half and half, they hold the input-referred LSB within 2 % from -40 to 85 C
* at tt and fast_hot and within 4 % at slow_cold, so that a held code holds.
* The root and the units sit on vbase, which lifts the pnp bases.
xm_feed vbase d1    vdd   vdd sky130_fd_pr__pfet_01v8 w=2.4 l=10 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1/67 of a load, about 9 nA
xm_root vbase vbase vss   vss sky130_fd_pr__nfet_01v8 w=500 l=8 ad=145 as=145 pd=1000.6 ps=1000.6 $ 200 DAC units, LSB 41 uV at tt

* -----------------------------------------------------------------------------
* Loop OTA
* -----------------------------------------------------------------------------

* input short: inp takes B in normal operation and A in TEST. The switches
* are 1 um wide: they carry no current, and at 4 um their charge moved the
* inputs' common mode by 0.7 mV on entering TEST.
xsb_n   inp   cal_b  nb  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb_p   inp   cal    nb  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa_n   inp   cal    na  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa_p   inp   cal_b  na  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn_n   inn   vdd    na  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches inp
xsn_p   inn   vss    na  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches inp

* first stage, 0.17 mV pair and 0.19 mV load offset at 1 sigma
xm_ib   o1    inp    sb_i vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two in series, W/L 20/40
xm_ib2  sb_i  inp    tail vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_ia   d1    inn    sa_i vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_ia2  sa_i  inn    tail vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_ld   d1    d1     vdd  vdd sky130_fd_pr__pfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.58 ps=320.58
xm_lo   o1    d1     vdd  vdd sky130_fd_pr__pfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.58 ps=320.58
xm_tail tail  nbias  vss  vss sky130_fd_pr__nfet_01v8 w=48 l=10 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 600 nA

* second stage, same current density as the loads
xm_2p   ota_out o1    vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=10 ad=31.32 as=31.32 pd=216.58 ps=216.58
xm_2n   ota_out nsink vss vss sky130_fd_pr__nfet_01v8 w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 200 nA

* The sink gate follows o1 through xc_boost above about 10 kHz. Without it
* the 600 nA tail slews o1 through Cc faster than 200 nA can pull ota_out
* down, and a large error drives pg up until the core current collapses.
xrsk_1  nbias nsk_m vss sky130_fd_pr__res_high_po w=0.35 l=1507
xrsk_2  nsk_m nsink vss sky130_fd_pr__res_high_po w=0.35 l=1507
xc_boost o1   nsink sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bias mirror
xm_nb   nbias nbias  vss  vss sky130_fd_pr__nfet_01v8 w=3.0 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 31 nA, tail at 600 nA

* Miller compensation, opened in TEST. Minimum switches, because the charge
* of a 2 um switch dragged ota_out by 20 mV through Cc when TEST began.
xrz     o1    nz     vss  sky130_fd_pr__res_high_po w=0.35 l=1004
xcc_n   nz    cc_en  nc   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc_p   nz    cc_en_b nc  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc     nc    ota_out sky130_fd_pr__cap_mim_m3_1 w=59 l=59 $ 7 pF

* -----------------------------------------------------------------------------
* Trim DAC, binary-weighted unit sources into o1 and d1
* -----------------------------------------------------------------------------

* Bit k is 2^k units of W/L 2.5/8, each about 0.16 nA, so one code step moves
* 0.32 nA between o1 and d1, about 40 uV at the input. Every unit is its own
* device: a bit drawn as one wide device ran at another current density than
* the narrow ones, which made the 31 to 32 step 1.6 LSB. 20 um2 a unit gives
* about 0.2 LSB at 1 sigma of DNL at that carry.
xm_u5_1   b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_2   b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_3   b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_4   b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_5   b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_6   b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_7   b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_8   b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_9   b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_10  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_11  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_12  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_13  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_14  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_15  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_16  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_17  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_18  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_19  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_20  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_21  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_22  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_23  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_24  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_25  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_26  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_27  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_28  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_29  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_30  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_31  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u5_32  b5    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_1   b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_2   b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_3   b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_4   b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_5   b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_6   b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_7   b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_8   b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_9   b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_10  b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_11  b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_12  b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_13  b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_14  b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_15  b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u4_16  b4    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u3_1   b3    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u3_2   b3    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u3_3   b3    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u3_4   b3    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u3_5   b3    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u3_6   b3    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u3_7   b3    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u3_8   b3    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u2_1   b2    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u2_2   b2    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u2_3   b2    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u2_4   b2    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u1_1   b1    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u1_2   b1    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_u0_1   b0    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Half-step unit, two units in series for half a unit's current, steered
* from o1 to d1 in TEST. The search keeps the highest code that tests low,
* so without it the residue lay between zero and one step; with TEST reading
* half a step low it lies within half a step of zero. bh stays at the level
* of o1 or d1, because a unit dumped to vdd left bh 0.3 V above d1, and its
* 22 fF of wiring then kicked d1 by over a millivolt on entering TEST.
xm_uh     bh    vbase hs  vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_uh2    hs    vbase vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm_hd   d1    cal     bh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_hv   o1    cal_b   bh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Steering switches are minimum devices: a W/L 1/2 switch formed its channel
* from d1 on entering TEST and moved the search by a code.
xm_o5   o1    trim5   b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_d5   d1    trim5_b b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_o4   o1    trim4   b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_d4   d1    trim4_b b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_o3   o1    trim3   b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_d3   d1    trim3_b b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_o2   o1    trim2   b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_d2   d1    trim2_b b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_o1   o1    trim1   b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_d1   d1    trim1_b b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_o0   o1    trim0   b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_d0   d1    trim0_b b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
xm_kp1  pg    det    kp1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 4, at 20 the drawn 4:32 core took 150 us to start at slow_cold
xm_kp2  kp1   det    kp2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_kp3  kp2   det    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* o1 is tied to d1 while the kick lasts. A dead core gives the amplifier no
* input it can trust, and its second stage, far stronger than the kick, held
* pg at 1 V after a 10 us supply ramp or with the trim at code 63. With o1 at
* d1 the second stage carries its own bias and no more, and the loop takes
* over from its balance point when the kick ends.
xm_kon  o1    det    d1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_kop  o1    ok1    d1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbase charge. The root diode and the DAC units hold about 50 pF on vbase,
* which the 30 nA of base and feed current would take hundreds of
* microseconds to lift, and the pnp emitters ride on it. A limited pull-up
* lifts vbase while the kick lasts and for about 15 us after it, because
* after a fast supply ramp the kick alone ends before vbase is up.
xm_pcn  pcg   det    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_pcp  pcg   vss    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_pc   pcg   vss    sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xm_vbc1 vbc1  pcg    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_vbc2 vbase vss    vbc1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
* pg is compared with vptat instead (82 mV at slow_cold, where pg settles at
* 0.28 V), which puts the sink into saturation before ready is allowed.

* comparator bias, 10 nA reference and 20 nA tails from nbias. cref drives
* about 1 pF of long pfet gates; at 3 nA it took 100 us to settle at
* slow_cold and held ready back until then.
xm_cr   cref  nbias  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cm   cref  cref   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ct   ctail cref   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pg against vptat, pfet pair for the low common mode
xm_cg   cout  pg     ctail vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cb   cdio  vptat  ctail vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cd   cdio  cdio   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_co   cout  cdio   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cout is set high in power-down. The comparator has no bias for the first
* microseconds after en, while det still sits low from power-down, and a
* floating cout let ready pulse.
xm_pco  cout  en     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* First-stage headroom. Under a slow supply ramp at slow_cold pg passes vptat
* at about 1.4 V, while d1 and o1 still sit on the tail and the first stage
* has no gain, so a search begun there ends on a wrong code. hout rises once
* d1 stands about n VT ln 40 (0.1 V) above tail, where the 40:1 mirror gives.
xm_ht   htail cref   vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA
xm_hd1  hdio  d1     htail vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_htl  hout  tail   htail vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_hm   hdio  hdio   vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ho   hout  hdio   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 times the diode
xm_pho  hout  en_b   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no headroom in power-down
xm_hgn  starved hout vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_hgp  starved cref vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regulating rises once pg is above vptat and the first stage has headroom
xm_rgn  regulating cout    vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rgh  regulating starved vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rgp  regulating cref    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ok1 rises once det has ended the kick, i.e. vstr shows half the core current
xiq1_n  ok1   det    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiq1_p  ok1   det    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ready latch
* Set once the core carries current and pg has left its rail, cleared only by
* en or by the core current itself. The search moves pg on purpose, and a
* ready that followed the comparator restarted the calibration.
xns_n1  set_b ok1    ns1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns_n2  ns1   regulating ns2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns_n3  ns2   en     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns_p1  set_b ok1    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns_p2  set_b regulating vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns_p3  set_b en     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xnc_n1  clear ok1    nc1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc_n2  nc1   en     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc_p1  clear ok1    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc_p2  clear en     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xic_n   clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xic_p   clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xlq_n1  held  set_b  nq1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlq_n2  nq1   held_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlq_p1  held  set_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlq_p2  held  held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlb_n1  held_b clear_b nb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlb_n2  nb1   held   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlb_p1  held_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlb_p2  held_b held  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Gate capacitance on both latch nodes. With only a few fF on them, a flip of
* the latch moved less charge than the simulator's charge tolerance (10 fC),
* so one accepted time point could hold the other state and reset the
* controller; about 35 fF each puts a flip well inside the truncation check.
xc_hq   vss   held   vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_hb   vdd   held_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xird_n  ready held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xird_p  ready held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends ptat_core
