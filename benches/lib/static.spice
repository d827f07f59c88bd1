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

bsteer0  s0_src  0 v = (steer_index == 0)  * v(vdd)
bsteer1  s1_src  0 v = (steer_index == 1)  * v(vdd)
bsteer2  s2_src  0 v = (steer_index == 2)  * v(vdd)
bsteer3  s3_src  0 v = (steer_index == 3)  * v(vdd)
bsteer4  s4_src  0 v = (steer_index == 4)  * v(vdd)
bsteer5  s5_src  0 v = (steer_index == 5)  * v(vdd)
bsteer6  s6_src  0 v = (steer_index == 6)  * v(vdd)
bsteer7  s7_src  0 v = (steer_index == 7)  * v(vdd)
bsteer8  s8_src  0 v = (steer_index == 8)  * v(vdd)
bsteer9  s9_src  0 v = (steer_index == 9)  * v(vdd)
bsteer10 s10_src 0 v = (steer_index == 10) * v(vdd)
bsteer11 s11_src 0 v = (steer_index == 11) * v(vdd)
bsteer12 s12_src 0 v = (steer_index == 12) * v(vdd)
bsteer13 s13_src 0 v = (steer_index == 13) * v(vdd)
bsteer14 s14_src 0 v = (steer_index == 14) * v(vdd)
bsteer15 s15_src 0 v = (steer_index == 15) * v(vdd)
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
