* -----------------------------------------------------------------------------
* ctrl_cosim.spice    co-simulated controller with output buffers
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Output buffers
* -----------------------------------------------------------------------------
* Every device is 0.35 um long because at 0.15 um the idle buffers leaked
* 1.5 uA at fast_hot, against 0.4 nA now. Each buffer is one inverter fed
* with the complement from the bridge, because a second stage doubled the
* transistors that every time step evaluates.
.subckt ctrl_buf_strong vdd vss in_b out
Xn    out  in_b vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 pF edge within 20 ns at slow_cold
Xp    out  in_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5  l=0.35 ad=1.31  as=1.31  pd=9.58 ps=9.58 $ three times the nfet for equal edges
.ends ctrl_buf_strong

.subckt ctrl_buf_small vdd vss in_b out
Xn    out  in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static code lines, 0.5 pF edge within 16 ns at slow_cold
Xp    out  in_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1  ps=3.1
.ends ctrl_buf_small

* -----------------------------------------------------------------------------
* Controller
* -----------------------------------------------------------------------------
.subckt ctrl_cosim vdd vss clk en ready cmp lam_sign lam_mag2 lam_mag1 lam_mag0
+ loop_en cal cc_en cmp_clk trim5 trim4 trim3 trim2 trim1 trim0
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7
+ steer8 steer9 steer10 steer11 steer12 steer13 steer14 steer15
+ done

* input bridges
Ain [clk en ready cmp lam_sign lam_mag2 lam_mag1 lam_mag0]
+ [d_clk d_en d_ready d_cmp d_lam_sign d_lam_mag2 d_lam_mag1 d_lam_mag0] ctrl_adc
.model ctrl_adc adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})

* logic
* The library takes one input and one output vector, and its first port is
* the most significant bit, so the order below is the wrapper's concatenation.
* The model ctrl_logic is defined by each deck, because signoff expands $ROOT
* in a deck but not in a cell:
*   .model ctrl_logic d_cosim(simulation="$ROOT/build/cosim/gamutbias_ctrl_cosim.so")
Alogic [d_clk d_en d_ready d_cmp d_lam_sign d_lam_mag2 d_lam_mag1 d_lam_mag0]
+ [d_loop_en d_cal d_cc_en d_cmp_clk d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_steer15 d_steer14 d_steer13 d_steer12 d_steer11 d_steer10 d_steer9 d_steer8 d_steer7 d_steer6 d_steer5 d_steer4 d_steer3 d_steer2 d_steer1 d_steer0 d_done] ctrl_logic

* output bridges, inverting
Aout [d_loop_en d_cal d_cc_en d_cmp_clk d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_steer15 d_steer14 d_steer13 d_steer12 d_steer11 d_steer10 d_steer9 d_steer8 d_steer7 d_steer6 d_steer5 d_steer4 d_steer3 d_steer2 d_steer1 d_steer0 d_done]
+ [b_loop_en b_cal b_cc_en b_cmp_clk b_trim5 b_trim4 b_trim3 b_trim2 b_trim1 b_trim0
+ b_steer15 b_steer14 b_steer13 b_steer12 b_steer11 b_steer10 b_steer9 b_steer8 b_steer7 b_steer6 b_steer5 b_steer4 b_steer3 b_steer2 b_steer1 b_steer0 b_done] ctrl_dac
.model ctrl_dac dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2}
+ t_rise=3e-9 t_fall=3e-9)

* buffers
Xbuf_loop_en   vdd vss b_loop_en   loop_en   ctrl_buf_strong
Xbuf_cal       vdd vss b_cal       cal       ctrl_buf_strong
Xbuf_cc_en     vdd vss b_cc_en     cc_en     ctrl_buf_strong
Xbuf_cmp_clk   vdd vss b_cmp_clk   cmp_clk   ctrl_buf_strong
Xbuf_trim5     vdd vss b_trim5     trim5     ctrl_buf_small
Xbuf_trim4     vdd vss b_trim4     trim4     ctrl_buf_small
Xbuf_trim3     vdd vss b_trim3     trim3     ctrl_buf_small
Xbuf_trim2     vdd vss b_trim2     trim2     ctrl_buf_small
Xbuf_trim1     vdd vss b_trim1     trim1     ctrl_buf_small
Xbuf_trim0     vdd vss b_trim0     trim0     ctrl_buf_small
Xbuf_steer15   vdd vss b_steer15   steer15   ctrl_buf_small
Xbuf_steer14   vdd vss b_steer14   steer14   ctrl_buf_small
Xbuf_steer13   vdd vss b_steer13   steer13   ctrl_buf_small
Xbuf_steer12   vdd vss b_steer12   steer12   ctrl_buf_small
Xbuf_steer11   vdd vss b_steer11   steer11   ctrl_buf_small
Xbuf_steer10   vdd vss b_steer10   steer10   ctrl_buf_small
Xbuf_steer9    vdd vss b_steer9    steer9    ctrl_buf_small
Xbuf_steer8    vdd vss b_steer8    steer8    ctrl_buf_small
Xbuf_steer7    vdd vss b_steer7    steer7    ctrl_buf_small
Xbuf_steer6    vdd vss b_steer6    steer6    ctrl_buf_small
Xbuf_steer5    vdd vss b_steer5    steer5    ctrl_buf_small
Xbuf_steer4    vdd vss b_steer4    steer4    ctrl_buf_small
Xbuf_steer3    vdd vss b_steer3    steer3    ctrl_buf_small
Xbuf_steer2    vdd vss b_steer2    steer2    ctrl_buf_small
Xbuf_steer1    vdd vss b_steer1    steer1    ctrl_buf_small
Xbuf_steer0    vdd vss b_steer0    steer0    ctrl_buf_small
Xbuf_done      vdd vss b_done      done      ctrl_buf_strong

* wire loads
Cw_loop_en   loop_en   vss 30f $ wire load estimate
Cw_cal       cal       vss 30f $ wire load estimate
Cw_cc_en     cc_en     vss 30f $ wire load estimate
Cw_cmp_clk   cmp_clk   vss 30f $ wire load estimate
Cw_trim5     trim5     vss 20f $ wire load estimate
Cw_trim4     trim4     vss 20f $ wire load estimate
Cw_trim3     trim3     vss 20f $ wire load estimate
Cw_trim2     trim2     vss 20f $ wire load estimate
Cw_trim1     trim1     vss 20f $ wire load estimate
Cw_trim0     trim0     vss 20f $ wire load estimate
Cw_steer0    steer0    vss 25f $ wire load estimate
Cw_steer1    steer1    vss 25f $ wire load estimate
Cw_steer2    steer2    vss 25f $ wire load estimate
Cw_steer3    steer3    vss 25f $ wire load estimate
Cw_steer4    steer4    vss 25f $ wire load estimate
Cw_steer5    steer5    vss 25f $ wire load estimate
Cw_steer6    steer6    vss 25f $ wire load estimate
Cw_steer7    steer7    vss 25f $ wire load estimate
Cw_steer8    steer8    vss 25f $ wire load estimate
Cw_steer9    steer9    vss 25f $ wire load estimate
Cw_steer10   steer10   vss 25f $ wire load estimate
Cw_steer11   steer11   vss 25f $ wire load estimate
Cw_steer12   steer12   vss 25f $ wire load estimate
Cw_steer13   steer13   vss 25f $ wire load estimate
Cw_steer14   steer14   vss 25f $ wire load estimate
Cw_steer15   steer15   vss 25f $ wire load estimate

.ends ctrl_cosim
