tia_loop: TIA loop gain with the photodiode and the stage 2 input
* ==============================================================================
* tia_loop.sp: TIA loop gain, diode and stage 2 loaded
* ==============================================================================

* ---- Supply and bias ------------------------------------------------------------

vdd     vdd 0 {vdd}

* The delay line's reference is taken alone from its schematic, because vbpd
* exists only with its diode and a whole idle line slows the run.
xbias   vdd 0 vbp vbn vbpd vbnd vsw vswn prolux_bias
xref    vdd 0 vbpd vbnd vsw vswn offset_line prolux_delayref

* ---- Photodiode -----------------------------------------------------------------

xpd     0 pd sky130_fd_pr__model__parasitic__diode_ps2dn area=2510 perim=200.4
iph     pd 0 dc {iph}

* ---- Loop break -----------------------------------------------------------------

* Voltage and current probes at the feedback pin, combined as the return ratio
* after Tian, so the loading of both sides of the break is kept.
vprobe  pd pdfb dc 0 ac 1
iprobe  0 pd dc 0 ac 0

* ---- Amplifier and its load -----------------------------------------------------

xtia    pd pdfb tia_out vdd 0 vbp vbn prolux_tia
xstage2 tia_out s2_in s2_in s2_out vdd 0 vbn offset_line prolux_stage2
xlimit  s2_out rx_pulse vdd 0 vbp vbn prolux_limiter
cw_tia  tia_out 0 3f

* ---- Blocks kept as schematics --------------------------------------------------

.include $ROOT/spice/prolux_bias.spice
.include $ROOT/spice/prolux_delayref.spice
.include $ROOT/spice/prolux_stage2.spice
.include $ROOT/spice/prolux_limiter.spice

.control
set num_threads=1
op
let pd_v      = v(pd)
let tia_out_v = v(tia_out)
echo "pd_v = $&pd_v"
echo "tia_out_v = $&tia_out_v"

ac dec 40 1k 1g
let tv = -v(pdfb)/v(pd)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let ti = i(vprobe)/(1 - i(vprobe))
let tv = ac1.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
wrdata tia_loop.txt loop_mag loop_phase
.endc

.end
