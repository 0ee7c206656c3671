# ==============================================================================
# Makefile: prolux builds, benches and checks
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC   := build/logic

.PHONY: all frame test check synth clean

all: synth

# ---- Main job -------------------------------------------------------------------

frame:
	signoff sim signoff/prolux.toml frame --corner tt --at ipeak=9e-7 --at pedestal=0
	@grep -h "decoded:" build/signoff/prolux.sim.frame/spec/frame/*/command.log

# ---- Logic ----------------------------------------------------------------------

synth: $(LOGIC)/prolux_decoder.spice

$(LOGIC)/prolux_decoder.spice: rtl/prolux_decoder.sv synth/prolux_decoder.tcl prolux/cells2spice.py
	mkdir -p $(LOGIC)
	SYNTH_OUT=$(LOGIC) TMPDIR=/tmp yosys -q -c synth/prolux_decoder.tcl
	$(PYTHON) -m prolux.cells2spice $(LOGIC)/prolux_decoder.json \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
	  prolux_decoder $@

# ---- Checks ---------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check: test synth
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
