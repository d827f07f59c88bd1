* -----------------------------------------------------------------------------
* stimulus.spice    supply, clock, enable, lambda code and loads
* -----------------------------------------------------------------------------

* Defaults: an en step at 10 us on a steady supply. Ramp cases set vdd_start
* to 0 and t_en to 0, which ties en to the rising supply.
.param vdd_start  = {vdd}
.param t_ramp     = 10u
.param t_en       = 10u
.param period     = 30.517578u
.param lam_sign   = 0
.param lam_mag2   = 0
.param lam_mag1   = 1
.param lam_mag0   = 1
.param vg_tail    = 0.5
.param en_start   = 0                 $ {vdd}: en high from the start, for an operating point
.param adc_held   = 0

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------
vsupply vdd 0 pwl(0 {vdd_start} 1u {vdd_start} {1u + t_ramp} {vdd})

* -----------------------------------------------------------------------------
* Clock, enable and code pins, each through a driver's impedance
* -----------------------------------------------------------------------------
vclock   clk_ideal 0 pulse(0 {vdd} {period/4} 20n 20n {period/2 - 20n} {period})
bclock   clk_src   0 v = min(v(clk_ideal), v(vdd))
xclk     clk clk_src drive

venable  en_ideal 0 pwl(0 {en_start} {t_en} {en_start} {t_en + 20n} {vdd})
benable  en_src   0 v = min(v(en_ideal), v(vdd))
xen      en en_src drive

blsign   ls_src 0 v = {lam_sign} * v(vdd)
blmag2   l2_src 0 v = {lam_mag2} * v(vdd)
blmag1   l1_src 0 v = {lam_mag1} * v(vdd)
blmag0   l0_src 0 v = {lam_mag0} * v(vdd)
xls      lam_sign ls_src drive
xl2      lam_mag2 l2_src drive
xl1      lam_mag1 l1_src drive
xl0      lam_mag0 l0_src drive

* -----------------------------------------------------------------------------
* Macro
* -----------------------------------------------------------------------------
x1 vdd 0 en clk lam_sign lam_mag2 lam_mag1 lam_mag0
+ vrefp vrefn ibias_ccia ibias_int vptat done trim5 trim4 trim3 trim2 trim1 trim0
+ gamutbias

* -----------------------------------------------------------------------------
* ADC loads
* -----------------------------------------------------------------------------
* Sampling phase phs in the first half of each clock period, discharge phd in
* the second, 200 ns apart. With adc_held = 1 the sampling switch closes at
* the start and stays closed, as in the static testbenches: V_REF carries the
* sampling capacitors without their switching edges, for the testbenches that
* read only vptat and the code.
.param phs_delay  = {adc_held ? 0 : period/4 + 0.1u}
.param phs_width  = {adc_held ? 1 : period/2 - 0.24u}
.param phd_delay  = {adc_held ? 1 : 3*period/4 + 0.1u}
.param adc_period = {adc_held ? 2 : period}
vphs   phs_src 0 pulse(0 {vdd} {phs_delay} 20n 20n {phs_width} {adc_period})
vphd   phd_src 0 pulse(0 {vdd} {phd_delay} 20n 20n {phs_width} {adc_period})
xphs   phs phs_src drive
xphd   phd phd_src drive
xsampp 0 vrefp phs phd capp adc_sample
xsampn 0 vrefn phs phd capn adc_sample

vtail  ota_vg_src 0 {vg_tail}
xvg    ota_vg ota_vg_src drive
vccia  ibias_ccia ccia_tail 0
vint   ibias_int  int_tail  0
xtailc 0 ccia_tail ota_vg ota_tail
xtaili 0 int_tail  ota_vg ota_tail

cw_vptat vptat 0 100f                                 $ probe load
