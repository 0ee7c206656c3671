* ==============================================================================
* prolux_delay.spice: trimmed delay line and sampling flip-flop
* ==============================================================================

.include prolux_csinv.spice

.subckt prolux_delay rx_pulse rx_clk rx_data trim0 trim1 trim2 vdd vss vbpd vbnd

* ---- Delay line --------------------------------------------------------------

* The starving sources are single units of the reference diodes (PMOS w=2 l=8,
* NMOS w=1 l=16) because the kit's binned models do not scale current with width.
* The NMOS side runs at 1.5 times the PMOS current so that rising and falling
* edges see the same delay per capacitor unit.

x1      rx_pulse d1       vdd vss vbpd vbnd prolux_csinv wp=0.42 lp=0.5 wn=0.42 lgn=0.5
+ wsp=2 lsp=8 wsn=1 lsn=16                                     $ one source unit a side
x2      d1       d2       vdd vss vbpd vbnd prolux_csinv wp=0.42 lp=0.5 wn=0.42 lgn=0.5
+ wsp=2 lsp=8 wsn=1 lsn=16                                     $ one source unit a side
x3      d2       d3       vdd vss vbpd vbnd prolux_csinv wp=0.42 lp=0.5 wn=0.42 lgn=0.5
+ wsp=2 lsp=8 wsn=1 lsn=16                                     $ one source unit a side
x4      d3       d4       vdd vss vbpd vbnd prolux_csinv wp=0.42 lp=0.5 wn=0.42 lgn=0.5
+ wsp=2 lsp=8 wsn=1 lsn=16                                     $ one source unit a side
x5      d4       d5       vdd vss vbpd vbnd prolux_csinv wp=0.42 lp=0.5 wn=0.42 lgn=0.5
+ wsp=2 lsp=8 wsn=1 lsn=16                                     $ one source unit a side
x6      d5       d6       vdd vss vbpd vbnd prolux_csinv wp=0.42 lp=0.5 wn=0.42 lgn=0.5
+ wsp=2 lsp=8 wsn=1 lsn=16                                     $ one source unit a side
x7      d6       d7       vdd vss vbpd vbnd prolux_csinv wp=0.42 lp=0.5 wn=0.42 lgn=0.5
+ wsp=2 lsp=8 wsn=1 lsn=16                                     $ one source unit a side
x8      d7       d8       vdd vss vbpd vbnd prolux_csinv wp=0.42 lp=0.5 wn=0.42 lgn=0.5
+ wsp=2 lsp=8 wsn=1 lsn=16                                     $ one source unit a side

* ---- Base capacitors ---------------------------------------------------------

* Every timing capacitor is the same 4 x 4 um unit. Smaller units spread
* further over the corners than the trim range can cover, because the MIM
* edge bias adds to the area term. Stages 4 and 8 carry no base, so stage 4
* stays at three units at code 7 and stage 8 gives the buffer a fast edge.

* Stages 1, 3, 5 and 7 rest high, so their units go to vdd. The supply ramp
* then carries every node to its resting level, and the line need not flush
* its power-up state through eight slow stages.

* stage 1
xc1a    d1       vdd      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit
xc1b    d1       vdd      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit

* stage 2
xc2a    d2       vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit

* stage 3
xc3a    d3       vdd      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit
xc3b    d3       vdd      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit

* stage 5
xc5a    d5       vdd      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit
xc5b    d5       vdd      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit

* stage 6
xc6a    d6       vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit

* stage 7
xc7a    d7       vdd      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit
xc7b    d7       vdd      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit

* ---- Trim capacitors ---------------------------------------------------------

* Trim units hang only on even stages, whose outputs idle low. On an odd stage
* an open switch would let the plate go below ground on the first edge and
* the junction would clamp it, so an unselected unit would still load the line.

* stage 2
xc2t0a  d2       t2b0     sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit
xc2t2a  d2       t2b2     sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit

* stage 4
xc4t1a  d4       t4b1     sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit
xc4t2a  d4       t4b2     sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit
xc4t2b  d4       t4b2     sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit

* stage 6
xc6t1a  d6       t6b1     sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit
xc6t2a  d6       t6b2     sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF unit

* trim switches
xs2b0   t2b0     trim0    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 2 ns on 0.14 pF at ss_cold
xs2b2   t2b2     trim2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 2 ns on 0.14 pF at ss_cold
xs4b1   t4b1     trim1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 2 ns on 0.14 pF at ss_cold
xs4b2   t4b2     trim2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 2 ns on 0.14 pF at ss_cold
xs6b1   t6b1     trim1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 2 ns on 0.14 pF at ss_cold
xs6b2   t6b2     trim2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 2 ns on 0.14 pF at ss_cold

* ---- Clock buffer ------------------------------------------------------------

xmbp1   clkn     d8       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum, d8 carries no MIM
xmbn1   clkn     d8       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmbp2   rx_clk   clkn     vdd      vdd  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3                      $ four times minimum, 60 fF of decoder clock pins
xmbn2   rx_clk   clkn     vss      vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94                    $ four times minimum

* ---- Sampling flip-flop ------------------------------------------------------

* The local clock is taken from clkn, not from rx_clk. The pin edge slows
* with the decoder's load, and a slow edge opens both transmission gates at
* once, so the flip-flop followed D at the falling edge of rx_clk.
xmkp1   ck       clkn     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum
xmkn1   ck       clkn     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmkp2   ckb      ck       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum
xmkn2   ckb      ck       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum

* master input gate, open while the clock is low
xmtn1   m1       ckb      rx_pulse vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmtp1   m1       ck       rx_pulse vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum

* master latch
xmmp1   m2       m1       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum
xmmn1   m2       m1       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmmp2   m3       m2       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum
xmmn2   m3       m2       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmtn2   m1       ck       m3       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmtp2   m1       ckb      m3       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum

* slave input gate, open while the clock is high
xmtn3   s1       ck       m2       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmtp3   s1       ckb      m2       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum

* slave latch
xmsp1   s2       s1       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum
xmsn1   s2       s1       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmsp2   s3       s2       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum
xmsn2   s3       s2       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmtn4   s1       ckb      s3       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmtp4   s1       ck       s3       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum

* output, keeps the latch node off the pin
xmqp    rx_data  s1       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ 5 fF load
xmqn    rx_data  s1       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 5 fF load

* latch node capacitors
*
* Each latch node carries a 34 fF MIM unit. With a few fF, the node charge
* lies below ngspice's default charge tolerance (10 fC), its truncation error
* goes unchecked, and the held state flipped between two time points.
xclm1   m1       vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF, keeps its charge above the simulator charge tolerance
xclm2   m2       vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF, keeps its charge above the simulator charge tolerance
xclm3   m3       vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF, keeps its charge above the simulator charge tolerance
xcls1   s1       vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF, keeps its charge above the simulator charge tolerance
xcls2   s2       vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF, keeps its charge above the simulator charge tolerance
xcls3   s3       vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF, keeps its charge above the simulator charge tolerance

* ---- Estimated wire loads ----------------------------------------------------

cw_d1   d1       vss 1f
cw_d2   d2       vss 1f
cw_d3   d3       vss 1f
cw_d4   d4       vss 1f
cw_d5   d5       vss 1f
cw_d6   d6       vss 1f
cw_d7   d7       vss 1f
cw_d8   d8       vss 1f
cw_clkn clkn     vss 1f
cw_ck   ck       vss 1f
cw_ckb  ckb      vss 1f

.ends prolux_delay
