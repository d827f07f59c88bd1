wake: enable to calibration done, whole macro with its controller
* -----------------------------------------------------------------------------
* wake.sp    whole-macro wake-up and calibration
* -----------------------------------------------------------------------------

.include ../cells/gamutbias.spice
.include lib/fixture.spice
.include lib/stimulus.spice
.model ctrl_logic d_cosim(simulation="$ROOT/build/cosim/gamutbias_ctrl_cosim.so")

.save v(en) v(done) v(x1.ready) v(x1.loop_en) v(phs)
+ v(vrefp) v(vrefn) v(capp) v(capn) v(vptat) v(ota_vg)
+ i(vsupply) i(vccia) i(vint)
+ v(x1.xanalog.xcore.inp) v(x1.xanalog.xcore.inn)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* The step probe reads the closed-loop step from code 31 to 32 after done.
echo 31 > probe_trim
* Steps are capped at 5 us, a sixth of the clock period, and every clock and
* sampler edge is a breakpoint that sets its own small steps.
tran 0.5u 1.5m 0 5u
wrdata wake.dat v(en) v(done) v(x1.ready) v(x1.loop_en) v(phs)
+ v(capp) v(capn) v(vptat) i(vsupply) i(vccia) i(vint)
+ v(x1.xanalog.xcore.inp) v(x1.xanalog.xcore.inn)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
