bias_startup: prolux_bias start-up from a supply ramp
* ==============================================================================
* bias_startup.sp: bias start-up from a supply ramp
* ==============================================================================

* ---- Supply ramp ----------------------------------------------------------------

vsupply vramp 0   pwl(0 0 {tramp} {vdd})
rsupply vramp vdd 10

* ---- Bias under test ------------------------------------------------------------

xbias   vdd 0 vbp vbn vbpd vbnd prolux_bias

* ---- Line loads -----------------------------------------------------------------

* Gate capacitance of the starving devices planned on each line (4.5 uA of
* units at about 34 fF per NMOS unit and 68 fF per PMOS unit), standing in
* for the receiver's blocks.
cl_vbn  vbn 0   1.5p
cl_vbp  vbp vdd 3p

* ---- Settling -------------------------------------------------------------------

* The core current is read as the voltage across its resistor (v(xbias.src)),
* which is proportional to it. A core that never starts reports the run length.
.control
set num_threads=1
save v(xbias.src) i(vsupply)
tran 20n 60u 0 20n

let tstop    = 60e-6
let vcore    = v(xbias.src)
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
