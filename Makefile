# OBELS pixel channel

SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/obels.toml
DRAWN := subtractor trim_dac level_shifter
CONFIGS := $(CONFIG) $(foreach cell,$(DRAWN),signoff/$(cell).toml)
CORNER ?= tt
VVP := build/rtl/pfm_accumulator.vvp
TYPICAL := build/signoff/typical
TRIM := build/signoff/trim-$(CORNER)

.PHONY: all rtl gds extracted layout typical trim corners test unit clean

all: rtl

# compile the accumulator for ngspice's d_cosim
rtl: $(VVP)

$(VVP): rtl/pfm_accumulator.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# draw the subtractor, the DAC array and the level shifter into build/gds
gds:
	$(KLAYOUT_PYTHON) layout/draw_core.py build/gds

# extract each drawn cell and merge its parallel fingers into the schematic's devices
extracted: gds
	@for cell in $(DRAWN); do \
		$(SIGNOFF) extract signoff/$$cell.toml $$cell -D merged= || exit 1; \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

# draw the core, then DRC, LVS, extraction and the one row of each drawn cell
layout: extracted
	@status=0; for cell in $(DRAWN); do $(SIGNOFF) run signoff/$$cell.toml || status=1; done; exit $$status

# whole channel at tt: residue, its expected value and the error
typical: rtl extracted
	$(SIGNOFF) sim $(CONFIG) channel --corner tt -j 1 --out $(TYPICAL)
	@grep -hE '^(slope_v_per_us|step_mv|packets|residue_mv|expected_mv|residue_error_mv|analog_power_uw|gap_to_read_ns|sh_residue_mv) ' \
		$(TYPICAL)/spec/channel/tt/run.log $(TYPICAL)/spec/channel/tt/post.log

# production trim at 27 C: writes the code and the step to build/trim/CORNER.txt
trim: rtl extracted
	OBELS_SETTLE_CHECK=1 $(SIGNOFF) sim $(CONFIG) step_trimmed --corner $(CORNER) --at temp=27 -j 1 --out $(TRIM)
	@mkdir -p build/trim
	@cp $(TRIM)/spec/step_trimmed/*/trim_result.txt build/trim/$(CORNER).txt
	@echo "build/trim/$(CORNER).txt:"
	@cat build/trim/$(CORNER).txt

# every bench at every corner
corners: rtl extracted
	$(SIGNOFF) run $(CONFIG)

unit:
	$(PYTHON) -m pytest -q tests

# every configuration runs, even after one has failed
test: rtl extracted unit
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
