# ==============================================================================
# prolux_decoder.tcl: decoder synthesis to sky130_fd_sc_hd
# ==============================================================================

yosys -import

set root    [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     $::env(SYNTH_OUT)

read_liberty -lib $liberty
read_slang $root/rtl/prolux_decoder.sv --top prolux_decoder
hierarchy -check -top prolux_decoder

# FSM recoding is kept off. One-hot recoding gives the state a set flip-flop,
# which maps to a rising-edge dfstp behind a clock inverter, and that skew
# breaks hold on the state register when the netlist is simulated in SPICE.
synth -top prolux_decoder -flatten -nofsm

# ---- Mapping -------------------------------------------------------------------
# Low-power (lpflow) cells are kept out because they need extra supply pins.
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# ---- Outputs -------------------------------------------------------------------
tee -o $out/prolux_decoder.stat stat -liberty $liberty
check -assert
write_json $out/prolux_decoder.json
write_verilog -noattr $out/prolux_decoder.v
