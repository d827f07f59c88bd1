noise: amplifier noise referred to its input, and the SAR decision estimate
* -----------------------------------------------------------------------------
* noise.sp    loop noise at vptat and calibration decision noise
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
btemp  temp_probe 0 v = temper

* An input offset v_os moves vptat by v_os R2/R1 = 2 v_os inside the loop
* bandwidth, so half of the first stage's contribution to the vptat noise is
* the amplifier's input noise. A TEST decision integrates for half a clock
* cycle (15.26 us), a noise bandwidth of 1/(2 T) = 32.8 kHz, and the 1 kHz
* density is taken as flat over it, which includes some flicker noise.
.control
set num_threads=1
op
let expected = 2 * 1.380649e-23 * (v(temp_probe) + 273.15) / 1.602176634e-19 * ln(8)
set alive = 0
if abs(v(vptat) / expected - 1) <= 0.3
  set alive = 1
end
noise v(vptat) vsupply dec 20 10 100k 1
setplot noise1
* 20 points a decade from 10 Hz put 1 kHz at index 40
let first = 0 * onoise_spectrum
let first = first + (onoise.m.xa.xcore.xm_ia.msky130_fd_pr__nfet_01v8)^2
let first = first + (onoise.m.xa.xcore.xm_ib.msky130_fd_pr__nfet_01v8)^2
let first = first + (onoise.m.xa.xcore.xm_ld.msky130_fd_pr__pfet_01v8)^2
let first = first + (onoise.m.xa.xcore.xm_lo.msky130_fd_pr__pfet_01v8)^2
let density_1k = sqrt(first[40]) / 2
let f_check = frequency[40]
if abs(f_check / 1000 - 1) > 1e-3
  let density_1k = 1
end
let vptat_nv = 1e9 * onoise_spectrum[40]
let input_nv = 1e9 * density_1k
let decision_uv = 1e6 * density_1k * sqrt(1 / (2 * 15.26e-6))
if $alive = 0
  let input_nv = 1e6
  let vptat_nv = 1e6
  let decision_uv = 1e6
end
echo "vptat_noise_nv_rthz = $&vptat_nv"
echo "input_noise_nv_rthz = $&input_nv"
echo "decision_noise_uv = $&decision_uv"
.endc
.end
