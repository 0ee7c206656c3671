* ==============================================================================
* prolux_bias.spice: constant-gm bias, start-up and delay reference resistors
* ==============================================================================

.subckt prolux_bias vdd vss vbp vbn vbpd vbnd vsw vswn offset_core

* ---- Constant-gm core ---------------------------------------------------------

* mirror pair
xm3a vbp   vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ unit PMOS, vbp line
xm3b vbp   vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ second unit, doubles gm on vbp
xm4  vbn   vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ unit PMOS, feeds xm1

* gm pair, 16 units against 1 unit at twice its current
xm1  vbn   vbn   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ unit NMOS, vbn line
xm2  vbp   vbn   src  vss sky130_fd_pr__nfet_01v8 w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                 $ 16 units at twice the current

* core resistor, 448 kOhm in eight segments
xr1  src   r1    vss sky130_fd_pr__res_high_po w=0.35 l=55   $ 200 nA at tt
xr2  r1    r2    vss sky130_fd_pr__res_high_po w=0.35 l=55   $ 200 nA at tt
xr3  r2    r3    vss sky130_fd_pr__res_high_po w=0.35 l=55   $ 200 nA at tt
xr4  r3    r4    vss sky130_fd_pr__res_high_po w=0.35 l=55   $ 200 nA at tt
xr5  r4    r5    vss sky130_fd_pr__res_high_po w=0.35 l=55   $ 200 nA at tt
xr6  r5    r6    vss sky130_fd_pr__res_high_po w=0.35 l=55   $ 200 nA at tt
xr7  r6    r7    vss sky130_fd_pr__res_high_po w=0.35 l=55   $ 200 nA at tt
xr8  r7    vss   vss sky130_fd_pr__res_high_po w=0.35 l=55   $ 200 nA at tt

* ---- Line decoupling -----------------------------------------------------------

* The limiter's switching kicks vbn through the gate-drain capacitance of its
* sources, and stage 2 on the same line turns that into a shift of its trip
* point. Without these capacitors the dark receiver oscillated at ss_cold.
xcdn vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22            $ about 1 pF, five times the line's gates
xcdp vbp   vdd  sky130_fd_pr__cap_mim_m3_1 w=22 l=22            $ about 1 pF

* ---- Start-up -----------------------------------------------------------------

* The start node is pulled up by the supply ramp through xcs and discharged by
* xmd once the core conducts, so the start-up draws no current after start.
xcs  kick  vdd  sky130_fd_pr__cap_mim_m3_1 w=5 l=5              $ 50 fF, ten times the kick node parasitics
xmd  kick  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ 4 units, clears kick within 1 us of start
xms  vbp   kick  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                   $ small, pulls vbp low while kick is high

* The delay reference has no start-up state of its own, but its line bias
* charges several pF of long-channel gates with tens of nA. While kick is
* high, vbpd is pulled down and vbnd up, which turns the reference's replica
* stage and followers on, and its loops then settle both lines.
xmip kickb kick  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                   $ small inverter, no static current once kick is cleared
xmin kickb kick  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                   $ small inverter
xmku vbnd  kickb vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ charges 3 pF of line gates within the kick
xmkp vbpd  kick  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ discharges 2 pF of line gates within the kick

* ---- Delay line reference resistors ------------------------------------------

* The matched devices of the reference sit in prolux_delay beside the line's
* source units. Its followers hold vsw and vswn at V_sw, so xrp1 to xrp4 set
* I_p = V_sw / R, and xru1 to xru4 carry (VDD - V_sw) / R into vswn.
xrp1    vsw      rp1      vss      sky130_fd_pr__res_high_po w=0.35 l=635 $ R / 4, R of 2.5 MOhm sets a trim step of about 90 ns at tt
xrp2    rp1      rp2      vss      sky130_fd_pr__res_high_po w=0.35 l=635 $ R / 4
xrp3    rp2      rp3      vss      sky130_fd_pr__res_high_po w=0.35 l=635 $ R / 4
xrp4    rp3      vss      vss      sky130_fd_pr__res_high_po w=0.35 l=635 $ R / 4
xru1    vdd      ru1      vss      sky130_fd_pr__res_high_po w=0.35 l=635 $ R / 4
xru2    ru1      ru2      vss      sky130_fd_pr__res_high_po w=0.35 l=635 $ R / 4
xru3    ru2      ru3      vss      sky130_fd_pr__res_high_po w=0.35 l=635 $ R / 4
xru4    ru3      vswn     vss      sky130_fd_pr__res_high_po w=0.35 l=635 $ R / 4
xrn1    vswn     rn1      vss      sky130_fd_pr__res_high_po w=0.35 l=635 $ R / 4, returns xmup
xrn2    rn1      rn2      vss      sky130_fd_pr__res_high_po w=0.35 l=635 $ R / 4
xrn3    rn2      rn3      vss      sky130_fd_pr__res_high_po w=0.35 l=635 $ R / 4
xrn4    rn3      vss      vss      sky130_fd_pr__res_high_po w=0.35 l=635 $ R / 4

* ---- Core current for the stage 2 offset ---------------------------------------

* One unit of core current leaves on offset_core into the NMOS diode of the
* offset mirror in stage 2. It is copied from vbp, whose two diode units match
* better than the single vbn diode, through four vbp units, two in series
* twice, because this copy's error goes straight into the slicing offset.
xmo1    mo1      vbp      vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ vbp unit
xmo2    offset_core vbp   mo1      vdd  sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ vbp unit
xmo3    mo3      vbp      vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ vbp unit
xmo4    offset_core vbp   mo3      vdd  sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ vbp unit

.ends prolux_bias
