bias_supply: prolux_bias settling after a supply event
* ==============================================================================
* bias_supply.sp: bias settling after a brown-out, slow ramp or rest
* ==============================================================================

* ---- Supply event ---------------------------------------------------------------

* The supply ramps from 0 in tramp, to vrest for trest when trest is set, and
* then to the corner's own level. When tdip is set, a brown-out to vdip for
* tdip follows 40 us later. Every figure is counted from the end of the last
* edge (tend). The longest step is 20 ns, or 1 us on a ramp beyond 1 ms.
.param vrest   = 1.0
.param vdip    = 0.7
.param tedge   = 1u
.param tsettle = 40u
.param vfirst  = {trest > 0 ? vrest : vdd}
.param t1      = {tramp}
.param t2      = {t1 + max(trest, 1n)}
.param t3      = {t2 + tedge}
.param t4      = {t3 + (tdip > 0 ? tsettle : 1n)}
.param t5      = {t4 + tedge}
.param t6      = {t5 + max(tdip, 1n)}
.param t7      = {t6 + tedge}
.param vlow    = {tdip > 0 ? vdip : vdd}
.param tend    = {tdip > 0 ? t7 : (trest > 0 ? t3 : t1)}
.param tstop   = {tend + 40u}
.param tmax    = {tend > 1m ? 1u : 20n}
.csparam tend  = {tend}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

vsupply vramp 0   pwl(0 0 {t1} {vfirst} {t2} {vfirst} {t3} {vdd} {t4} {vdd}
+                     {t5} {vlow} {t6} {vlow} {t7} {vdd})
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

* Gear integration, as on bias_startup, whose probe currents kept a slowly
* decaying error of about 9 % under the trapezoidal rule.
.option method=gear

* ---- Settling -------------------------------------------------------------------

* The core current is read as the voltage across its resistor and the line
* currents at the probes, each against its value at the end of the run. The
* last time point outside 5 % of it, less tend, is the settling time, and a
* current that never starts reports the whole window.
.control
set num_threads=1
save v(xrx.xbias.src) i(vprobep) i(vproben) i(vsupply)
tran $&tmax $&tstop 0 $&tmax

let window   = tstop - tend
let vcore    = v(xrx.xbias.src)
let iline_p  = abs(i(vprobep))
let iline_n  = abs(i(vproben))
let vfinal   = vcore[length(vcore) - 1]
let pfinal   = iline_p[length(iline_p) - 1]
let nfinal   = iline_n[length(iline_n) - 1]

if vfinal < 0.03
  let core = window
else
  let outside = abs(vcore / vfinal - 1) gt 0.05
  let core = max(vecmax(time * outside) - tend, 0)
end

if min(pfinal, nfinal) < 2e-8
  let line = window
else
  let outside_p = abs(iline_p / pfinal - 1) gt 0.05
  let outside_n = abs(iline_n / nfinal - 1) gt 0.05
  let last = max(vecmax(time * outside_p), vecmax(time * outside_n))
  let line = max(last - tend, 0)
end

let core_us   = core * 1e6
let line_us   = line * 1e6
let settle_us = max(core_us, line_us)
let core_mv   = vfinal * 1e3
let line_p_na = pfinal * 1e9
let line_n_na = nfinal * 1e9
meas tran iddavg avg i(vsupply) from=$&tend to=$&tstop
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
