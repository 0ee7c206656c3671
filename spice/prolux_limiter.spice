* ==============================================================================
* prolux_limiter.spice: five-stage starved inverter limiter
* ==============================================================================

.include prolux_csinv.spice

.subckt prolux_limiter s2_out rx_pulse vdd vss vbp vbn

* ---- Stage 1 -------------------------------------------------------------------

* Ten units identical to the stage 2 inverter units, so its threshold is the
* stage 2 trip point by construction, less the slicing offset set in stage 2.
xa0  s2_out l1    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ stage 2 unit copy
xa1  s2_out l1    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xa2  s2_out l1    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xa3  s2_out l1    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xa4  s2_out l1    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xa5  s2_out l1    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xa6  s2_out l1    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xa7  s2_out l1    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xa8  s2_out l1    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xa9  s2_out l1    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit

* ---- Stage 2 -------------------------------------------------------------------

xb0  l1     l2    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ same density as stage 1
xb1  l1     l2    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xb2  l1     l2    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xb3  l1     l2    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit

* ---- Stages 3 and 4 ------------------------------------------------------------

xc0  l2     l3    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=1 lsn=4                $ 200 nA, light load
xc1  l2     l3    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=1 lsn=4                $ unit
xd0  l3     l4    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=1 lsn=4                $ 400 nA, edges near 10 ns
xd1  l3     l4    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=1 lsn=4                $ unit
xd2  l3     l4    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=1 lsn=4                $ unit
xd3  l3     l4    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=1 lsn=4                $ unit

* ---- Output stage --------------------------------------------------------------

* Unstarved, so rx_pulse edges are a few ns into the delay line and DFF.
xe0  l4     rx_pulse vdd vss vss vdd prolux_csinv
+ wp=1 lp=0.15 wn=0.5 lgn=0.15 wsp=2 lsp=0.15 wsn=1 lsn=0.15        $ small, short crowbar pulse

* ---- Estimated wire loads ------------------------------------------------------

cw_l1 l1 vss 2f
cw_l2 l2 vss 2f
cw_l3 l3 vss 2f
cw_l4 l4 vss 2f

.ends prolux_limiter
