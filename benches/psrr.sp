psrr: V_REF supply rejection at the closed-loop point
* -----------------------------------------------------------------------------
* psrr.sp    V_REF supply rejection
* -----------------------------------------------------------------------------

.include ../cells/gamutbias.spice
.include lib/fixture.spice
vsupply vdd 0 dc {vdd} ac 1
.include lib/static.spice
ben    en_src 0 v = v(vdd)
vtail  ota_vg_src 0 0.5
xvg    ota_vg ota_vg_src drive
xtailc 0 ibias_ccia ota_vg ota_tail
xtaili 0 ibias_int  ota_vg ota_tail
btemp temp_probe 0 v = temper

* Starting values near the closed-loop point. Without them the operating
* point failed at fast_hot and fell back to a transient one with vptat 14 %
* low, still inside the live-core window.
.nodeset v(xa.pg)=0.42 v(xa.xcore.na)=0.9 v(xa.xcore.nb)=0.9 v(xa.xcore.vbase)=0.28
+ v(xa.xcore.nbias)=0.5 v(xa.xcore.vstr)=0.85 v(xa.xcore.det)=0 v(xa.xcore.o1)=0.85
+ v(xa.xcore.d1)=0.85 v(vptat)=0.108

.control
set num_threads=1
op
let vptat_op = v(vptat)
let expected = 2 * 1.380649e-23 * (v(temp_probe) + 273.15) / 1.602176634e-19 * ln(8)
let vptat_mv = 1000 * vptat_op
echo "vptat_mv = $&vptat_mv"
set alive = 0
if abs(vptat_op / expected - 1) <= 0.3
  set alive = 1
end
ac dec 20 100 100k
let gain = db(v(vrefp) - v(vrefn))
meas ac gain_1k  find gain at=1k
meas ac gain_10k find gain at=10k
if $alive = 1
  let psrr_1k  = -gain_1k
  let psrr_10k = -gain_10k
else
  let psrr_1k  = 0
  let psrr_10k = 0
end
echo "psrr_1k_db = $&psrr_1k"
echo "psrr_10k_db = $&psrr_10k"
.endc
.end
