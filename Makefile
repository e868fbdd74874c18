# OBELS pixel channel

SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/obels.toml
COLUMN := signoff/column.toml
DRAWN := subtractor trim_dac level_shifter ctia_bias ctia sample_hold
TILES := pixel periphery
# the column's blocks that only the tiles place, extracted through the column's configuration
BLOCKS := packet_source source_reference
CONFIGS := $(CONFIG) $(foreach cell,$(DRAWN) $(TILES),signoff/$(cell).toml) signoff/column_layout.toml $(COLUMN)
CORNER ?= tt
VVP := build/rtl/pfm_accumulator.vvp
COLUMN_VVP := build/rtl/column_logic.vvp
COLUMN_RTL := rtl/pfm_accumulator.sv rtl/pixel_logic.sv rtl/column_logic.sv
TYPICAL := build/signoff/typical
TRIM := build/signoff/trim-$(CORNER)
MODEL := build/model

.PHONY: all rtl gds extracted channel-extracted layout typical trim trim-column column-crosstalk residue-sweep power-up model corners test unit clean datasheet trim-sweep plots pydeps noise-check well-junctions

all: rtl

# compile the accumulator and the column's logic for ngspice's d_cosim
rtl: $(VVP) $(COLUMN_VVP)

$(VVP): rtl/pfm_accumulator.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

$(COLUMN_VVP): $(COLUMN_RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# matplotlib draws the PNGs of the model, the trim sweep and the plots; installed where missing
pydeps:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib

# draw the drawn cells into build/gds (layout/draw_core.py and a module a cell for the others),
# then the column's tiles, which place the drawn cells
# The kit's PCell library writes a fixed-name file in the temp folder as it loads, so two drawings
# at once (planted faults built side by side) would collide: each gets its own temp folder.
gds:
	@for script in draw_core pixel_cell periphery_cell column_cell; do \
		tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_PYTHON) layout/$$script.py build/gds; \
		status=$$?; rm -rf $$tmp; [ $$status -eq 0 ] || exit $$status; \
	done

# extract each drawn cell and merge its parallel fingers into the schematic's devices
EXTRACT ?= $(DRAWN) $(TILES) $(BLOCKS)
extracted: gds
	@for cell in $(EXTRACT); do \
		config=signoff/$$cell.toml; [ -f $$config ] || config=$(COLUMN); \
		$(SIGNOFF) extract $$config $$cell -D merged= || exit 1; \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice \
			build/gds/$$cell.wells build/extracted/$$cell.wells.spice || exit 1; \
	done

# the single channel's six cells alone, for the channel's planted faults: a slip planted in a
# cell that a tile places would leave the tile's own schematic behind, and its extraction fails
channel-extracted:
	@$(MAKE) --no-print-directory extracted EXTRACT="$(DRAWN)"

# draw the core, then DRC, LVS, extraction and the one row of each drawn cell
layout: extracted
	@status=0; for config in $(foreach cell,$(DRAWN) $(TILES),signoff/$(cell).toml) signoff/column_layout.toml; do \
		$(SIGNOFF) run $$config || status=1; done; exit $$status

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

