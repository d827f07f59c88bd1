core_loop  PTAT loop gain of the core alone by Tian's method at the OTA output
* -----------------------------------------------------------------------------
* core_loop.sp    phase margin of the core, hold switch and C_hold
* -----------------------------------------------------------------------------

.include ../cells/ptat_core.spice

* -----------------------------------------------------------------------------
* Supplies and static control levels
* -----------------------------------------------------------------------------

vsup  vdd  0 {vdd}
vctl  vctl 0 {vdd}

xr_en vctl en      0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_cc vctl cc_en   0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_ca 0    cal     0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t5 vctl t5      0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t4 0    t4      0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t3 0    t3      0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t2 0    t2      0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t1 0    t1      0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_t0 0    t0      0 sky130_fd_pr__res_high_po w=0.35 l=10

* -----------------------------------------------------------------------------
* Core, loop broken at the OTA output
* -----------------------------------------------------------------------------

xcore vdd 0 en cal cc_en t5 t4 t3 t2 t1 t0 ota_x pg vptat ichain_p ichain_n ready ptat_core
vprobe ota_x ota_y dc 0 ac 1
iprobe 0 ota_y dc 0 ac 0

* hold switch of cal_hold, held on
xr_sn vctl sw_n 0 sky130_fd_pr__res_high_po w=0.35 l=10
xr_sp 0    sw_p 0 sky130_fd_pr__res_high_po w=0.35 l=10
xsw_n ota_y sw_n pg 0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsw_p ota_y sw_p pg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_hold pg vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------

* chains into about the summing network's resistance
xr_lp ichain_p 0 0 sky130_fd_pr__res_high_po w=0.35 l=863 $ 865 kohm
xr_ln ichain_n 0 0 sky130_fd_pr__res_high_po w=0.35 l=324 $ 325 kohm
xc_vp vptat 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7           $ 100 fF probe

* absolute temperature for the live-core check
btk tk 0 v = temper + 273.15

.nodeset v(pg)=0.35 v(xcore.na)=1.1 v(xcore.nb)=1.1 v(xcore.inp)=1.1 v(xcore.inn)=1.1
+ v(xcore.nbias)=0.55 v(xcore.vstr)=0.9 v(xcore.det)=0 v(xcore.su)=1.7 v(xcore.pcg)=1.7
+ v(xcore.ok1)=1.7 v(xcore.o1)=0.65 v(xcore.d1)=0.65 v(xcore.tail)=0.4 v(xcore.vbase)=0.4

.control
save vptat tk
op

* The core has a second, stalled operating point with the start-up kick on,
* which Newton's method from the nodesets can reach on the extracted core.
* When vptat is more than 10 % off, the point is solved again from gmin
* stepping, and the AC analyses start from that point too.
let vexp = 2*1.380649e-23*v(tk)/1.602177e-19*ln(8)
let ratio = v(vptat)/vexp
if abs(ratio - 1) > 0.1
  option noopiter
  op
  let vexp = 2*1.380649e-23*v(tk)/1.602177e-19*ln(8)
  let ratio = v(vptat)/vexp
end

* -----------------------------------------------------------------------------
* Live core: vptat within 30 % of 2 (kT/q) ln 8
* -----------------------------------------------------------------------------

let vptat_mv = v(vptat)*1000
echo "vptat_mv = $&vptat_mv"
set dead = 0
if ratio < 0.7
  set dead = 1
end
if ratio > 1.3
  set dead = 1
end

* The AC plots are named by the order of the analyses, which depends on the
* number of operating points solved above.
save ota_y vprobe#branch
ac dec 20 10 100meg
set ac_voltage = "$curplot"
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 100meg
set ac_current = "$curplot"

* -----------------------------------------------------------------------------
* Loop gain
* -----------------------------------------------------------------------------

let i1 = {$ac_voltage}.i(vprobe)
let v1 = {$ac_voltage}.v(ota_y)
let i2 = {$ac_current}.i(vprobe)
let v2 = {$ac_current}.v(ota_y)
let cross = i1*v2 - v1*i2
let tloop = (2*cross - v1 - i2)/(1 - 2*cross + v1 + i2)
let tmag = mag(tloop)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let dc_gain_db = tdb[0]
echo "loop_gain_dc_db = $&dc_gain_db"

* -----------------------------------------------------------------------------
* First unity crossing, zero when none is found
* -----------------------------------------------------------------------------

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

if $dead > 0
  let pm = 0
end
echo "crossover_hz = $&fc"
echo "phase_margin_deg = $&pm"
.endc
.end
