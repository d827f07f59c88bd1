core3_kick  comparator kick on ota_out at the strobe
* -----------------------------------------------------------------------------
* core3_kick.sp    comparator kick on ota_out at the strobe
* -----------------------------------------------------------------------------

.include core3_blocks.sp

.param t_open   = 200u
.param t_strobe = 215u

vsup  vdd  0 {vdd}
vctl  vctl 0 {vdd}
ven   en_s 0 pwl(0 0 1u 0 1.02u {vdd})
xr_en en_s en 0 sky130_fd_pr__res_high_po w=0.35 l=10

* loop opens, inputs short and Miller capacitor leaves at one edge
vle   le_s 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 5n} 0)
vcal  ca_s 0 pwl(0 0 {t_open} 0 {t_open + 5n} {vdd})
vcc   cc_s 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 5n} 0)
vck   ck_s 0 pwl(0 0 {t_strobe} 0 {t_strobe + 5n} {vdd})
xr_le le_s loop_en 0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_ca ca_s cal     0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_cc cc_s cc_en   0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_ck ck_s cmp_clk 0 sky130_fd_pr__res_high_po w=0.35 l=10

* trim code
eb0   b0_s 0 vctl 0 0
eb1   b1_s 0 vctl 0 0
eb2   b2_s 0 vctl 0 0
eb3   b3_s 0 vctl 0 0
eb4   b4_s 0 vctl 0 0
eb5   b5_s 0 vctl 0 1
xr_t5 b5_s t5 0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t4 b4_s t4 0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t3 b3_s t3 0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t2 b2_s t2 0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t1 b1_s t1 0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t0 b0_s t0 0 sky130_fd_pr__res_high_po w=0.35 l=10

.option reltol=1e-5 vntol=1e-9 abstol=1e-15

.control
save ota_out pg xhold.ctail xhold.xo xhold.xg xhold.outa xhold.outb cmp cmp_clk
let c = 31
let b = 0
while b < 6
  let bit = floor(c/2^b) - 2*floor(c/2^(b+1))
  alter eb$&b gain=$&bit
  let b = b + 1
end
tran 0.2u 216u 0 2n
let diff = (v(ota_out) - v(pg))*1e3
let t = 214.99u
while t < 215.6u
  meas tran dd find diff at=$&t
  meas tran ct find v(xhold.ctail) at=$&t
  meas tran xo find v(xhold.xo) at=$&t
  meas tran xg find v(xhold.xg) at=$&t
  meas tran oa find v(xhold.outa) at=$&t
  meas tran ob find v(xhold.outb) at=$&t
  meas tran ck find v(cmp_clk) at=$&t
  let tu = (t - 215u)*1e9
  echo "kick t_ns $&tu diff_mv $&dd ctail $&ct xo $&xo xg $&xg outa $&oa outb $&ob clk $&ck"
  let t = t + 20n
end
.endc
.end
