* ==============================================================================
* prolux_delay.spice: launched delay line and sampling flip-flop
* ==============================================================================

.include prolux_linestage.spice
.include prolux_delayref.spice

.subckt prolux_delay rx_pulse rx_clk rx_data trim0 trim1 trim2 vdd vss vbpd vbnd vsw vswn offset_line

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

* ---- Current reference -------------------------------------------------------

* The replica, the diodes and the followers that set I_p and I_n are placed
* beside the line's source units. Their resistors are in prolux_bias. The
* reference also sends I_p out on offset_line to the offset mirror of stage 2.
xref    vdd      vss      vbpd     vbnd vsw  vswn  offset_line prolux_delayref

* ---- Delay line -------------------------------------------------------------------

* Four timing stages, each a prolux_linestage whose output carries the timing
* capacitors. A timing stage's output ramps with I_p = V_sw / R from ground,
* or with I_n = (VDD - V_sw) / R from VDD, and the next sense stage, the same
* prolux_linestage with no capacitor, trips when the ramp crosses V_sw, so
* each timing stage takes R C either way. The sense stage gives the next
* timing stage's switches a fast edge. A switch pair driven by the slow ramp
* itself keeps its PMOS sourcing until the input passes VDD - V_SG,p, and
* that overlap lengthened the falling stages by a fraction that depends on
* the process. Every timing node rests low, so the launch is inverted first.

xmip    launchb  launch   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum, drives one switch pair
xmin    launchb  launch   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum

xt1     launchb  d1       vdd      vss  vbpd vbnd  prolux_linestage wsw=0.42 $ timing stage 1, launched by a fast edge
xs2     d1       g2       vdd      vss  vbpd vbnd  prolux_linestage $ sense stage, trips at V_sw
xt2     g2       d2       vdd      vss  vbpd vbnd  prolux_linestage wsw=0.42 $ timing stage 2
xs3     d2       g3       vdd      vss  vbpd vbnd  prolux_linestage $ sense stage
xt3     g3       d3       vdd      vss  vbpd vbnd  prolux_linestage wsw=0.42 $ timing stage 3
xs4     d3       g4       vdd      vss  vbpd vbnd  prolux_linestage $ sense stage
xt4     g4       d4       vdd      vss  vbpd vbnd  prolux_linestage wsw=0.42 $ timing stage 4
xs5     d4       g5       vdd      vss  vbpd vbnd  prolux_linestage $ sense stage, ends the line

* ---- Base capacitors ------------------------------------------------------------

* Every timing capacitor is the same 4 x 4 um unit, returned to vss because
* every timing node rests low. Five base units against seven trim units give
* a trim range of about 1.9 to 1 with the drawn line's wiring, which spans the
* passives' spread (res and cap high against low) and the transistors'.

xcb1a   d1       vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF unit
xcb2a   d2       vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF unit
xcb3a   d3       vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF unit
xcb4a   d4       vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF unit
xcb4b   d4       vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF unit

* ---- Trim capacitors ------------------------------------------------------------

* Binary-weighted units, one switch under each: trim0 adds one unit, trim1
* two and trim2 four. A node resting low keeps an open switch's plate at or
* above ground.

xct10   d1       t1b0     sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF unit
xct12   d1       t1b2     sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF unit
xct21   d2       t2b1     sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF unit
xct22   d2       t2b2     sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF unit
xct31   d3       t3b1     sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF unit
xct32   d3       t3b2     sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF unit
xct42   d4       t4b2     sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF unit

* trim switches
xmt10   t1b0     trim0    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 1 ns on one unit at ss_cold
xmt12   t1b2     trim2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 1 ns on one unit at ss_cold
xmt21   t2b1     trim1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 1 ns on one unit at ss_cold
xmt22   t2b2     trim2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 1 ns on one unit at ss_cold
xmt31   t3b1     trim1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 1 ns on one unit at ss_cold
xmt32   t3b2     trim2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 1 ns on one unit at ss_cold
xmt42   t4b2     trim2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ 1 ns on one unit at ss_cold

* antenna diodes beside the trim pins
* The trim lines reach nothing but switch gates, and Magic found met3 ratios
* of 1516 (trim0) and 761 (trim1) against the kit's 400 without them. trim2
* gets one too, so the three lines load alike.
xdt0    vss      trim0    sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4 $ 0.6 um square
xdt1    vss      trim1    sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4 $ 0.6 um square
xdt2    vss      trim2    sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4 $ 0.6 um square

* ---- Clock buffer ------------------------------------------------------------

xmcp    c5       g5       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum, g5 carries no MIM
xmcn    c5       g5       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum
xmbp1   clkn     c5       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ minimum
xmbn1   clkn     c5       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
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
