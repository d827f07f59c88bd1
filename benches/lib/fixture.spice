* -----------------------------------------------------------------------------
* fixture.spice    ADC loads and drivers around the macro
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Sampling capacitor of one V_REF side
* -----------------------------------------------------------------------------
* The capacitor is discharged to vss in phd and charged from vin in phs, as the
* ADC's input sampler does at 32 kHz.
.subckt adc_sample vss vin phs phd vcap
xsample vin phs vcap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ small, the cap settles in ns
xdump   vcap phd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap    vcap vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20    $ 800 fF sampling capacitor
cw_cap  vcap vss 10f                                  $ wire load estimate
.ends adc_sample

* -----------------------------------------------------------------------------
* OTA tail fed by a bias output
* -----------------------------------------------------------------------------
* A PMOS pair in its own well, drains into NMOS diodes, gates at vg.
.subckt ota_tail vss ibias vg
xleft   left  vg ibias ibias sky130_fd_pr__pfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xright  right vg ibias ibias sky130_fd_pr__pfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xdl     left  left  vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr     right right vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_tail ibias vss 30f                                 $ wire load estimate
.ends ota_tail

* -----------------------------------------------------------------------------
* Source impedance of a logic or clock driver
* -----------------------------------------------------------------------------
.subckt drive out in
xrdrive in out sky130_fd_pr__res_generic_po w=1 l=20   $ about 1 kohm
cw_pin out 0 20f                                      $ wire load estimate
.ends drive
