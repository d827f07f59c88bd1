core3_test  TEST decision against the closed-loop offset, per code
* -----------------------------------------------------------------------------
* core3_test.sp    TEST decision against closed-loop offset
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
save ota_out pg cmp xcore.inp xcore.inn xcore.o1 xcore.d1 vptat xcore.nb xcore.na
foreach code $codes
  let c = $code
  let b = 0
  while b < 6
    let bit = floor(c/2^b) - 2*floor(c/2^(b+1))
    alter eb$&b gain=$&bit
    let b = b + 1
  end
  tran 0.2u $tstop
  let vid = (v(xcore.inp) - v(xcore.inn))*1e6
  let diff = (v(ota_out) - v(pg))*1e3
  meas tran vid_cl find vid at=199u
  meas tran d15 find diff at=$tstrobe
  meas tran pgd find v(pg) at=$tstrobe
  meas tran dkick max diff from=$tstrobe to=$tcmp
  meas tran pg0 find v(pg) at=199u
  meas tran o1a find v(xcore.o1) at=199u
  meas tran o1b find v(xcore.o1) at=$tstrobe
  meas tran cmpv find v(cmp) at=$tcmp
  let droop = (pgd - pg0)*1e3
  let do1 = (o1b - o1a)*1e3
  echo "code $code vid_cl_uv = $&vid_cl test_mv = $&d15 kick_max_mv = $&dkick pg_droop_mv = $&droop do1_mv = $&do1 cmp = $&cmpv"
  destroy all
end
.endc
.end
