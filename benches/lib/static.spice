* -----------------------------------------------------------------------------
* static.spice    analog blocks held in the closed-loop state
* -----------------------------------------------------------------------------

* Control levels as the controller leaves them after done, each through a
* driver's impedance: loop closed, Miller capacitor in, trim at mid-scale and
* the 0.30 %/C code steered. The includer drives en_src.
.param steer_index = 3

bhigh  high_src 0 v = v(vdd)
xen    en      en_src   drive
xcc    cc_en   high_src drive
xloop  loop_en high_src drive
xt5    trim5   high_src drive
xrlow0  cal     0 sky130_fd_pr__res_generic_po w=1 l=20
xrlow1  cmp_clk 0 sky130_fd_pr__res_generic_po w=1 l=20
xrlow2  trim4   0 sky130_fd_pr__res_generic_po w=1 l=20
xrlow3  trim3   0 sky130_fd_pr__res_generic_po w=1 l=20
xrlow4  trim2   0 sky130_fd_pr__res_generic_po w=1 l=20
xrlow5  trim1   0 sky130_fd_pr__res_generic_po w=1 l=20
xrlow6  trim0   0 sky130_fd_pr__res_generic_po w=1 l=20

* One level a code, which a bench can step in time through its pwl.
* A B-source's '==' gave 0 for every code in ngspice 45, so numparam sets it.
.param level0  = {steer_index == 0 ? 1 : 0}
.param level1  = {steer_index == 1 ? 1 : 0}
.param level2  = {steer_index == 2 ? 1 : 0}
.param level3  = {steer_index == 3 ? 1 : 0}
.param level4  = {steer_index == 4 ? 1 : 0}
.param level5  = {steer_index == 5 ? 1 : 0}
.param level6  = {steer_index == 6 ? 1 : 0}
.param level7  = {steer_index == 7 ? 1 : 0}
.param level8  = {steer_index == 8 ? 1 : 0}
.param level9  = {steer_index == 9 ? 1 : 0}
.param level10 = {steer_index == 10 ? 1 : 0}
.param level11 = {steer_index == 11 ? 1 : 0}
.param level12 = {steer_index == 12 ? 1 : 0}
.param level13 = {steer_index == 13 ? 1 : 0}
.param level14 = {steer_index == 14 ? 1 : 0}
.param level15 = {steer_index == 15 ? 1 : 0}

vcode0  code0  0 dc {level0} pwl(0 {level0} 1 {level0})
vcode1  code1  0 dc {level1} pwl(0 {level1} 1 {level1})
vcode2  code2  0 dc {level2} pwl(0 {level2} 1 {level2})
vcode3  code3  0 dc {level3} pwl(0 {level3} 1 {level3})
vcode4  code4  0 dc {level4} pwl(0 {level4} 1 {level4})
vcode5  code5  0 dc {level5} pwl(0 {level5} 1 {level5})
vcode6  code6  0 dc {level6} pwl(0 {level6} 1 {level6})
vcode7  code7  0 dc {level7} pwl(0 {level7} 1 {level7})
vcode8  code8  0 dc {level8} pwl(0 {level8} 1 {level8})
vcode9  code9  0 dc {level9} pwl(0 {level9} 1 {level9})
vcode10 code10 0 dc {level10} pwl(0 {level10} 1 {level10})
vcode11 code11 0 dc {level11} pwl(0 {level11} 1 {level11})
vcode12 code12 0 dc {level12} pwl(0 {level12} 1 {level12})
vcode13 code13 0 dc {level13} pwl(0 {level13} 1 {level13})
vcode14 code14 0 dc {level14} pwl(0 {level14} 1 {level14})
vcode15 code15 0 dc {level15} pwl(0 {level15} 1 {level15})

bsteer0  s0_src  0 v = v(code0) * v(vdd)
bsteer1  s1_src  0 v = v(code1) * v(vdd)
bsteer2  s2_src  0 v = v(code2) * v(vdd)
bsteer3  s3_src  0 v = v(code3) * v(vdd)
bsteer4  s4_src  0 v = v(code4) * v(vdd)
bsteer5  s5_src  0 v = v(code5) * v(vdd)
bsteer6  s6_src  0 v = v(code6) * v(vdd)
bsteer7  s7_src  0 v = v(code7) * v(vdd)
bsteer8  s8_src  0 v = v(code8) * v(vdd)
bsteer9  s9_src  0 v = v(code9) * v(vdd)
bsteer10 s10_src 0 v = v(code10) * v(vdd)
bsteer11 s11_src 0 v = v(code11) * v(vdd)
bsteer12 s12_src 0 v = v(code12) * v(vdd)
bsteer13 s13_src 0 v = v(code13) * v(vdd)
bsteer14 s14_src 0 v = v(code14) * v(vdd)
bsteer15 s15_src 0 v = v(code15) * v(vdd)
xs0  steer0  s0_src  drive
xs1  steer1  s1_src  drive
xs2  steer2  s2_src  drive
xs3  steer3  s3_src  drive
xs4  steer4  s4_src  drive
xs5  steer5  s5_src  drive
xs6  steer6  s6_src  drive
xs7  steer7  s7_src  drive
xs8  steer8  s8_src  drive
xs9  steer9  s9_src  drive
xs10 steer10 s10_src drive
xs11 steer11 s11_src drive
xs12 steer12 s12_src drive
xs13 steer13 s13_src drive
xs14 steer14 s14_src drive
xs15 steer15 s15_src drive

xa vdd 0 en cal cc_en loop_en cmp_clk
+ trim5 trim4 trim3 trim2 trim1 trim0
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7
+ steer8 steer9 steer10 steer11 steer12 steer13 steer14 steer15
+ vrefp vrefn ibias_ccia ibias_int vptat ready cmp gamutbias_analog

* ADC samplers with the sampling switch closed
xsampp 0 vrefp high_src 0 capp adc_sample
xsampn 0 vrefn high_src 0 capn adc_sample
cw_vptat vptat 0 100f                                 $ probe load
