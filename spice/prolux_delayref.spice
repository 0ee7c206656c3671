* ==============================================================================
* prolux_delayref.spice: resistor-defined delay line current reference
* ==============================================================================

.subckt prolux_delayref vdd vss vbpd vbnd

* ---- PMOS threshold branch ----------------------------------------------------

* I1 = (VDD - VSG,p) / R1
xmpr  pr    pr   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1a  pr    r1a  vss  sky130_fd_pr__res_high_po w=0.35 l=960
xr1b  r1a   r1b  vss  sky130_fd_pr__res_high_po w=0.35 l=960
xr1c  r1b   r1c  vss  sky130_fd_pr__res_high_po w=0.35 l=960
xr1d  r1c   r1d  vss  sky130_fd_pr__res_high_po w=0.35 l=960
xr1e  r1d   r1e  vss  sky130_fd_pr__res_high_po w=0.35 l=960
xr1f  r1e   r1f  vss  sky130_fd_pr__res_high_po w=0.35 l=960
xr1g  r1f   r1g  vss  sky130_fd_pr__res_high_po w=0.35 l=960
xr1h  r1g   vss  vss  sky130_fd_pr__res_high_po w=0.35 l=960

* ---- NMOS threshold branch ----------------------------------------------------

* I2 = (VDD - VGS,n) / R2
xr2a  vdd   r2a  vss  sky130_fd_pr__res_high_po w=0.35 l=960
xr2b  r2a   r2b  vss  sky130_fd_pr__res_high_po w=0.35 l=960
xr2c  r2b   r2c  vss  sky130_fd_pr__res_high_po w=0.35 l=960
xr2d  r2c   r2d  vss  sky130_fd_pr__res_high_po w=0.35 l=960
xr2e  r2d   r2e  vss  sky130_fd_pr__res_high_po w=0.35 l=960
xr2f  r2e   r2f  vss  sky130_fd_pr__res_high_po w=0.35 l=960
xr2g  r2f   r2g  vss  sky130_fd_pr__res_high_po w=0.35 l=960
xr2h  r2g   nr   vss  sky130_fd_pr__res_high_po w=0.35 l=960
xmnr  nr    nr   vss  vss  sky130_fd_pr__nfet_01v8 w=0.57 l=0.5
+ ad=0.165 as=0.165 pd=1.72 ps=1.72

* ---- Sum into the line bias --------------------------------------------------

xmpc  vbnd  pr   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnc  pf    nr   vss  vss  sky130_fd_pr__nfet_01v8 w=0.57 l=0.5
+ ad=0.165 as=0.165 pd=1.72 ps=1.72
xmpf  pf    pf   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpg  vbnd  pf   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd  vbnd  vbnd vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmne  vbpd  vbnd vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd  vbpd  vbpd vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends prolux_delayref
