* ==============================================================================
* prolux_stage2.spice: AC-coupled self-biased second stage
* ==============================================================================

* The inverter is starved on the NMOS side, like the TIA, so both trip points
* sit a V_SG,p below vdd and a supply step reaches s2_in and the trip point
* alike through the coupling. The PMOS side then needs no headroom for a
* source and the gain is set by the short PMOS.

.include prolux_csinv.spice

.subckt prolux_stage2 tia_out s2_in s2_fb s2_out vdd vss vbn offset_line

* ---- Coupling and feedback ------------------------------------------------------

* Bottom plate (c1) goes to the driven side to keep its parasitic off s2_fb.
xcc  s2_fb  tia_out sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6         $ 3.0 pF, tau near 2 us

* R2 is drawn as 50 segments of 95.36 um, and each carries its own head
* resistance in the kit's model, so every segment is listed.
xr1  s2_fb  r1     vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ 4.9 MOhm in all, tau near 2 us
xr2  r1     r2     vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr3  r2     r3     vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr4  r3     r4     vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr5  r4     r5     vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr6  r5     r6     vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr7  r6     r7     vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr8  r7     r8     vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr9  r8     r9     vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr10 r9     r10    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr11 r10    r11    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr12 r11    r12    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr13 r12    r13    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr14 r13    r14    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr15 r14    r15    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr16 r15    r16    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr17 r16    r17    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr18 r17    r18    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr19 r18    r19    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr20 r19    r20    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr21 r20    r21    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr22 r21    r22    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr23 r22    r23    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr24 r23    r24    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr25 r24    r25    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr26 r25    r26    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr27 r26    r27    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr28 r27    r28    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr29 r28    r29    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr30 r29    r30    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr31 r30    r31    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr32 r31    r32    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr33 r32    r33    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr34 r33    r34    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr35 r34    r35    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr36 r35    r36    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr37 r36    r37    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr38 r37    r38    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr39 r38    r39    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr40 r39    r40    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr41 r40    r41    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr42 r41    r42    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr43 r42    r43    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr44 r43    r44    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr45 r44    r45    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr46 r45    r46    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr47 r46    r47    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr48 r47    r48    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr49 r48    r49    vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment
xr50 r49    s2_out vss sky130_fd_pr__res_high_po w=0.35 l=95.36 $ segment

* ---- Inverter units -------------------------------------------------------------

* Ten units of 100 nA, each with one unit NMOS source, so the current and the
* threshold copy the first limiter stage exactly.
xu0  s2_in s2_out vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4             $ short PMOS sets gain near 7
xu1  s2_in s2_out vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4             $ unit
xu2  s2_in s2_out vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4             $ unit
xu3  s2_in s2_out vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4             $ unit
xu4  s2_in s2_out vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4             $ unit
xu5  s2_in s2_out vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4             $ unit
xu6  s2_in s2_out vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4             $ unit
xu7  s2_in s2_out vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4             $ unit
xu8  s2_in s2_out vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4             $ unit
xu9  s2_in s2_out vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4             $ unit

* ---- Slicing offset current ----------------------------------------------------

* I_off is drawn from s2_in, so s2_out rests I_off R2 above the stage 2 trip
* point and the offset at s2_in is I_off R2 / (1 + A2). I_off is I_p / 32, a
* positive share of V_sw / R, so I_off R2 follows V_sw with R2 / R fixed and
* falls gently with temperature, as the received widths prefer. A difference
* of two larger copies would multiply their temperature drifts. I_p arrives
* from the delay reference into a diode of its own here, and the mirror is
* one row of identical units, diodes and outputs interleaved, with a dummy at
* each end.

* eight diode units in parallel, four output units in series
xmnx1   vss          vss          vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ dummy
xmnd1   offset_line  offset_line  vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ diode, 30 nA a unit at tt
xmno1   s2_in        offset_line  no1     vss  sky130_fd_pr__nfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ output, 8.5 nA at tt
xmno2   no1          offset_line  no2     vss  sky130_fd_pr__nfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ output
xmnd2   offset_line  offset_line  vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ diode
xmnd3   offset_line  offset_line  vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ diode
xmnd4   offset_line  offset_line  vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ diode
xmnd5   offset_line  offset_line  vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ diode
xmnd6   offset_line  offset_line  vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ diode
xmnd7   offset_line  offset_line  vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ diode
xmno3   no2          offset_line  no3     vss  sky130_fd_pr__nfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ output
xmno4   no3          offset_line  vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ output
xmnd8   offset_line  offset_line  vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ diode
xmnx2   vss          vss          vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ dummy

.ends prolux_stage2
