# prolux

prolux is a self-clocked optical data receiver for SKY130, made for a
crystal-free sensor mote that is programmed with infrared light through its
die. It receives pulse-width-modulated 4B/5B data at 320 kbps from 0.9 uA of
peak photocurrent, with no clock of its own, and draws under 20 uW from an
unregulated 1.62 to 1.98 V supply.

Each rising edge of the received pulse sets a launch flip-flop, which sends
a pulse of about 1 us down an analog delay line, and one flip-flop samples
the received pulse at the end of that delay. A 0.5 us pulse has ended by then
and reads as zero, and a 1.5 us pulse is still high and reads as one. The
delayed pulse is the recovered clock. SystemVerilog logic clocked by it finds
the start symbol and decodes the bytes.

## 1 Block diagram

```
  vdd ── prolux_bias ──┬── vbp, vbn ─────────────────> tia, stage 2, limiter
                       └── R on vsw, vswn ───> reference in the delay line ── vbpd ──> stage 2 offset

  pd ─> prolux_tia ─tia_out─||Cc─ prolux_stage2 ─s2_out─> prolux_limiter ─rx_pulse─┬──────────────> D   Q ─> rx_data
   (photodiode)                   (I_off from s2_in)                                │                  DFF
                                                                                    └─> launch FF ─> line ─> CK ──> rx_clk
                                                           trim[2:0] ─> (line loads)      (cleared while rx_clk is high)

  rx_clk, rx_data, rst_n ─> prolux_decoder ─> frame_start, byte_data[7:0], byte_valid, frame_end, code_error
```

The delay line has four timing stages, each followed by a sense stage that
trips when the timing ramp crosses V_sw and gives the next timing stage a fast
edge. Its reference makes I_p = V_sw / R and I_n = (VDD - V_sw) / R from a
replica of the sense stage, so that each timing stage takes R C, and the trim
selects binary-weighted MIM units. The replica, the diodes and the followers
are drawn in the line beside its source units, and the three resistors sit in
prolux_bias. Stage 2 draws a small offset current from its input, I_p / 32,
which holds rx_pulse low in the dark, in every sample of the dark bench's
mismatch runs (30 at tt, 15 at ss_cold and at ff_hot). The reference sends it
one unit of I_p, which stage 2 takes into a diode of its own, drawn
interleaved with the mirror's output units between dummies.

The TIA, stage 2 and the delay line are drawn by klayout.db scripts and are
simulated from their extracted netlists. Each is covered by a met5 light
shield, because the mote is lit through its die, and the TIA is ringed by a
substrate tap. The bias and the limiter stay
schematics. The pictures below are made by `make layout-png`.

| prolux_tia | prolux_stage2 | prolux_delay |
|---|---|---|
| ![TIA layout](doc/prolux_tia.png) | ![Stage 2 layout](doc/prolux_stage2.png) | ![Delay line layout](doc/prolux_delay.png) |

The analog macro prolux_rx has the ports below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| pd | analog input | photodiode cathode (deep n-well junction of 2510 um2) |
| trim0, trim1, trim2 | input | static delay trim code, trim0 the least significant bit |
| rx_pulse | output | received pulse stream at logic levels |
| rx_clk | output | recovered clock, the delayed pulse |
| rx_data | output | recovered bit |

The decoder prolux_decoder runs on the falling edge of rx_clk and has the
ports below. rst_n is a power-on reset. The hard-reset request on
frame_start must never be routed back to it, because the decoder has to keep
receiving the frame while the mote resets.

| Port | Direction | Description |
|---|---|---|
| rx_clk, rx_data | input | from prolux_rx |
| rst_n | input | asynchronous power-on reset, active low |
| frame_start | output | one-clock strobe on J K, the mote's hard-reset request |
| byte_data[7:0], byte_valid | output | decoded byte and its one-clock strobe |
| frame_end | output | one-clock strobe on the last bit of T R |
| code_error | output | one-clock strobe on an invalid symbol, after which the search restarts |

A transmitter must send at least two idle symbols after T R, because the
decoder is clocked only by received pulses.

## 2 Files

| Path | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block, prolux_rx.spice the top level |
| layout/ | klayout.db device library and the layout scripts of the drawn blocks |
| rtl/ | prolux_decoder.sv |
| model/ | real-number model of the receiver and the light source of its testbenches |
| flow/ | the decoder's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks, the decoder's testbenches and the curves configuration |
| prolux/ | measurement code and command benches (Python) |
| synth/ | yosys script for the decoder on sky130_fd_sc_hd |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, model description, design review and design notes |
| tests/ | unit tests of the measurement code, the 4 kB payload and its generator, planted faults |

