dark: front end in the dark, slicing offset and noise
* ==============================================================================
* dark.sp: dark slicing offset, noise and idle level
* ==============================================================================

* ---- Supplies and bias ----------------------------------------------------------

* The dc values serve the sweep and noise runs, the ramps the transient.
vdd     vdd     0 dc {vdd} pwl(0 0 2u {vdd})
vs2     vdd_s2  0 dc {vdd} pwl(0 0 2u {vdd})
vlim    vdd_lim 0 dc {vdd} pwl(0 0 2u {vdd})

* The delay line's reference is taken alone from its schematic, because vbpd
* exists only with its diode and a whole idle line slows the run. vline
* meters the unit current sent to the stage 2 offset mirror.
xbias   vdd 0 vbp vbn vbpd vbnd vsw vswn prolux_bias
xref    vdd 0 vbpd vbnd vsw vswn line_out prolux_delayref
vline   line_out offset_line dc 0
.include $ROOT/spice/prolux_delayref.spice

* ---- Photodiode, dark -----------------------------------------------------------

xpd     0 pd sky130_fd_pr__model__parasitic__diode_ps2dn area=2510 perim=200.4

* ---- Front end ------------------------------------------------------------------

* vstep sits in the stage 2 loop at the feedback pin. Its dc value moves the
* inverter input against the loop exactly as a fast input step would, so
* sweeping it finds the input that turns rx_pulse on.
xtia    pd pd tia_out vdd 0 vbp vbn prolux_tia
xstage2 tia_out s2_in s2_fb s2_out vdd_s2 0 vbn offset_line prolux_stage2
vstep   s2_in s2_fb dc 0 ac 1
xlimit  s2_out rx_pulse vdd_lim 0 vbp vbn prolux_limiter

* ---- Wire loads and delay line input --------------------------------------------

cw_tia  tia_out  0 3f
cw_s2   s2_out   0 3f
cw_rx   rx_pulse 0 5f
cdelay  rx_pulse 0 10f

.control
set num_threads=1
save v(vdd) v(s2_in) v(s2_out) v(rx_pulse) i(vs2) i(vlim) i(vstep) i(vline)

* ---- Idle level and currents ----------------------------------------------------

tran 10n 30u 0 20n
meas tran rx_max  max v(rx_pulse) from=15u to=30u
meas tran s2_tran find v(s2_in) at=30u
meas tran is2     avg i(vs2)  from=15u to=30u
meas tran ilim    avg i(vlim) from=15u to=30u
let rx_pulse_dark_v = rx_max
let s2_dark_v       = s2_tran
let stage2_ua       = -1e6*is2
let limiter_ua      = -1e6*ilim
echo "rx_pulse_dark_v = $&rx_pulse_dark_v"
echo "s2_dark_v = $&s2_dark_v"
echo "stage2_ua = $&stage2_ua"
echo "limiter_ua = $&limiter_ua"

* ---- Slicing offset -------------------------------------------------------------

* The operating point must agree with the settled transient, because the bias
* has a zero-current solution that a plain .op can land in.
op
let s2_op_v         = v(s2_in)
let line_current_na = 1e9*i(vline)
echo "s2_op_v = $&s2_op_v"
echo "line_current_na = $&line_current_na"
let half = 0.5*v(vdd)
set half_text = "$&half"
dc vstep -0.1 0.3 1m
meas dc s2_rest     find v(s2_in)  at=0
meas dc s2_out_rest find v(s2_out) at=0
meas dc s2_flip     find v(s2_in)  when v(rx_pulse)=$half_text cross=1
meas dc s2_out_flip find v(s2_out) when v(rx_pulse)=$half_text cross=1
meas dc s2_fb_draw  find i(vstep)  at=0
let offset_mv         = 1e3*(s2_flip - s2_rest)
let limiter_offset_mv = 1e3*(s2_out_rest - s2_out_flip)
let stage2_dc_gain    = limiter_offset_mv/offset_mv
set offset_text = "$&offset_mv"
echo "offset_mv = $&offset_mv"
echo "limiter_offset_mv = $&limiter_offset_mv"
echo "stage2_dc_gain = $&stage2_dc_gain"

* Split of the offset. I_off flows through R2 and the break source, and the
* drop across R2 divided by 1 + A2 is its share at s2_in. The rest is the
* trip point of stage 2 against the limiter's first stage.
let offset_current_na = -1e9*s2_fb_draw
let copy_offset_mv    = 1e3*(s2_out_rest - s2_rest)/(1 + stage2_dc_gain)
let trip_offset_mv    = offset_mv - copy_offset_mv
echo "offset_current_na = $&offset_current_na"
echo "copy_offset_mv = $&copy_offset_mv"
echo "trip_offset_mv = $&trip_offset_mv"

* ---- Noise ----------------------------------------------------------------------

* Output noise at s2_out over the signal band, divided by the mid-band
* inverter gain. ngspice devices make no noise in a transient, so this figure
* is an estimate from .noise and leaves out the limiter's own noise.
ac dec 20 10k 100meg
let gain = mag(v(s2_out)/v(s2_in))
meas ac gain_mid find gain at=1meg
set gain_text = "$&gain_mid"
delete all
noise v(s2_out) vstep dec 20 10k 100meg
setplot noise2
let noise_mv         = 1e3*onoise_total/$gain_text
let offset_margin_mv = $offset_text - 6*noise_mv
echo "stage2_ac_gain = $gain_text"
echo "noise_mv = $&noise_mv"
echo "offset_margin_mv = $&offset_margin_mv"
.endc

.end