# column trim at 27 C on the column of packet sources, then every whole pixel's step through
# the read line at the found code: writes the code, the mean and each pixel's step to
# build/trim/column-CORNER.txt (about 45 minutes on one core, most of it the whole column's read)
TRIM_COLUMN := build/signoff/trim-column-$(CORNER)
trim-column: rtl extracted
	OBELS_SETTLE_CHECK=1 OBELS_FULL_COLUMN=1 $(SIGNOFF) sim $(COLUMN) column_trim --corner $(CORNER) -j 1 --out $(TRIM_COLUMN)
	@mkdir -p build/trim
	@cp $(TRIM_COLUMN)/spec/column_trim/*/trim_result.txt build/trim/column-$(CORNER).txt
	@echo "build/trim/column-$(CORNER).txt:"
	@cat build/trim/column-$(CORNER).txt

# a pixel's residue with its fifteen neighbours' packet paths at 5 MHz, at tt, ss and ff
# (about 25 CPU-minutes a corner, outside CI)
CROSSTALK := build/column_crosstalk
column-crosstalk: rtl extracted
	@mkdir -p $(CROSSTALK)
	printf 'include = "$(COLUMN)"\n\n[[bench]]\nname = "neighbours_residue"\ndeck = "benches/one_pixel_residue.sp"\npost = "$(PYTHON) -m obels.residue"\n' > $(CROSSTALK)/crosstalk.toml
	$(SIGNOFF) sim $(CROSSTALK)/crosstalk.toml neighbours_residue --corner tt,ss,ff -j 3 --out $(CROSSTALK)/run
	@grep -hE '^(residue_error_mv|sh_error_mv|packets|neighbour_pulses|gap_to_read_ns) ' \
		$(CROSSTALK)/run/spec/neighbours_residue/*/run.log $(CROSSTALK)/run/spec/neighbours_residue/*/post.log

# residue error at 5, 20, 35 and 50 nA, codes matched to the background (50 nA at code 32768),
# at tt, ss and ff on the extracted channel (outside CI; 2,830 CPU-seconds, 25 minutes on 2 cores)
RESIDUE_SWEEP := build/residue_sweep
RESIDUE_JOBS ?= 3
residue-sweep: rtl extracted
	@mkdir -p $(RESIDUE_SWEEP)
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "residue_sweep"\ndeck = "benches/residue_sweep.sp"\npost = "$(PYTHON) -m obels.residue --no-sh-limit"\n' > $(RESIDUE_SWEEP)/sweep.toml
	$(SIGNOFF) sim $(RESIDUE_SWEEP)/sweep.toml residue_sweep --corner tt,ss,ff --at iph=5n,20n,35n,50n \
		-j $(RESIDUE_JOBS) --out $(RESIDUE_SWEEP)/run
	@cd $(RESIDUE_SWEEP)/run/spec/residue_sweep && grep -H '^residue_error_mv' */post.log

# the wait after power-up: packets from a 1 us supply ramp against the settled step, on the
# single channel and on the column's lone pixel at tt, ss and ff (outside CI; about 90 and 115
# CPU-seconds a corner)
POWER_UP := build/power_up
power-up: rtl extracted
	@mkdir -p $(POWER_UP)
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "power_up"\ndeck = "benches/power_up.sp"\n' > $(POWER_UP)/channel.toml
	printf 'include = "$(COLUMN)"\n\n[[bench]]\nname = "lone_pixel_power_up"\ndeck = "benches/lone_pixel_power_up.sp"\n' > $(POWER_UP)/column.toml
	$(SIGNOFF) sim $(POWER_UP)/channel.toml power_up --corner tt,ss,ff -j 3 --out $(POWER_UP)/channel
	$(SIGNOFF) sim $(POWER_UP)/column.toml lone_pixel_power_up --corner tt,ss,ff -j 3 --out $(POWER_UP)/column
	@grep -H '^power_up_wait_us' $(POWER_UP)/channel/spec/power_up/*/run.log \
		$(POWER_UP)/column/spec/lone_pixel_power_up/*/run.log

