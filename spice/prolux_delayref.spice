* ==============================================================================
* prolux_delayref.spice: matched devices of the delay line current reference
* ==============================================================================

.include prolux_linestage.spice

.subckt prolux_delayref vdd vss vbpd vbnd vsw vswn offset_line

* ---- Switching threshold replica ---------------------------------------------

* One line stage at the line's own currents, used as the error amplifier. Its
* input settles where the stage trips, so node vsw is the V_sw of the line's
* sense stages.
xcsr    vsw      amp      vdd      vss  vbpd vbnd  prolux_linestage $ one line stage, as the line's sense stages
xcamp   amp      vss      sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, dominant pole of the V_sw loop

* ---- I_p = V_sw / R ------------------------------------------------------------

* The follower holds vsw at V_sw across the resistor string in prolux_bias,
* so the diode carries V_sw / R.
xmpd    vbpd     vbpd     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ vbpd diode, one line unit
xmfp    vbpd     amp      vsw      vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ follower, holds vsw; lvt for headroom at ss_cold

* I_p leaves on offset_line for the slicing offset mirror in stage 2, so only
* a current leaves the block. Four line units, two in series twice, carry one
* unit's current with four times the area of a single copy.
xmpo1   mpo1     vbpd     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ line unit
xmpo2   offset_line vbpd  mpo1     vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ line unit
xmpo3   mpo3     vbpd     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ line unit
xmpo4   offset_line vbpd  mpo3     vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ line unit

* ---- I_n = (VDD - V_sw) / R -----------------------------------------------------

* A second follower on the same gate holds vswn at V_sw. It runs at I_p from
* xmup, which the lower resistor in prolux_bias returns to ground, so xmnd
* sinks exactly the current of the upper resistor. vbnd is the follower's
* drain, the loop's only slow node, and settles with the line's gate
* capacitance.
xmup    vbnd     vbpd     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ I_p into the follower
xmfn    vbnd     amp      vswn     vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ matches xmfp, so vswn follows vsw
xmnd    vswn     vbnd     vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ line NMOS source unit

.ends prolux_delayref
