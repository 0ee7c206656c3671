* ==============================================================================
* prolux_rx.spice: optical receiver macro, top level
* ==============================================================================

* Loop-break pins of the TIA (pdfb) and stage 2 (s2_fb) are joined here, so
* the loop benches can open each loop at the block boundary.

.subckt prolux_rx vdd vss pd trim0 trim1 trim2 rx_pulse rx_clk rx_data

* bias and delay reference resistors
xbias   vdd vss vbp vbn vbpd vbnd vsw vswn prolux_bias

* front end
xtia    pd pd tia_out vdd vss vbp vbn prolux_tia
xstage2 tia_out s2_in s2_in s2_out vdd vss vbn offset_line prolux_stage2
xlimit  s2_out rx_pulse vdd vss vbp vbn prolux_limiter

* clock and data recovery
xdelay  rx_pulse rx_clk rx_data trim0 trim1 trim2 vdd vss vbpd vbnd vsw vswn offset_line prolux_delay

* estimated wire loads between blocks
cw_vbp          vbp          vss 5f
cw_vbn          vbn          vss 5f
cw_vbpd         vbpd         vss 5f
cw_vbnd         vbnd         vss 5f
cw_vsw          vsw          vss 5f
cw_vswn         vswn         vss 5f
cw_offset_line  offset_line  vss 5f
cw_tia_out      tia_out      vss 3f
cw_s2_out       s2_out       vss 3f
cw_rx_pulse     rx_pulse     vss 5f

.ends prolux_rx
