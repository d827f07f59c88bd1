loop_stability  PTAT loop gain by Tian's method at the OTA output
* -----------------------------------------------------------------------------
* loop_stability.sp    PTAT loop phase margin, Tian probe
* -----------------------------------------------------------------------------

.include ../cells/ptat_core.spice
.include ../cells/cal_hold.spice
.include ../cells/bias_dist.spice
.include ../cells/dtmost_cell.spice
.include ../cells/sum_network.spice

* -----------------------------------------------------------------------------
* Supplies and static control levels
* -----------------------------------------------------------------------------

vsup  vdd  0 {vdd}
vctl  vctl 0 {vdd}

xr_en vctl en      0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_le vctl loop_en 0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_cc vctl cc_en   0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_ca 0    cal     0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_ck 0    cmp_clk 0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t5 vctl t5      0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t4 0    t4      0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t3 0    t3      0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t2 0    t2      0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t1 0    t1      0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t0 0    t0      0 sky130_fd_pr__res_high_po w=0.35 l=10

* -----------------------------------------------------------------------------
* Analog blocks as in gamutbias_analog, loop broken at the OTA output
* -----------------------------------------------------------------------------

xr_s0 vctl steer0  0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_sl 0    steer_lo 0 sky130_fd_pr__res_high_po w=0.35 l=10

xcore vdd 0 en cal cc_en t5 t4 t3 t2 t1 t0 ota_x pg vptat ichain_p ichain_n ready ptat_core
vprobe ota_x ota_y dc 0 ac 1
iprobe 0 ota_y dc 0 ac 0
xhold vdd 0 loop_en cmp_clk ota_y pg cmp cal_hold
xbias vdd 0 en pg ibias_ccia ibias_int idtm bias_dist
xdtm  0 idtm vct dtmost_cell
xsum  0 vct ichain_p ichain_n
+ steer0 steer_lo steer_lo steer_lo steer_lo steer_lo steer_lo steer_lo
+ steer_lo steer_lo steer_lo steer_lo steer_lo steer_lo steer_lo steer_lo
+ vrefp vrefn sum_network

cw_pg      pg       0 40f $ wire load estimate
cw_ota     ota_y    0 20f $ wire load estimate
cw_idtm    idtm     0 15f $ wire load estimate
cw_chainp  ichain_p 0 25f $ wire load estimate
cw_chainn  ichain_n 0 25f $ wire load estimate

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------

* bias outputs into their OTA tails, modelled as diodes at about 0.5 V
xm_lc ibias_ccia ibias_ccia 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_li ibias_int  ibias_int  0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_vp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc_vn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* absolute temperature for the live-core check
btk tk 0 v = temper + 273.15

.nodeset v(pg)=0.35 v(xcore.na)=1.0 v(xcore.nb)=1.0 v(xcore.inp)=1.0 v(xcore.inn)=1.0 v(xcore.nbias)=0.52 v(xcore.vstr)=0.8 v(xcore.det)=0 v(xcore.ok1)={vdd} v(xcore.o1)=0.8 v(xcore.d1)=0.8 v(xcore.tail)=0.35 v(xcore.vbase)=0.33 v(vptat)=0.1

.control
save all
op

save ota_y vprobe#branch
ac dec 20 10 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 100meg

let i1 = ac1.i(vprobe)
let v1 = ac1.v(ota_y)
let i2 = ac2.i(vprobe)
let v2 = ac2.v(ota_y)
let cross = i1*v2 - v1*i2
let tloop = (2*cross - v1 - i2)/(1 - 2*cross + v1 + i2)
let tmag = mag(tloop)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let dc_gain_db = tdb[0]
echo "loop_gain_dc_db = $&dc_gain_db"

let pm = 0
let fc = 0
let n = length(tmag)
let k = 1
while k < n
  if tmag[k-1] >= 1
    if tmag[k] < 1
      let frac = (0 - tdb[k-1])/(tdb[k] - tdb[k-1])
      let ph = tph[k-1] + frac*(tph[k] - tph[k-1])
      let fc = real(frequency[k-1]) + frac*(real(frequency[k]) - real(frequency[k-1]))
      let pm = 180 + ph
      break
    end
  end
  let k = k + 1
end
let vexp = 2*1.380649e-23*op1.v(tk)/1.602177e-19*ln(8)
let ratio = op1.v(vptat)/vexp
let vptat_mv = op1.v(vptat)*1000
echo "vptat_mv = $&vptat_mv"
if ratio < 0.7
  let pm = 0
end
if ratio > 1.3
  let pm = 0
end
echo "crossover_hz = $&fc"
echo "phase_margin_deg = $&pm"
.endc
.end
