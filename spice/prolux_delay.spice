* ==============================================================================
* prolux_delay.spice: trimmed delay line and sampling flip-flop
* ==============================================================================

.include prolux_csinv.spice

.subckt prolux_delay rx_pulse rx_clk rx_data trim0 trim1 trim2 vdd vss vbpd vbnd

* ---- Delay line -----------------------------------------------------------------

* Only stages 4 and 5 carry the MIM load. The other stages run at four times the
* line current so that their parasitic delay stays small, except stage 6, whose
* switching pair sets the threshold that ends stage 5's ramp and so must sit at
* the replica current density.

* launch, 4x sources for short parasitic delay
x1    rx_pulse d1  vdd vss vbpd vbnd prolux_csinv wp=1 lp=0.5 wn=1 lgn=0.5
+ wsp=8 lsp=8 wsn=4 lsn=16
x2    d1    d2    vdd vss vbpd vbnd prolux_csinv wp=1 lp=0.5 wn=1 lgn=0.5
+ wsp=8 lsp=8 wsn=4 lsn=16
x3    d2    d3    vdd vss vbpd vbnd prolux_csinv wp=1 lp=0.5 wn=1 lgn=0.5
+ wsp=8 lsp=8 wsn=4 lsn=16

* timing pair, sources equal to the reference diodes
x4    d3    d4    vdd vss vbpd vbnd prolux_csinv wp=1 lp=0.5 wn=1 lgn=0.5
+ wsp=2 lsp=8 wsn=1 lsn=16
x5    d4    d5    vdd vss vbpd vbnd prolux_csinv wp=1 lp=0.5 wn=1 lgn=0.5
+ wsp=2 lsp=8 wsn=1 lsn=16

* threshold stage, same density as the replicas
x6    d5    d6    vdd vss vbpd vbnd prolux_csinv wp=1 lp=0.5 wn=1 lgn=0.5
+ wsp=2 lsp=8 wsn=1 lsn=16

* restore, 4x sources for short parasitic delay
x7    d6    d7    vdd vss vbpd vbnd prolux_csinv wp=1 lp=0.5 wn=1 lgn=0.5
+ wsp=8 lsp=8 wsn=4 lsn=16
x8    d7    d8    vdd vss vbpd vbnd prolux_csinv wp=1 lp=0.5 wn=1 lgn=0.5
+ wsp=8 lsp=8 wsn=4 lsn=16

* ---- Timing capacitors ----------------------------------------------------------

* Every capacitor is one 2 x 2 um unit, so the trim steps stay binary. Nine base
* units set the largest step to about one ninth of t_d.

* stage 4 base
xc4a  d4    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4b  d4    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4c  d4    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4d  d4    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4e  d4    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4f  d4    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4g  d4    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4h  d4    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4i  d4    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* stage 4 trim, 1 + 2 + 4 units
xc4t0a d4   t4b0  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4t1a d4   t4b1  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4t1b d4   t4b1  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4t2a d4   t4b2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4t2b d4   t4b2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4t2c d4   t4b2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4t2d d4   t4b2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* stage 5 base
xc5a  d5    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5b  d5    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5c  d5    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5d  d5    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5e  d5    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5f  d5    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5g  d5    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5h  d5    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5i  d5    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* stage 5 trim, 1 + 2 + 4 units
xc5t0a d5   t5b0  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5t1a d5   t5b1  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5t1b d5   t5b1  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5t2a d5   t5b2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5t2b d5   t5b2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5t2c d5   t5b2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5t2d d5   t5b2  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* trim switches, minimum size since on-resistance times 37 fF is under 1 ns
xs4b0 t4b0  trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4b1 t4b1  trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4b2 t4b2  trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5b0 t5b0  trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5b1 t5b1  trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5b2 t5b2  trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Clock buffer ----------------------------------------------------------------

* minimum inverter, fast input edge
xmbp1 clkn  d8    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbn1 clkn  d8    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 2x output, drives the decoder clock tree
xmbp2 rx_clk clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmbn2 rx_clk clkn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- Sampling flip-flop -------------------------------------------------------------

* All flip-flop devices are minimum size, since the data rate is 320 kbps.

* local clock
xmkp1 ckb   rx_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmkn1 ckb   rx_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp2 ck    ckb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmkn2 ck    ckb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master input gate, open while the clock is low
xmtn1 m1    ckb   rx_pulse vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp1 m1    ck    rx_pulse vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master latch
xmmp1 m2    m1    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmmn1 m2    m1    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmp2 m3    m2    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmmn2 m3    m2    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn2 m1    ck    m3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp2 m1    ckb   m3  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave input gate, open while the clock is high
xmtn3 s1    ck    m2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp3 s1    ckb   m2  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave latch
xmsp1 s2    s1    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsn1 s2    s1    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp2 s3    s2    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsn2 s3    s2    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn4 s1    ckb   s3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp4 s1    ck    s3  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, keeps the latch node off the pin
xmqp  rx_data s1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqn  rx_data s1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Estimated wire loads -----------------------------------------------------------

cw_d1  d1   vss 1f
cw_d2  d2   vss 1f
cw_d3  d3   vss 1f
cw_d4  d4   vss 3f
cw_d5  d5   vss 3f
cw_d6  d6   vss 1f
cw_d7  d7   vss 1f
cw_d8  d8   vss 1f
cw_ck  ck   vss 1f
cw_ckb ckb  vss 1f

.ends prolux_delay
