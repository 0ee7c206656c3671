offset_sweep: received widths against the slicing offset current
* ==============================================================================
* offset_sweep.sp: received widths against the slicing offset
* ==============================================================================

* The generator inside stage 2 stays in place, and ioffset adds to it (or takes
* from it) from the bench. The post step reads the total offset current and the
* offset itself from the DC sweep, so the band does not depend on the weights.

.param ipeak    = 0.9u
.param pedestal = 0

* Bench current added to the generator's, from sweep_from in sweep_points
* steps of sweep_step. The band moves with the corner, so the range is set for
* each corner (six points from -6n at ss_cold and from -10n at ff_hot).
.param sweep_from   = -14n
.param sweep_step   = 3n
.param sweep_points = 7
.csparam sweep_from   = {sweep_from}
.csparam sweep_step   = {sweep_step}
.csparam sweep_points = {sweep_points}

* ---- Supply and bias ------------------------------------------------------------

vdd     vdd 0 dc {vdd} pwl(0 0 2u {vdd})

* The delay line's reference is taken alone from its schematic, because vbpd
* exists only with its diode and a whole idle line slows the run.
xbias   vdd 0 vbp vbn vbpd vbnd vsw vswn prolux_bias
xref    vdd 0 vbpd vbnd vsw vswn offset_line prolux_delayref
.include $ROOT/spice/prolux_delayref.spice

* ---- Photodiode and light -------------------------------------------------------

* Fifteen idle ones to settle, then a lone zero, eight ones, three zeros and a
* lone one. vlight is the pulse train at unit height, vambient the pedestal
* rising after the supply.
xpd      0 pd sky130_fd_pr__model__parasitic__diode_ps2dn area=2510 perim=200.4
bph      pd 0 i = {ipeak}*v(light) + {pedestal}*v(ambient)
vambient ambient 0 pwl(0 0 2u 0 3u 1)
vlight   light 0 pwl(
+ 0.0000u 0  4.0000u 0  4.0200u 1  5.5000u 1
+ 5.5200u 0  7.1250u 0  7.1450u 1  8.6250u 1
+ 8.6450u 0  10.2500u 0  10.2700u 1  11.7500u 1
+ 11.7700u 0  13.3750u 0  13.3950u 1  14.8750u 1
+ 14.8950u 0  16.5000u 0  16.5200u 1  18.0000u 1
+ 18.0200u 0  19.6250u 0  19.6450u 1  21.1250u 1
+ 21.1450u 0  22.7500u 0  22.7700u 1  24.2500u 1
+ 24.2700u 0  25.8750u 0  25.8950u 1  27.3750u 1
+ 27.3950u 0  29.0000u 0  29.0200u 1  30.5000u 1
+ 30.5200u 0  32.1250u 0  32.1450u 1  33.6250u 1
+ 33.6450u 0  35.2500u 0  35.2700u 1  36.7500u 1
+ 36.7700u 0  38.3750u 0  38.3950u 1  39.8750u 1
+ 39.8950u 0  41.5000u 0  41.5200u 1  43.0000u 1
+ 43.0200u 0  44.6250u 0  44.6450u 1  46.1250u 1
+ 46.1450u 0  47.7500u 0  47.7700u 1  49.2500u 1
+ 49.2700u 0  50.8750u 0  50.8950u 1  51.3750u 1
+ 51.3950u 0  54.0000u 0  54.0200u 1  55.5000u 1
+ 55.5200u 0  57.1250u 0  57.1450u 1  58.6250u 1
+ 58.6450u 0  60.2500u 0  60.2700u 1  61.7500u 1
+ 61.7700u 0  63.3750u 0  63.3950u 1  64.8750u 1
+ 64.8950u 0  66.5000u 0  66.5200u 1  68.0000u 1
+ 68.0200u 0  69.6250u 0  69.6450u 1  71.1250u 1
+ 71.1450u 0  72.7500u 0  72.7700u 1  74.2500u 1
+ 74.2700u 0  75.8750u 0  75.8950u 1  77.3750u 1
+ 77.3950u 0  79.0000u 0  79.0200u 1  79.5000u 1
+ 79.5200u 0  82.1250u 0  82.1450u 1  82.6250u 1
+ 82.6450u 0  85.2500u 0  85.2700u 1  85.7500u 1
+ 85.7700u 0  88.3750u 0  88.3950u 1  89.8750u 1
+ 89.8950u 0)

* ---- Front end ------------------------------------------------------------------

xtia    pd pd tia_out vdd 0 vbp vbn prolux_tia
xstage2 tia_out s2_in s2_fb s2_out vdd 0 vbn offset_line prolux_stage2
vstep   s2_in s2_fb dc 0
ioffset s2_in 0 dc 0
xlimit  s2_out rx_pulse vdd 0 vbp vbn prolux_limiter

* ---- Wire loads and delay line input --------------------------------------------

cw_tia  tia_out  0 3f
cw_s2   s2_out   0 3f
cw_rx   rx_pulse 0 5f
cdelay  rx_pulse 0 10f

.control
set num_threads=1
save v(rx_pulse) v(s2_in) i(vstep)

* ---- Sweep of the bench offset current ------------------------------------------

* Each point writes the pulse train (pulses_N) and a DC sweep of the break
* source (slicing_N), from which the post step takes the offset and current.
let point = 0
while point < sweep_points
  let extra = sweep_from + point*sweep_step
  let point = point + 1
  set index = "$&point"
  alter ioffset dc = $&extra
  tran 10n 92u 0 20n
  wrdata pulses_$index v(rx_pulse) v(s2_in)
  dc vstep -0.15 0.25 1m
  wrdata slicing_$index v(s2_in) v(rx_pulse) i(vstep)
  destroy all
end
.endc

.end
