stage2_loop: stage 2 feedback loop gain
* ==============================================================================
* stage2_loop.sp: stage 2 loop gain, TIA driven, limiter loaded
* ==============================================================================

* ---- Supply and bias ------------------------------------------------------------

vdd     vdd 0 {vdd}

* The delay line's reference is taken alone from its schematic, because vbpd
* exists only with its diode and a whole idle line slows the run.
xbias   vdd 0 vbp vbn vbpd vbnd vsw vswn prolux_bias
xref    vdd 0 vbpd vbnd vsw vswn offset_line prolux_delayref

* ---- Driving side ---------------------------------------------------------------

xpd     0 pd sky130_fd_pr__model__parasitic__diode_ps2dn area=2510 perim=200.4
xtia    pd pd tia_out vdd 0 vbp vbn prolux_tia
cw_tia  tia_out 0 3f

* ---- Loop break -----------------------------------------------------------------

* Probes between the inverter input and the feedback end of R2 and Cc,
* combined as the return ratio after Tian.
vprobe  s2_in s2_fb dc 0 ac 1
iprobe  0 s2_in dc 0 ac 0

* ---- Stage 2 and its load -------------------------------------------------------

xstage2 tia_out s2_in s2_fb s2_out vdd 0 vbn offset_line prolux_stage2
xlimit  s2_out rx_pulse vdd 0 vbp vbn prolux_limiter
cw_s2   s2_out 0 3f

* ---- Blocks kept as schematics --------------------------------------------------

.include $ROOT/spice/prolux_bias.spice
.include $ROOT/spice/prolux_delayref.spice
.include $ROOT/spice/prolux_tia.spice
.include $ROOT/spice/prolux_limiter.spice

.control
set num_threads=1
op
let s2_out_v = v(s2_out)
echo "s2_out_v = $&s2_out_v"

ac dec 40 10 1g
let tv = -v(s2_fb)/v(s2_in)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
let ti = i(vprobe)/(1 - i(vprobe))
let tv = ac1.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
wrdata stage2_loop.txt loop_mag loop_phase
.endc

.end
