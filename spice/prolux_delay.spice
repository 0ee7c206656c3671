* ==============================================================================
* prolux_delay.spice: launched delay line and sampling flip-flop
* ==============================================================================

.include prolux_csinv.spice

.subckt prolux_delay rx_pulse rx_clk rx_data trim0 trim1 trim2 vdd vss vbpd vbnd

* ---- Launch flip-flop ----------------------------------------------------------

* D is tied high and the flip-flop is cleared while rx_clk is high, so every
* rising edge of rx_pulse launches one pulse of about t_d into the line and a
* second edge within that time is ignored. The clear acts on master and slave,
* so a pulse still high when the clear ends cannot launch again. clkn is the
* active-low clear.

* clock buffer
xmlcp1  lcn      rx_pulse vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum
xmlcn1  lcn      rx_pulse vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmlcp2  lcp      lcn      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum
xmlcn2  lcp      lcn      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum

* master input gate, D high, open while rx_pulse is low
xmltn1  lm1      lcn      vdd      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmltp1  lm1      lcp      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum

* master latch, lm2 = NAND(lm1, clkn)
xmlmp1  lm2      lm1      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum
xmlmp2  lm2      clkn     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum
xmlmn1  lm2      lm1      lmx      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ twice minimum, two in series
xmlmn2  lmx      clkn     vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ twice minimum, two in series
xmlmp3  lm3      lm2      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum
xmlmn3  lm3      lm2      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmltn2  lm1      lcp      lm3      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmltp2  lm1      lcn      lm3      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum

* slave input gate, open while rx_pulse is high
xmltn3  ls1      lcp      lm2      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmltp3  ls1      lcn      lm2      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum

* slave latch, ls3 = NAND(launch, clkn)
xmlsp1  launch   ls1      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum
xmlsn1  launch   ls1      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmlsp2  ls3      launch   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum
xmlsp3  ls3      clkn     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum
xmlsn2  ls3      launch   lsx      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ twice minimum, two in series
xmlsn3  lsx      clkn     vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ twice minimum, two in series
xmltn4  ls1      lcn      ls3      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmltp4  ls1      lcp      ls3      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum

* latch node capacitors, as in the sampling flip-flop
xcllm1  lm1      vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF, above the simulator charge tolerance
xcllm2  lm2      vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF, above the simulator charge tolerance
xcllm3  lm3      vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF, above the simulator charge tolerance
xclls1  ls1      vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF, above the simulator charge tolerance
xcllq   launch   vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF, above the simulator charge tolerance
xclls3  ls3      vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF, above the simulator charge tolerance

* ---- Delay line -------------------------------------------------------------------

* Each stage is a prolux_csinv starved on its NMOS side by one vbnd unit, with
* its own PMOS source held on and one lvt PMOS unit on vbpd above it. A
* standard long PMOS needs up to 1.25 V of V_SG at ss_cold, which leaves the
* reference no headroom, so the PMOS units are lvt. The short switching pair
* keeps V_sw plus the PMOS switch's V_SG below 1.62 V at ss_cold.

xmls1   p1       vbpd     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ one vbpd unit, the same as the reference diode
xs1     launch   d1       p1       vss      vss      vbnd     prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.15 wsp=1 lsp=0.15 wsn=1 lsn=16  $ short pair for headroom, one vbnd unit
xmls2   p2       vbpd     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ one vbpd unit, the same as the reference diode
xs2     d1       d2       p2       vss      vss      vbnd     prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.15 wsp=1 lsp=0.15 wsn=1 lsn=16  $ short pair for headroom, one vbnd unit
xmls3   p3       vbpd     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ one vbpd unit, the same as the reference diode
xs3     d2       d3       p3       vss      vss      vbnd     prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.15 wsp=1 lsp=0.15 wsn=1 lsn=16  $ short pair for headroom, one vbnd unit
xmls4   p4       vbpd     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ one vbpd unit, the same as the reference diode
xs4     d3       d4       p4       vss      vss      vbnd     prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.15 wsp=1 lsp=0.15 wsn=1 lsn=16  $ short pair for headroom, one vbnd unit
xmls5   p5       vbpd     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ one vbpd unit, the same as the reference diode
xs5     d4       d5       p5       vss      vss      vbnd     prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.15 wsp=1 lsp=0.15 wsn=1 lsn=16  $ short pair for headroom, one vbnd unit
xmls6   p6       vbpd     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ one vbpd unit, the same as the reference diode
xs6     d5       d6       p6       vss      vss      vbnd     prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.15 wsp=1 lsp=0.15 wsn=1 lsn=16  $ short pair for headroom, one vbnd unit
xmls7   p7       vbpd     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ one vbpd unit, the same as the reference diode
xs7     d6       d7       p7       vss      vss      vbnd     prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.15 wsp=1 lsp=0.15 wsn=1 lsn=16  $ short pair for headroom, one vbnd unit
xmls8   p8       vbpd     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ one vbpd unit, the same as the reference diode
xs8     d7       d8       p8       vss      vss      vbnd     prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.15 wsp=1 lsp=0.15 wsn=1 lsn=16  $ short pair for headroom, one vbnd unit

* ---- Base capacitors ------------------------------------------------------------

* Every timing capacitor is the same 3.4 x 3.4 um unit. Stages 1, 3, 5 and 7 rest
* high, so their units go to vdd and the supply ramp carries those nodes to
* their resting level. Stage 8 carries none and gives the buffer a fast edge.

xcb1a   d1       vdd      sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 26 fF unit
xcb1b   d1       vdd      sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 26 fF unit
xcb2a   d2       vss      sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 26 fF unit
xcb3a   d3       vdd      sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 26 fF unit
xcb3b   d3       vdd      sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 26 fF unit
xcb5a   d5       vdd      sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 26 fF unit
xcb6a   d6       vss      sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 26 fF unit
xcb7a   d7       vdd      sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 26 fF unit

* ---- Trim capacitors ------------------------------------------------------------

* Binary-weighted units on stages 2, 4 and 6, which rest low, so an open
* switch cannot take a plate below ground. trim0 adds one unit, trim1 two and
* trim2 four.

xct20a  d2       t2b0     sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 26 fF unit
xct22a  d2       t2b2     sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 26 fF unit
xct41a  d4       t4b1     sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 26 fF unit
xct42a  d4       t4b2     sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 26 fF unit
xct42b  d4       t4b2     sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 26 fF unit
xct61a  d6       t6b1     sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 26 fF unit
xct62a  d6       t6b2     sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 26 fF unit

* trim switches
xmt2b0  t2b0     trim0    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 1 ns on two units at ss_cold
xmt2b2  t2b2     trim2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 1 ns on two units at ss_cold
xmt4b1  t4b1     trim1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 1 ns on two units at ss_cold
xmt4b2  t4b2     trim2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 1 ns on two units at ss_cold
xmt6b1  t6b1     trim1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 1 ns on two units at ss_cold
xmt6b2  t6b2     trim2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 1 ns on two units at ss_cold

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

.ends prolux_delay
