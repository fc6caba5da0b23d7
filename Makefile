# Cuari build, benches and checks

CONFIG  := signoff/cuari.toml
CORNER  ?= tt
BUILD   := build
SIGNOFF := signoff

.PHONY: all cosim sim check test signoff pending clean \
        pi walk ramp loop noise clock ontime comp comp_offset channel delayline timing

all: cosim

# Co-simulated calibration logic
cosim:
	mkdir -p $(BUILD)/cosim
	ln -sf ../../rtl/sar_cal_cosim.sv $(BUILD)/cosim/sar_cal_cosim.v
	cd $(BUILD)/cosim && ngspice -b /usr/local/share/ngspice/scripts/vlnggen -- \
	  -sv --top-module sar_cal_cosim sar_cal_cosim.v ../../rtl/sar_cal.sv
	test -f $(BUILD)/cosim/sar_cal_cosim.so

# Benches, one corner
pi walk ramp loop noise ontime: cosim
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# Block benches for design work, outside sign-off
clock comp channel delayline:
	$(SIGNOFF) sim bench/blocks.toml $@ --corner $(CORNER) --samples 0

# Comparator offset over 20 fixed-seed mismatch samples
comp_offset:
	$(SIGNOFF) sim bench/blocks.toml $@ --corner tt --samples 20

# Cycle timing of the whole circuit
timing: cosim
	$(SIGNOFF) sim bench/blocks.toml $@ --corner $(CORNER) --samples 0

sim: pi

test:
	tclsh tests/all.tcl

signoff: cosim
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf $(BUILD)
