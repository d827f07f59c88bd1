compliance: bias output current against output voltage
* -----------------------------------------------------------------------------
* compliance.sp    bias output current over a 0.3 to 1.3 V ramp
* -----------------------------------------------------------------------------

.include ../cells/gamutbias.spice
.include lib/fixture.spice

* -----------------------------------------------------------------------------
* Supply, enable, static controls and samplers
* -----------------------------------------------------------------------------

vsupply  vdd      0 {vdd}
venable  en_src   0 pwl(0 0 10u 0 10.02u {vdd})
.include lib/static.spice

* -----------------------------------------------------------------------------
* Output ramps
* -----------------------------------------------------------------------------

* Both outputs are held at 0.3 V through start-up, then ramped together to
* 1.3 V in 500 us, slow enough that the ramp's charging current is below 1 pA.
vccia    ccia_src 0 pwl(0 0.3 250u 0.3 750u 1.3 760u 1.3)
vint     int_src  0 pwl(0 0.3 250u 0.3 750u 1.3 760u 1.3)
xrccia   ibias_ccia ccia_src 0 sky130_fd_pr__res_high_po w=0.35 l=9.08   $ 10 kohm source resistance
xrint    ibias_int  int_src  0 sky130_fd_pr__res_high_po w=0.35 l=9.08   $ 10 kohm source resistance

* Thermometer for the live-core check
btemp    kelvin   0 v = temper + 273.15

.control
save vptat kelvin i(vccia) i(vint)
tran 0.5u 760u

* Live core: vptat within 30 % of 2 (kT/q) ln 8
meas tran vptat_now find v(vptat) at=245u
meas tran kelvin_now find v(kelvin) at=245u
let vptat_ideal = 2 * 1.380649e-23 * kelvin_now / 1.602177e-19 * ln(8)
let live = abs(vptat_now / vptat_ideal - 1) lt 0.3

* Change over the ramp, largest deviation relative to the 0.8 V value
let ccia = i(vccia)
let int  = i(vint)
meas tran ccia_mid find ccia at=500u
meas tran ccia_max max  ccia from=250u to=750u
meas tran ccia_min min  ccia from=250u to=750u
meas tran int_mid  find int  at=500u
meas tran int_max  max  int  from=250u to=750u
meas tran int_min  min  int  from=250u to=750u

let ccia_change = 100 * (ccia_max - ccia_min) / ccia_mid
let int_change  = 100 * (int_max - int_min) / int_mid
let ccia_na = 1e9 * ccia_mid
let int_na  = 1e9 * int_mid
let vptat_mv = 1e3 * vptat_now
if live = 0
  let ccia_change = 1e6
  let int_change  = 1e6
end

echo "vptat_mv = $&vptat_mv"
echo "ccia_na = $&ccia_na"
echo "int_na = $&int_na"
echo "ccia_change_pct = $&ccia_change"
echo "int_change_pct = $&int_change"
.endc
.end
