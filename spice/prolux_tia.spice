* ==============================================================================
* prolux_tia.spice: NMOS-starved inverter transimpedance amplifier
* ==============================================================================

* The photocurrent leaves pd into the substrate and returns through Rf from
* tia_out, so the PMOS carries the dark current plus all of the photocurrent.
* Only the NMOS side is starved, to avoid capping that current under the
* ambient pedestal.

.subckt prolux_tia pd pdfb tia_out vdd vss vbp vbn

* ---- Amplifier ------------------------------------------------------------------

xmp  tia_out pd  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58                   $ unstarved and wide, sources 4.4 uA with pd clear of the NMOS source at ss_cold
xmn  tia_out pd  sn  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ low VT and wide, so it stays above the source at ss_cold and 1.62 V
xms  sn      vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=4
+ ad=4.35 as=4.35 pd=30.58 ps=30.58                 $ 15 bias units, 1.5 uA dark current

* ---- Feedback -------------------------------------------------------------------

xrf  tia_out pdfb vss sky130_fd_pr__res_high_po w=0.35 l=84     $ about 80 kOhm, 290 mV at 3.6 uA of pedestal and peak
xcf  tia_out pdfb sky130_fd_pr__cap_mim_m3_1 w=5 l=5            $ about 55 fF, phase margin near 70 deg dark

* ---- Estimated wire loads -------------------------------------------------------

cw_pd  pd  vss 5f
cw_out tia_out vss 2f

.ends prolux_tia
