* -----------------------------------------------------------------------------
* bias_dist.spice    PTAT bias outputs, cascoded, with power-down
* -----------------------------------------------------------------------------

.subckt bias_dist vdd vss en pg ibias_ccia ibias_int idtm

* -----------------------------------------------------------------------------
* Degenerated copy of pg
* -----------------------------------------------------------------------------

* The core's copy unit with twice its source resistance, so about I_core/2.
XRs1      vdd        deg_1    vss sky130_fd_pr__res_high_po w=0.35 l=1506.3 $ 1.5 Mohm, 527 um2
XRs2      deg_1      deg_2    vss sky130_fd_pr__res_high_po w=0.35 l=1506.3
XRs3      deg_2      deg_3    vss sky130_fd_pr__res_high_po w=0.35 l=1506.3
XRs4      deg_3      deg_src  vss sky130_fd_pr__res_high_po w=0.35 l=1506.3 $ 6 Mohm, I*R_S = 0.3 V at 50 nA
Xcopy     nref       pg     deg_src  vdd sky130_fd_pr__pfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ core copy unit

* NMOS re-mirror, 1:1, 50 nA into pgb
Xnin1     nref       nref   vss      vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, long for match
Xnout     pcas       nref   vss      vss sky130_fd_pr__nfet_01v8 w=1.82 l=4 ad=0.528 as=0.528 pd=4.22 ps=4.22 $ 50 nA from 55

* -----------------------------------------------------------------------------
* Wide-swing cascode reference
* -----------------------------------------------------------------------------

* The 50 nA through R_b puts pcas about 0.2 V below pgb, which is the VSD
* left to every source finger. Both stay in weak inversion at 1.3 V out.
Xpref     ref_mid    pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ source unit, 50 nA
Xpcref    pgb        pcas   ref_mid  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode unit
XRb1      pgb        rb1      vss sky130_fd_pr__res_high_po w=0.35 l=1003.96 $ 1 Mohm, R_b = 4 Mohm
XRb2      rb1        rb2      vss sky130_fd_pr__res_high_po w=0.35 l=1003.96 $ 1 Mohm
XRb3      rb2        rb3      vss sky130_fd_pr__res_high_po w=0.35 l=1003.96 $ 1 Mohm
XRb4      rb3        pcas     vss sky130_fd_pr__res_high_po w=0.35 l=1003.96 $ 1 Mohm

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------

* ibias_ccia, 8 fingers, 400 nA
Xsccia1   ccia_mid   pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ source finger, one unit of pgb, 50 nA
Xsccia2   ccia_mid   pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xsccia3   ccia_mid   pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xsccia4   ccia_mid   pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xsccia5   ccia_mid   pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xsccia6   ccia_mid   pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xsccia7   ccia_mid   pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xsccia8   ccia_mid   pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xcccia1   ibias_ccia pcas   ccia_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode finger, VSD of 0.25 V left at 1.3 V out
Xcccia2   ibias_ccia pcas   ccia_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xcccia3   ibias_ccia pcas   ccia_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xcccia4   ibias_ccia pcas   ccia_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xcccia5   ibias_ccia pcas   ccia_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xcccia6   ibias_ccia pcas   ccia_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xcccia7   ibias_ccia pcas   ccia_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xcccia8   ibias_ccia pcas   ccia_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ibias_int, 4 fingers, 200 nA
Xsint1    int_mid    pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ source finger, one unit of pgb, 50 nA
Xsint2    int_mid    pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xsint3    int_mid    pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xsint4    int_mid    pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xcint1    ibias_int  pcas   int_mid  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode finger, VSD of 0.25 V left at 1.3 V out
Xcint2    ibias_int  pcas   int_mid  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xcint3    ibias_int  pcas   int_mid  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xcint4    ibias_int  pcas   int_mid  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* idtm, 3 fingers, 150 nA
Xsdtm1    dtm_mid    pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ source finger, one unit of pgb, 50 nA
Xsdtm2    dtm_mid    pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xsdtm3    dtm_mid    pgb    vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xcdtm1    idtm       pcas   dtm_mid  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode finger, VSD of 0.25 V left at 1.3 V out
Xcdtm2    idtm       pcas   dtm_mid  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xcdtm3    idtm       pcas   dtm_mid  vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* -----------------------------------------------------------------------------
* Power-down
* -----------------------------------------------------------------------------

* With en low the core already holds pg at vdd; these pull pgb and pcas up.
Xoffgb    pgb        en     vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low leakage at 85 C
Xoffcas   pcas       en     vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low leakage at 85 C

* Wire loads
Cpgb      pgb        vss 25f $ wire load estimate
Cpcas     pcas       vss 25f $ wire load estimate
Cccia     ibias_ccia vss 30f $ wire load estimate
Cint      ibias_int  vss 30f $ wire load estimate

.ends bias_dist
