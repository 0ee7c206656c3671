bias_startup: prolux_bias start-up from a supply ramp
* ==============================================================================
* bias_startup.sp: bias start-up from a supply ramp
* ==============================================================================

* ---- Supply ramp ----------------------------------------------------------------

vsupply vramp 0   pwl(0 0 {tramp} {vdd})
rsupply vramp vdd 10

.include spice/prolux_rx.spice

* ---- Receiver in the dark -----------------------------------------------------------

* The bias under test is the receiver's own, loaded by every block it feeds.
xpd     0 pd sky130_fd_pr__model__parasitic__diode_ps2dn area=2510 perim=200.4
xrx     vdd 0 pd 0 0 0 rx_pulse rx_clk rx_data prolux_rx
clogic_clk  rx_clk  0 60f
clogic_data rx_data 0 5f

* ---- Line current probes -----------------------------------------------------------

* One more source unit on each line bias net, drain held where a line stage
* keeps its own, reads the current that every stage of the line copies.
xprobep pline xrx.vbpd vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobep pline 0 0
xproben nline xrx.vbnd 0    0    sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
vproben vdd nline 0

* Gear integration, because the trapezoidal rule left a slowly decaying
* error of about 9 % in the probe currents after the start-up transient.
.option method=gear

* ---- Settling -------------------------------------------------------------------

* The core current is read as the voltage across its resistor, which is
* proportional to it, and the line currents at the probes. A core or a line
* that never starts reports the run length.
.control
set num_threads=1
save v(xrx.xbias.src) i(vprobep) i(vproben) i(vsupply)
tran 20n 60u 0 20n

let tstop    = 60e-6
let vcore    = v(xrx.xbias.src)
let vfinal   = vcore[length(vcore) - 1]
let iline_p  = abs(i(vprobep))
let iline_n  = abs(i(vproben))
let pfinal   = iline_p[length(iline_p) - 1]
let nfinal   = iline_n[length(iline_n) - 1]

if vfinal < 0.03
  let core = tstop
else
  let deviation = abs(vcore / vfinal - 1) - 0.05
  meas tran tcore when deviation=0 cross=LAST
  let core = tcore
end

if min(pfinal, nfinal) < 2e-8
  let line = tstop
else
  let ndev = abs(iline_n / nfinal - 1) - 0.05
  meas tran tnline when ndev=0 cross=LAST
  let pdev = abs(iline_p / pfinal - 1) - 0.05
  meas tran tpline when pdev=0 cross=LAST
  let line = max(tnline, tpline)
end

let core_us   = core * 1e6
let line_us   = line * 1e6
let settle_us = max(core_us, line_us)
let core_mv   = vfinal * 1e3
let line_p_na = pfinal * 1e9
let line_n_na = nfinal * 1e9
meas tran iddavg avg i(vsupply) from=50u to=60u
let idd_ua    = -iddavg * 1e6
echo "core_us = $&core_us"
echo "line_us = $&line_us"
echo "settle_us = $&settle_us"
echo "core_mv = $&core_mv"
echo "line_p_na = $&line_p_na"
echo "line_n_na = $&line_n_na"
echo "idd_ua = $&idd_ua"
.endc

.end
