* ==============================================================================
* prolux_limiter.spice: five-stage starved inverter limiter
* ==============================================================================

.include prolux_csinv.spice

.subckt prolux_limiter s2_out rx_pulse vdd vss vbp vbn

* ---- Stage 1 -------------------------------------------------------------------

* Copies of the stage 2 inverter unit, so its threshold is the stage 2 trip
* point by construction, less the slicing offset set in stage 2. Five units
* rather than ten halve the load on s2_out, whose falling edge is the slow one.
xa0  s2_out l1    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ stage 2 unit copy, 0.5 uA
xa1  s2_out l1    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xa2  s2_out l1    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xa3  s2_out l1    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xa4  s2_out l1    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit

* ---- Stage 2 -------------------------------------------------------------------

xb0  l1     l2    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ same density as stage 1, 0.8 uA
xb1  l1     l2    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xb2  l1     l2    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xb3  l1     l2    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xb4  l1     l2    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xb5  l1     l2    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xb6  l1     l2    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit
xb7  l1     l2    vdd vss vss vbn prolux_csinv
+ wp=2 lp=0.15 wn=2 lgn=0.5 wsp=1 lsp=0.15 wsn=1 lsn=4              $ unit

* ---- Stages 3 and 4 ------------------------------------------------------------

* Stage 3 has twice the NMOS source of the PMOS source. The faster falling l3
* shortens every received pulse by about 50 ns and offsets the slow falling
* edge of s2_out, which lengthens them.
xc0  l2     l3    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=2 lsn=4                $ 200 nA up, 400 nA down
xc1  l2     l3    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=2 lsn=4                $ unit
xc2  l2     l3    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=2 lsn=4                $ unit
xc3  l2     l3    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=2 lsn=4                $ unit
xd0  l3     l4    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=1 lsn=4                $ 800 nA, edges near 10 ns
xd1  l3     l4    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=1 lsn=4                $ unit
xd2  l3     l4    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=1 lsn=4                $ unit
xd3  l3     l4    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=1 lsn=4                $ unit
xd4  l3     l4    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=1 lsn=4                $ unit
xd5  l3     l4    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=1 lsn=4                $ unit
xd6  l3     l4    vdd vss vbp vbn prolux_csinv
+ wp=1 lp=0.15 wn=1 lgn=0.15 wsp=2 lsp=4 wsn=1 lsn=4                $ unit
xd7  l3     l4    vdd vss vbp vbn prolux_csinv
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