# the model against the transistors at tt, ss and ff, then its 10 ms frame from the tt parameters
model: rtl extracted pydeps
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss,ff -j 3 --out $(MODEL)/run
	$(SIGNOFF) sim $(CONFIG) step --corner tt --at temp=27 --samples 30 -j 3 --out $(MODEL)/mismatch
	@grep -H '^residue_match_mv' $(MODEL)/run/spec/model/*/command.log
	$(PYTHON) -m obels.model --frame $(MODEL)/run/spec/model/tt/model_parameters.txt \
		--mismatch $(MODEL)/mismatch/spec/values.csv --csv $(MODEL)/frame.csv --png docs/model_frame.png

# every bench at every corner
corners: rtl extracted
	$(SIGNOFF) run $(CONFIG)

# --- Datasheet and its plots --------------------------------------------------------------

# docs/datasheet.md from the last `signoff run` of each configuration and the model's frame
datasheet:
	$(PYTHON) -m obels.datasheet

# packet step against trim code 0..31 at 27 C, tt, ss and ff (about 25 minutes on 3 cores).
# The step bench with TRIM static from t = 0, so no code change needs its 10 us to settle.
SWEEP := build/trim_sweep
SWEEP_CODES := $(shell seq -s, 0 31)
trim-sweep: rtl extracted pydeps
	@mkdir -p $(SWEEP)
	sed 's/^\.param trim=16 trim_prev=16$$/.param trim=16 trim_prev={trim}/' benches/step.sp > $(SWEEP)/step_static.sp
	grep -q 'trim_prev={trim}' $(SWEEP)/step_static.sp
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "step_static"\ndeck = "$(SWEEP)/step_static.sp"\n' > $(SWEEP)/sweep.toml
	for corner in tt ss ff; do \
		$(SIGNOFF) sim $(SWEEP)/sweep.toml step_static --corner $$corner --samples 0 --at temp=27 \
			--at trim=$(SWEEP_CODES) -j 3 --out $(SWEEP)/$$corner || exit 1; \
	done
	$(PYTHON) -m obels.datasheet trim-sweep $(SWEEP)

# CTIA loop gain and the whole-channel VOUT at tt: copies of the two benches that write waveforms
# (the channel's run is benches/residue_run.sp, which the channel bench includes)
PLOTS := build/plots
plots: rtl extracted pydeps
	@mkdir -p $(PLOTS)
	sed -e 's#\.\./analog/#analog/#' -e 's#^\.endc#wrdata ctia_loop_ac.txt loop_db loop_ph\n.endc#' \
		benches/ctia_loop.sp > $(PLOTS)/ctia_loop_plot.sp
	sed -e 's#^\.endc#wrdata channel_wave.txt v(VOUT) v(xch.PULSE)\n.endc#' benches/residue_run.sp > $(PLOTS)/residue_run_plot.sp
	grep -q '^wrdata channel_wave' $(PLOTS)/residue_run_plot.sp
	sed -e 's#^\.include benches/residue_run\.sp$$#.include $(PLOTS)/residue_run_plot.sp#' benches/channel.sp > $(PLOTS)/channel_plot.sp
	grep -q 'residue_run_plot' $(PLOTS)/channel_plot.sp
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "ctia_loop_plot"\ndeck = "$(PLOTS)/ctia_loop_plot.sp"\n\n[[bench]]\nname = "channel_plot"\ndeck = "$(PLOTS)/channel_plot.sp"\n' > $(PLOTS)/plots.toml
	$(SIGNOFF) sim $(PLOTS)/plots.toml ctia_loop_plot channel_plot --corner tt -j 2 --out $(PLOTS)/tt
	$(PYTHON) -m obels.datasheet plots $(PLOTS)/tt

# packet charge noise of 100 seeded transients against its weighted formula at tt (70 CPU minutes, 35 minutes on 2 cores)
NOISE_CHECK := build/noise_check
noise-check:
	@mkdir -p $(NOISE_CHECK)
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "noise_check"\ncommand = "$(PYTHON) -m obels.noise_check --bench"\ncell = ["ctia_bias", "ctia", "subtractor", "trim_dac"]\nminutes = 90\n' > $(NOISE_CHECK)/check.toml
	$(SIGNOFF) sim $(NOISE_CHECK)/check.toml noise_check --corner tt --schematic -j 1 --out $(NOISE_CHECK)/tt
	@grep -E '^[a-z0-9_]+ = ' $(NOISE_CHECK)/tt/spec/noise_check/tt/command.log > $(NOISE_CHECK)/tt.txt
	@echo "$(NOISE_CHECK)/tt.txt:"
	@cat $(NOISE_CHECK)/tt.txt

# the S/H's rows with its wells' junctions on fsrc and SHOUT, which Magic does not extract, at tt, ss and ff
WELL_CHECK := build/well_junctions
well-junctions: rtl extracted
	@mkdir -p $(WELL_CHECK)
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "well_junctions"\ncommand = "$(PYTHON) -m obels.well_junctions"\ncell = ["ctia_bias", "ctia", "subtractor", "trim_dac", "level_shifter", "sample_hold"]\nminutes = 30\n' > $(WELL_CHECK)/check.toml
	$(SIGNOFF) sim $(WELL_CHECK)/check.toml well_junctions --corner tt,ss,ff -j 3 --out $(WELL_CHECK)/run
	@grep -hE '^[a-z0-9_]+ = ' $(WELL_CHECK)/run/spec/well_junctions/*/command.log

unit:
	$(PYTHON) -m pytest -q tests

# every configuration runs, even after one has failed
# The column's run fills the cores that the channel's long searches leave idle, at a lower
# priority, so that it does not slow those searches; its log is printed when it ends.
test: rtl extracted unit
	@status=0; mkdir -p build; \
	nice -n 15 $(SIGNOFF) run $(COLUMN) > build/column-signoff.log 2>&1 & column=$$!; \
	for config in $(filter-out $(COLUMN),$(CONFIGS)); do $(SIGNOFF) run $$config || status=1; done; \
	wait $$column || status=1; cat build/column-signoff.log; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
