# ==============================================================================
# Makefile: prolux builds, benches and checks
# ==============================================================================

PYTHON  ?= python3
LAYPY   ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC   := build/logic
LAYOUT  := build/layout
FLOW    := build/flow

.PHONY: all frame offset-band ambient curves datasheet test check synth logic flow layout layout-png antenna clean

all: synth

# ---- Main job -------------------------------------------------------------------

frame:
	signoff sim signoff/prolux.toml frame --corner tt --at ipeak=9e-7 --at pedestal=0
	@grep -h "decoded:" build/signoff/prolux.sim.frame/spec/frame/*/command.log

# Received widths against the slicing offset, for choosing the offset weights.
# The sweep range (sweep_from, sweep_step, sweep_points) must bracket both
# edges of the band at each corner.
offset-band:
	signoff sim benches/offset_band.toml offset_sweep --corner $(or $(CORNER),tt) $(SWEEP)

# 2 uA of ambient rising in 1, 5, 20 and 100 us in the middle of a frame,
# then a second frame, at the three corners. About 6 to 10 minutes a run.
ambient: layout
	signoff sim benches/ambient.toml ambient -j $(or $(JOBS),2) --out build/signoff/ambient
	$(PYTHON) -m prolux.datasheet --ambient doc/datasheet.rst build/signoff/ambient

# ---- Datasheet ------------------------------------------------------------------

# t_d over temperature and supply, and received widths over light, on the
# extracted core. The TIA loop curve comes from the last make check.
curves: layout
	signoff sim benches/curves.toml delay_line -j 2 --out build/signoff/curves_td
	signoff sim benches/curves.toml sampling -j 2 --out build/signoff/curves_widths
	$(PYTHON) -m prolux.curves build/signoff/curves_td build/signoff/curves_widths \
	  build/signoff/prolux_tia doc

# Tables of the datasheet from the last make check
datasheet:
	$(PYTHON) -m prolux.datasheet doc/datasheet.rst build/signoff

# ---- Logic ----------------------------------------------------------------------

synth: $(LOGIC)/prolux_decoder.spice

$(LOGIC)/prolux_decoder.spice: rtl/prolux_decoder.sv synth/prolux_decoder.tcl prolux/cells2spice.py
	mkdir -p $(LOGIC)
	SYNTH_OUT=$(LOGIC) TMPDIR=/tmp yosys -q -c synth/prolux_decoder.tcl
	$(PYTHON) -m prolux.cells2spice $(LOGIC)/prolux_decoder.json \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
	  prolux_decoder $@

# Self-checking bench on the receiver model and the reset test, RTL and
# kit-cell netlist, as the logic_bench row runs them
logic:
	$(PYTHON) -m prolux.benches.logic_bench $(LOGIC)/bench

# The decoder through the stock OpenROAD flow, as the logic_flow bench runs it
flow:
	$(PYTHON) -m prolux.benches.logic_flow $(FLOW)

# ---- Layout ---------------------------------------------------------------------

# Drawing takes about a second, so the GDS is always redrawn and a patched
# script can never leave a stale one behind.
layout:
	mkdir -p $(LAYOUT)
	$(LAYPY) layout/prolux_tia.py $(LAYOUT)/prolux_tia.gds
	$(LAYPY) layout/prolux_delay.py $(LAYOUT)/prolux_delay.gds
	$(LAYPY) layout/prolux_stage2.py $(LAYOUT)/prolux_stage2.gds

layout-png: layout
	$(LAYPY) layout/plot.py $(LAYOUT)/prolux_tia.gds doc/prolux_tia.png
	$(LAYPY) layout/plot.py $(LAYOUT)/prolux_delay.gds doc/prolux_delay.png
	$(LAYPY) layout/plot.py $(LAYOUT)/prolux_stage2.gds doc/prolux_stage2.png

# ---- Checks ---------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# signoff runs no antenna rules, so Magic's own check stands in on every
# drawn block and fails on any violation.
antenna: layout
	$(PYTHON) -m prolux.antenna build/antenna $(LAYOUT)/prolux_tia.gds \
	  $(LAYOUT)/prolux_stage2.gds $(LAYOUT)/prolux_delay.gds

check: test synth layout antenna
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
