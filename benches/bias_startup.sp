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

* ---- Settling -------------------------------------------------------------------

* The core current is read as the voltage across its resistor, which is
* proportional to it. The delay line bias is read at its gate lines, where
* 5 % of a weak-inversion current is n Vt ln(1.05), 1.4 mV at -40 C. A core
* that never starts reports the run length.
.control
set num_threads=1
save v(xrx.xbias.src) v(xrx.vbnd) v(xrx.vbpd) i(vsupply)
tran 20n 60u 0 20n

let tstop    = 60e-6
let vcore    = v(xrx.xbias.src)
let vfinal   = vcore[length(vcore) - 1]
let vbnd     = v(xrx.vbnd)
let vbpd     = v(xrx.vbpd)
let nfinal   = vbnd[length(vbnd) - 1]
let pfinal   = vbpd[length(vbpd) - 1]

if vfinal < 0.03
  let core = tstop
else
  let deviation = abs(vcore / vfinal - 1) - 0.05
  meas tran tcore when deviation=0 cross=LAST
  let core = tcore
end

let ndev = abs(vbnd - nfinal) - 1.4e-3
meas tran tnline when ndev=0 cross=LAST
let pdev = abs(vbpd - pfinal) - 1.4e-3
meas tran tpline when pdev=0 cross=LAST

let core_us   = core * 1e6
let line_us   = max(tnline, tpline) * 1e6
let settle_us = max(core_us, line_us)
let core_mv   = vfinal * 1e3
meas tran iddavg avg i(vsupply) from=50u to=60u
let idd_ua    = -iddavg * 1e6
echo "core_us = $&core_us"
echo "line_us = $&line_us"
echo "settle_us = $&settle_us"
echo "core_mv = $&core_mv"
echo "idd_ua = $&idd_ua"
.endc

.end
