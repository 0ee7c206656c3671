* ==============================================================================
* prolux_csinv.spice: shared current-starved inverter
* ==============================================================================

* Junction areas follow the kit's single-finger layout, 0.29 um of diffusion
* beyond the gate on each side. A side is left unstarved by tying its gate to
* the far rail (vbp to vss, vbn to vdd).

.subckt prolux_csinv in out vdd vss vbp vbn
+ wp=1 lp=0.5 wn=0.5 lgn=0.5 wsp=1 lsp=2 wsn=0.5 lsn=2

* starving sources
xmsp sp  vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lsp}
+ ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmsn sn  vbn vss vss sky130_fd_pr__nfet_01v8 w={wsn} l={lsn}
+ ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}

* switching pair
xmp  out in  sp  vdd sky130_fd_pr__pfet_01v8 w={wp} l={lp}
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn  out in  sn  vss sky130_fd_pr__nfet_01v8 w={wn} l={lgn}
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

.ends prolux_csinv
