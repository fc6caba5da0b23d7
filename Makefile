# Cuari build, benches and checks

CONFIG  := signoff/cuari.toml
CORNER  ?= tt
BUILD   := build
SIGNOFF := signoff

.PHONY: all cosim sim check test signoff pending clean \
        pi walk ramp loop noise clock ontime

all: cosim

# Co-simulated calibration logic
cosim:

# CDR stand-in for the whole-circuit benches
cosim: $(BUILD)/cosim/code_stepper.vvp

$(BUILD)/cosim/code_stepper.vvp: bench/code_stepper.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Benches, one corner
pi walk ramp loop noise clock ontime: cosim
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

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
