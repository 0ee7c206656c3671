* ==============================================================================
* prolux_stage2.spice: AC-coupled self-biased second stage
* ==============================================================================

* The inverter is starved on the NMOS side, like the TIA, so both trip points
* sit a V_SG,p below vdd and a supply step reaches s2_in and the trip point
* alike through the coupling. The PMOS side then needs no headroom for a
* source and the gain is set by the short PMOS.

.include prolux_csinv.spice

.subckt prolux_stage2 tia_out s2_in s2_fb s2_out vdd vss vbp vbn

* ---- Coupling and feedback ------------------------------------------------------

* Bottom plate (c1) goes to the driven side to keep its parasitic off s2_fb.
xcc  s2_fb  tia_out sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6         $ 3.0 pF, tau near 2 us
xr2  s2_out s2_fb   vss sky130_fd_pr__res_high_po w=0.35 l=4768      $ 4.9 MOhm, tau near 2 us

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

* ---- Slicing offset units -------------------------------------------------------

* These units have their NMOS source off and add PMOS width only. The lower
* current density lifts the stage 2 trip point about 5 mV above the first
* limiter threshold, referred to s2_in, which holds rx_pulse low in the dark.
* Five units leave 3.8 mV after six times the rms noise, and more units shorten
* the received one.
xo0  s2_in s2_out vdd vss vss vss prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4             $ 5 units, 4.8 mV offset at tt
xo1  s2_in s2_out vdd vss vss vss prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4             $ offset unit
xo2  s2_in s2_out vdd vss vss vss prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4             $ offset unit
xo3  s2_in s2_out vdd vss vss vss prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4             $ offset unit
xo4  s2_in s2_out vdd vss vss vss prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4             $ offset unit

* ---- Estimated parasitics -------------------------------------------------------

cw_bottom tia_out vss 60f     $ MIM bottom plate (met3) to substrate
cw_s2_in  s2_in   vss 2f
cw_s2_out s2_out  vss 3f

.ends prolux_stage2
