* ==============================================================================
* prolux_tia.spice: NMOS-starved inverter transimpedance amplifier
* ==============================================================================

* The photocurrent leaves pd into the substrate and returns through Rf from
* tia_out, so the PMOS carries the dark current plus all of the photocurrent.
* Only the NMOS side is starved, to avoid capping that current under the
* ambient pedestal.

.subckt prolux_tia pd pdfb tia_out vdd vss vbp vbn

* ---- Amplifier ------------------------------------------------------------------

xmp1 tia_out pd  vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
+ ad=1.45 as=1.45 pd=10.58 ps=10.58                 $ two fingers of 5 um, sources 4.4 uA with pd clear of the NMOS source at ss_cold
xmp2 tia_out pd  vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
+ ad=1.45 as=1.45 pd=10.58 ps=10.58                 $ second finger
xmn1 tia_out pd  sn  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ low VT and 4 um in all, so it stays above the source at ss_cold and 1.62 V
xmn2 tia_out pd  sn  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ second finger
xms1 sn      vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4
+ ad=2.175 as=2.175 pd=15.58 ps=15.58               $ 15 bias units in two fingers, 1.5 uA dark current
xms2 sn      vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4
+ ad=2.175 as=2.175 pd=15.58 ps=15.58               $ second finger

* ---- Feedback -------------------------------------------------------------------

* Rf is drawn in five segments, and each carries its own head resistance.
xrf1 pdfb    rf1  vss sky130_fd_pr__res_high_po w=0.35 l=16.8   $ about 84 kOhm in all, 300 mV at 3.6 uA of pedestal and peak
xrf2 rf1     rf2  vss sky130_fd_pr__res_high_po w=0.35 l=16.8   $ segment
xrf3 rf2     rf3  vss sky130_fd_pr__res_high_po w=0.35 l=16.8   $ segment
xrf4 rf3     rf4  vss sky130_fd_pr__res_high_po w=0.35 l=16.8   $ segment
xrf5 rf4     tia_out vss sky130_fd_pr__res_high_po w=0.35 l=16.8 $ segment
xcf  tia_out pdfb sky130_fd_pr__cap_mim_m3_1 w=5 l=5            $ about 55 fF, phase margin near 70 deg dark

.ends prolux_tia