The datasheet is doc/datasheet.rst.

## 3 Use

Two commands serve a fresh clone. Both need ngspice 45, Icarus Verilog,
Yosys with read_slang, OpenROAD with its stock flow in `$FLOW_HOME`, Magic,
Netgen, KLayout, Python 3 with pytest and matplotlib, the SKY130 kit under
`$PDK_ROOT`, and `signoff`.

```
make frame     # 40-bit frame at typical: bit errors and the decoded bytes
make check     # unit tests, synthesis, layout, antenna check, then signoff run on every configuration in signoff/
```

`signoff` is the project's sign-off tool and must be installed. Only a run
whose last line is `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has every failing item listed in `signoff/pending`, which CI
prints. `.ci/run` installs what it can and runs `make check`.

The other targets are listed below.

| Target | What it does |
|---|---|
| `make synth` | the decoder as kit cells in build/logic |
| `make layout` | draws the TIA, stage 2 and the delay line into build/layout, with the Python that carries the klayout module (`$PYTHON_EXE`) |
| `make antenna` | Magic's antenna check on the three drawn blocks in build/antenna, failing on any violation (signoff runs no antenna rules) |
| `make logic` | the decoder's self-checking testbench on the receiver model and its reset test, RTL and kit-cell netlist, in build/logic/bench |
| `make flow` | the decoder through the stock OpenROAD flow into build/flow |
| `make curves` | t_d over temperature and supply and the received widths over light, then the datasheet's curves |
| `make datasheet` | the datasheet's generated tables from the last `make check` |
| `make offset-band CORNER=tt` | received widths against the slicing offset, for choosing the offset generator's weights |
| `make ambient` | the frame with 2 uA of ambient rising in 1, 5, 20 and 100 us in its middle, then a second frame, at the three corners, into the datasheet's table (12 runs, about 25 minutes with `JOBS=3`) |

## 4 Results

In the receiver's configuration (signoff/prolux.toml), the TIA, stage 2 and
the delay line are simulated from their extracted layouts, and the bias and
the limiter from their schematics with estimated wire loads. signoff marks a
figure that comes from such a mix as met or missed on the schematic. The
three drawn blocks' own configurations simulate each block alone from its
extracted layout, with the blocks around it as schematics.

<!-- results: generated by prolux/readme_table.py from signoff runs -->

Each table below was generated from the report of the run named above it. The status column gives, as signoff reports it, whether a figure comes from the schematic or from an extracted layout. Where it says only met or missed, the figure comes from the drawn block's extracted netlist.

`signoff run signoff/prolux.toml (.ci/run, clean clone of fc26695 beside the project)`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 40-bit encoded frame, 320 kbps, 0.9 uA peak, extracted core | at most 0 | 0 | bits | tt ipeak=9e-07 pedestal=0 | 0 | 0 | met on the schematic |
| 40-bit encoded frame, 0.9 uA peak over a 2 uA ambient pedestal | at most 0 | 0 | bits | tt ipeak=9e-07 pedestal=2e-06 | 0 | 0 | met on the schematic |
| 40-bit encoded frame at 0.45 uA peak | at most 0 | 50 | bits | ff_hot ipeak=4.5e-07 pedestal=0 | 0 | 50 | missed on the schematic (stretch) |
| sampling instant inside both received pulse widths, trim chosen at 27 C and 1.8 V | at least 150 | 258.7 | ns | ff_hot ipeak=9e-07 pedestal=0 | 258.7 | 383.6 | met on the schematic |
| sampling margin, mean less three sigma of a fixed-seed mismatch run | at least 150 | 294.33 | ns | tt ipeak=9e-07 pedestal=0, 3sigma of 30 samples | 294.33 | 472.91 | met on the schematic |
| TIA loop with the photodiode junction, dark and at full photocurrent | at least 45 | 63.84 | deg | ff_hot iph=2.9e-06 | 63.84 | 72.5 | met on the schematic |
| resistively fed-back second stage loop | at least 45 | 91.28 | deg | ss_cold | 91.28 | 101.68 | met on the schematic |
| bias current within 5 % of final, from the start of a supply ramp | at most 20 | 14.99 | us | ss_cold tramp=1e-05 | 5.6931 | 14.99 | met on the schematic |
| receiving the frame, logic included as kit cells | at most 20 | 13.053 | uW | tt ipeak=9e-07 pedestal=0 | 13.053 | 13.053 | met on the schematic |
| 4 kB encoded payload over the pedestal, on the model | at most 0 | 0 | bits | tt ipeak=9e-07 pedestal=2e-06 | 0 | 0 | met on the schematic |
| recovered pulse widths, model against transistors, on the 40-bit frame | at most 40 | 13.2 | ns | tt ipeak=9e-07 pedestal=2e-06 | 4.9 | 13.2 | met on the schematic |
| self-checking bench of the start search and 4B/5B decoder | at most 0 | 0 | checks | tt | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing and antenna violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5 % derate | at least 0 | 778 | ns | tt | 778 | 778 | met |
| worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.1797 | ns | tt | 0.1797 | 0.1797 | met |
| deliberate slicing offset less six rms noise estimates, mean less three sigma of mismatch | at least 1 | 2.2339 | mV | tt, 3sigma of 30 samples | 2.2339 | 7.807 | met on the schematic |
| highest rx_pulse level in the dark after start-up | at most 0.1 | 0.00014618 | V | ff_hot | 2.6151e-08 | 0.00014618 | met on the schematic |
| constant-gm core current within 5 % of final, from the start of a supply ramp | at most 20 | 14.99 | us | ss_cold tramp=1e-05 | 5.6931 | 14.99 | met on the schematic |
| delay from rising rx_pulse to rising rx_clk, trim chosen at 27 C and 1.8 V | at least 800, at most 1200 | 1071.3 | ns | ff_hot one_width=1.4e-06 zero_width=6e-07 | 1015.5 | 1071.3 | met on the schematic |
| standard deviation of t_d at the process corner's own trim code | at most 80 | 28.791 | ns | tt one_width=1.4e-06 zero_width=6e-07, sigma of 30 samples | 28.791 | 28.791 | met on the schematic |
| rx_clk edges after three 0.30 us pulses | at least 3 | 3 | edges | tt one_width=1.4e-06 zero_width=6e-07 | 3 | 3 | met on the schematic |
| deliberate slicing offset less six rms noise estimates, nominal run | at least 1 | 2.982 | mV | ss_cold | 2.982 | 11.078 | met on the schematic |
| core and line currents within 5 % of final, after 50 us at 0.7 V with 1 us edges | at most 20 | 5.7169 | us | ss_cold tdip=5e-05 tramp=1e-06 trest=0 | 5.3149 | 5.7169 | met on the schematic |
| core and line currents within 5 % of final, after the end of a 10 ms supply ramp | at most 20 | 0 | us | tt tdip=0 tramp=0.01 trest=0 | 0 | 0 | met on the schematic |
| 40-bit encoded frame, fast transistors and low passives at -40 C | at most 0 | 0 | bits | ff_hot ipeak=9e-07 pedestal=0 temp=-40 vdd=1.62 | 0 | 0 | met on the schematic |
| sampling margin, fast transistors and low passives at -40 C, trim chosen at 27 C and 1.8 V | at least 150 | 369.2 | ns | ff_hot ipeak=9e-07 pedestal=0 temp=-40 vdd=1.62 | 369.2 | 419.6 | met on the schematic |

`signoff run signoff/prolux_tia.toml (same run)`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TIA loop of the drawn TIA with the photodiode junction, dark and at full photocurrent | at least 45 | 77.53 | deg | ss_cold iph=2.9e-06 | 77.53 | 82.2 | met |

`signoff run signoff/prolux_stage2.toml (same run)`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| resistively fed-back loop of the drawn second stage | at least 45 | 91.29 | deg | ss_cold | 91.29 | 101.69 | met |

`signoff run signoff/prolux_delay.toml (same run)`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| sampling margin of the drawn delay line alone at the received widths of the budget, trim chosen at 27 C and 1.8 V | at least 150 | 326.6 | ns | ff_hot one_width=1.4e-06 zero_width=6e-07 | 326.6 | 383 | met |

<!-- end of results -->

## 5 Open items

Every row of the specification that is not met yet, and every part not built
yet, is listed with its reason in `signoff/pending`, the stretch row at
0.45 uA among them, which gates nothing and is missed at ff_hot (datasheet,
section 15).
