* -----------------------------------------------------------------------------
* sum_network.spice    R_P, R_top, tap ladders and steering switches
* -----------------------------------------------------------------------------

.subckt sum_network vss vct ichain_p ichain_n
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7
+ steer8 steer9 steer10 steer11 steer12 steer13 steer14 steer15
+ vrefp vrefn

* Tap heights, segment lengths and R_P are those of model/code_table.txt.
* Every resistor is res_high_po w=0.35, so its TC cancels in the ratios.

* -----------------------------------------------------------------------------
* Chain inputs
* -----------------------------------------------------------------------------

Rwire_p ichain_p vrefp sky130_fd_pr__res_generic_m1 w=0.14 l=2       $ metal piece, chain entry to the sampled node
Rwire_n ichain_n vrefn sky130_fd_pr__res_generic_m1 w=0.14 l=2       $ metal piece, chain entry to the sampled node

* -----------------------------------------------------------------------------
* P side
* -----------------------------------------------------------------------------

* R_P, 1057.9 kohm
XRp1    vrefp    rp1      vss sky130_fd_pr__res_high_po w=0.35 l=264.82  $ 264.5 kohm, quarter of R_P
XRp2    rp1      rp2      vss sky130_fd_pr__res_high_po w=0.35 l=264.82  $ 264.5 kohm
XRp3    rp2      rp3      vss sky130_fd_pr__res_high_po w=0.35 l=264.82  $ 264.5 kohm
XRp4    rp3      p_top    vss sky130_fd_pr__res_high_po w=0.35 l=264.82  $ 264.5 kohm

* P ladder, vss upward
XRpl1   p_tap0   vss      vss sky130_fd_pr__res_high_po w=0.35 l=30.34   $ 31.156 kohm
XRpl2   p_tap1   p_tap0   vss sky130_fd_pr__res_high_po w=0.35 l=21.71   $ 22.567 kohm
XRpl3   p_tap2   p_tap1   vss sky130_fd_pr__res_high_po w=0.35 l=22.27   $ 23.127 kohm
XRpl4   p_tap3   p_tap2   vss sky130_fd_pr__res_high_po w=0.35 l=22.85   $ 23.698 kohm
XRpl5   p_tap4   p_tap3   vss sky130_fd_pr__res_high_po w=0.35 l=23.43   $ 24.281 kohm
XRpl6   p_tap5   p_tap4   vss sky130_fd_pr__res_high_po w=0.35 l=24.03   $ 24.875 kohm
XRpl7   p_tap6   p_tap5   vss sky130_fd_pr__res_high_po w=0.35 l=59.74   $ 60.413 kohm
XRpl8   p_tap7   p_tap6   vss sky130_fd_pr__res_high_po w=0.35 l=63.18   $ 63.831 kohm
XRpl9   p_top    p_tap7   vss sky130_fd_pr__res_high_po w=0.35 l=50.34   $ 51.052 kohm, rest of 325 kohm

* -----------------------------------------------------------------------------
* N side
* -----------------------------------------------------------------------------

* N ladder, vss upward
XRnl1   n_tap0   vss      vss sky130_fd_pr__res_high_po w=0.35 l=7.18    $ 8.111 kohm
XRnl2   n_tap1   n_tap0   vss sky130_fd_pr__res_high_po w=0.35 l=27.47   $ 28.297 kohm
XRnl3   n_tap2   n_tap1   vss sky130_fd_pr__res_high_po w=0.35 l=26.97   $ 27.805 kohm
XRnl4   n_tap3   n_tap2   vss sky130_fd_pr__res_high_po w=0.35 l=26.51   $ 27.342 kohm
XRnl5   n_tap4   n_tap3   vss sky130_fd_pr__res_high_po w=0.35 l=26.07   $ 26.903 kohm
XRnl6   n_tap5   n_tap4   vss sky130_fd_pr__res_high_po w=0.35 l=25.65   $ 26.489 kohm
XRnl7   n_tap6   n_tap5   vss sky130_fd_pr__res_high_po w=0.35 l=25.26   $ 26.098 kohm
XRnl8   n_tap7   n_tap6   vss sky130_fd_pr__res_high_po w=0.35 l=24.89   $ 25.727 kohm
XRnl9   vrefn    n_tap7   vss sky130_fd_pr__res_high_po w=0.35 l=127.89  $ 128.228 kohm, rest of 325 kohm

* -----------------------------------------------------------------------------
* R_top and steering
* -----------------------------------------------------------------------------

* R_top, 8 Mohm
XRt1    vct      top1     vss sky130_fd_pr__res_high_po w=0.35 l=1003.96 $ 1 Mohm, eighth of R_top
XRt2    top1     top2     vss sky130_fd_pr__res_high_po w=0.35 l=1003.96 $ 1 Mohm
XRt3    top2     top3     vss sky130_fd_pr__res_high_po w=0.35 l=1003.96 $ 1 Mohm
XRt4    top3     top4     vss sky130_fd_pr__res_high_po w=0.35 l=1003.96 $ 1 Mohm
XRt5    top4     top5     vss sky130_fd_pr__res_high_po w=0.35 l=1003.96 $ 1 Mohm
XRt6    top5     top6     vss sky130_fd_pr__res_high_po w=0.35 l=1003.96 $ 1 Mohm
XRt7    top6     top7     vss sky130_fd_pr__res_high_po w=0.35 l=1003.96 $ 1 Mohm
XRt8    top7     divided  vss sky130_fd_pr__res_high_po w=0.35 l=1003.96 $ 1 Mohm

* Switches
* L = 1 keeps the 15 open switches' leakage at 85 C far below I_div, and
* the closed one's few tens of kohm are well under 1 % of R_top.
Xsw0    divided  steer0   p_tap0  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, low leakage
Xsw1    divided  steer1   p_tap1  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsw2    divided  steer2   p_tap2  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsw3    divided  steer3   p_tap3  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsw4    divided  steer4   p_tap4  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsw5    divided  steer5   p_tap5  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsw6    divided  steer6   p_tap6  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsw7    divided  steer7   p_tap7  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsw8    divided  steer8   n_tap0  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsw9    divided  steer9   n_tap1  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsw10   divided  steer10  n_tap2  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsw11   divided  steer11  n_tap3  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsw12   divided  steer12  n_tap4  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsw13   divided  steer13  n_tap5  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsw14   divided  steer14  n_tap6  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsw15   divided  steer15  n_tap7  vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Wire loads
Cvrefp   vrefp    vss 20f $ wire load estimate
Cvrefn   vrefn    vss 20f $ wire load estimate
Cdivided divided  vss 15f $ wire load estimate
Cvct     vct      vss 10f $ wire load estimate

.ends sum_network
