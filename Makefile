# OBELS pixel channel

SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/obels.toml
CORNER ?= tt
VVP := build/rtl/pfm_accumulator.vvp
TYPICAL := build/signoff/typical
TRIM := build/signoff/trim-$(CORNER)

.PHONY: all rtl gds layout typical trim corners test unit clean

all: rtl

# compile the accumulator for ngspice's d_cosim
rtl: $(VVP)

$(VVP): rtl/pfm_accumulator.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# draw the subtractor, the DAC array and the level shifter into build/gds
gds:
	$(KLAYOUT_PYTHON) layout/draw_core.py build/gds

# draw the core, then DRC, LVS, extraction and the one row of each drawn cell
layout: gds
	$(SIGNOFF) run signoff/subtractor.toml
	$(SIGNOFF) run signoff/trim_dac.toml
	$(SIGNOFF) run signoff/level_shifter.toml

# whole channel at tt: residue, its expected value and the error
typical: rtl
	$(SIGNOFF) sim $(CONFIG) channel --corner tt -j 1 --out $(TYPICAL)
	@grep -hE '^(slope_v_per_us|step_mv|packets|residue_mv|expected_mv|residue_error_mv|analog_power_uw|gap_to_read_ns|sh_residue_mv) ' \
		$(TYPICAL)/spec/channel/tt/run.log $(TYPICAL)/spec/channel/tt/post.log

# production trim at 27 C: writes the code and the step to build/trim/CORNER.txt
trim: rtl
	OBELS_SETTLE_CHECK=1 $(SIGNOFF) sim $(CONFIG) step_trimmed --corner $(CORNER) --at temp=27 -j 1 --out $(TRIM)
	@mkdir -p build/trim
	@cp $(TRIM)/spec/step_trimmed/*/trim_result.txt build/trim/$(CORNER).txt
	@echo "build/trim/$(CORNER).txt:"
	@cat build/trim/$(CORNER).txt

# every bench at every corner
corners: rtl
	$(SIGNOFF) run $(CONFIG)

unit:
	$(PYTHON) -m pytest -q tests

test: rtl unit
	$(SIGNOFF) run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
