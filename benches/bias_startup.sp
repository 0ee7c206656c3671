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
* proportional to it. A core that never starts reports the run length.
.control
set num_threads=1
save v(xrx.xbias.src) i(vsupply)
tran 20n 60u 0 20n

let tstop    = 60e-6
let vcore    = v(xrx.xbias.src)
let vfinal   = vcore[length(vcore) - 1]

if vfinal < 0.03
  let settle = tstop
else
  let deviation = abs(vcore / vfinal - 1) - 0.05
  meas tran tsettle when deviation=0 cross=LAST
  let settle = tsettle
end

let settle_us = settle * 1e6
let core_mv   = vfinal * 1e3
meas tran iddavg avg i(vsupply) from=50u to=60u
let idd_ua    = -iddavg * 1e6
echo "settle_us = $&settle_us"
echo "core_mv = $&core_mv"
echo "idd_ua = $&idd_ua"
.endc

.end
