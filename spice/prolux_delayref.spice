* ==============================================================================
* prolux_delayref.spice: resistor-defined delay line current reference
* ==============================================================================

.subckt prolux_delayref vdd vss vbpd vbnd

* ---- PMOS threshold branch ---------------------------------------------------

* I1 = (VDD - VSG,p) / R1, R1 = 11 MOhm in 12 segments
xmpr    pr       pr       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ replica of the line's switching PMOS
xr1a    pr       r1a      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr1b    r1a      r1b      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr1c    r1b      r1c      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr1d    r1c      r1d      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr1e    r1d      r1e      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr1f    r1e      r1f      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr1g    r1f      r1g      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr1h    r1g      r1h      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr1i    r1h      r1i      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr1j    r1i      r1j      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr1k    r1j      r1k      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr1l    r1k      vss      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt

* ---- NMOS threshold branch ---------------------------------------------------

* I2 = (VDD - VGS,n) / R2, R2 equal to R1
xr2a    vdd      r2a      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr2b    r2a      r2b      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr2c    r2b      r2c      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr2d    r2c      r2d      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr2e    r2d      r2e      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr2f    r2e      r2f      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr2g    r2f      r2g      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr2h    r2g      r2h      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr2i    r2h      r2i      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr2j    r2i      r2j      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr2k    r2j      r2k      vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xr2l    r2k      nr       vss      sky130_fd_pr__res_high_po w=0.35 l=995 $ 0.92 MOhm, I1 and I2 near 0.1 uA at tt
xmnr    nr       nr       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ replica of the line's switching NMOS

* ---- Quarter copies ----------------------------------------------------------

* Four replica units in series copy a quarter of each branch current. Stacking
* identical units keeps the ratio inside one model bin.
xmpc1   vbnd     pr       copyp1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ I1 / 4 into vbnd
xmpc2   copyp1   pr       copyp2   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ I1 / 4 into vbnd
xmpc3   copyp2   pr       copyp3   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ I1 / 4 into vbnd
xmpc4   copyp3   pr       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ I1 / 4 into vbnd
xmnc1   pf       nr       copyn1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ I2 / 4 into pf
xmnc2   copyn1   nr       copyn2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ I2 / 4 into pf
xmnc3   copyn2   nr       copyn3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ I2 / 4 into pf
xmnc4   copyn3   nr       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ I2 / 4 into pf
xmpf    pf       pf       vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ turns I2 / 4 around
xmpg    vbnd     pf       vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ I2 / 4 into vbnd

* ---- Line bias ---------------------------------------------------------------

* The line sources are single units of these stacks, so the line runs at
* 9 / 4 of (I1 + I2) on the NMOS side and 6 / 4 on the PMOS side. PMOS units
* are 2 um wide because at w=1 l=8 the ss model's pclm turns negative and
* ngspice aborts the run.

* vbnd diode, nine NMOS units
xmnd1   vbnd     vbnd     diodn1   vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmnd2   diodn1   vbnd     diodn2   vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmnd3   diodn2   vbnd     diodn3   vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmnd4   diodn3   vbnd     diodn4   vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmnd5   diodn4   vbnd     diodn5   vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmnd6   diodn5   vbnd     diodn6   vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmnd7   diodn6   vbnd     diodn7   vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmnd8   diodn7   vbnd     diodn8   vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmnd9   diodn8   vbnd     vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4

* copy to vbpd, nine NMOS units
xmne1   vbpd     vbnd     mirn1    vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmne2   mirn1    vbnd     mirn2    vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmne3   mirn2    vbnd     mirn3    vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmne4   mirn3    vbnd     mirn4    vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmne5   mirn4    vbnd     mirn5    vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmne6   mirn5    vbnd     mirn6    vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmne7   mirn6    vbnd     mirn7    vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmne8   mirn7    vbnd     mirn8    vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4
xmne9   mirn8    vbnd     vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ (I1 + I2) / 4

* vbpd diode, six PMOS units
xmpd1   vbpd     vbpd     diodp1   vdd  sky130_fd_pr__pfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ (I1 + I2) / 4
xmpd2   diodp1   vbpd     diodp2   vdd  sky130_fd_pr__pfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ (I1 + I2) / 4
xmpd3   diodp2   vbpd     diodp3   vdd  sky130_fd_pr__pfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ (I1 + I2) / 4
xmpd4   diodp3   vbpd     diodp4   vdd  sky130_fd_pr__pfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ (I1 + I2) / 4
xmpd5   diodp4   vbpd     diodp5   vdd  sky130_fd_pr__pfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ (I1 + I2) / 4
xmpd6   diodp5   vbpd     vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ (I1 + I2) / 4

.ends prolux_delayref
