* ==============================================================================
* prolux_linestage.spice: one delay line stage, also the reference's replica
* ==============================================================================

* An inverter starved on both sides by one unit of each line source. The
* PMOS unit is lvt: a standard long PMOS needs up to 1.25 V of V_SG at
* ss_cold, which leaves the reference no headroom. The short switching pair
* keeps V_sw plus the PMOS switch's V_SG below 1.62 V at ss_cold. Junction
* areas follow the drawn single fingers, 0.29 um of diffusion each side.

.subckt prolux_linestage in out vdd vss vbpd vbnd
+ wsw=2

xmsp    sp       vbpd     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ one vbpd unit, the same as the reference diode
xmp     out      in       sp       sp   sky130_fd_pr__pfet_01v8 w={wsw} l=0.15
+ ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} $ short switch, little V_SG at the stage current
xmn     out      in       sn       vss  sky130_fd_pr__nfet_01v8 w={wsw} l=0.15
+ ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} $ short switch, little V_GS at the stage current
xmsn    sn       vbnd     vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ one vbnd unit, the same as the reference diode

.ends prolux_linestage
