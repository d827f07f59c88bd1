core3_traj  ota_out against pg through a TEST cycle
* -----------------------------------------------------------------------------
* core3_traj.sp    ota_out against pg through TEST
* -----------------------------------------------------------------------------

.include core3_blocks.sp

.param t_open   = 200u
.param t_strobe = 300u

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
save ota_out pg xcore.o1 xcore.inp xcore.inn
foreach code 30 31
  let c = $code
  let b = 0
  while b < 6
    let bit = floor(c/2^b) - 2*floor(c/2^(b+1))
    alter eb$&b gain=$&bit
    let b = b + 1
  end
  tran 0.1u 247u
  let diff = (v(ota_out) - v(pg))*1e3
  let vid = (v(xcore.inp) - v(xcore.inn))*1e6
  let t = 199u
  while t < 247u
    meas tran dd find diff at=$&t
    meas tran oo find v(xcore.o1) at=$&t
    meas tran vv find vid at=$&t
    let tu = t*1e6
    echo "traj code $code t $&tu diff_mv $&dd o1 $&oo vid_uv $&vv"
    let t = t + 2u
  end
  destroy all
end
.endc
.end
