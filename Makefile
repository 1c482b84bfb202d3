# pitch-dew: build, benches and sign-off.
#   make count   builds the logic's simulation view and runs the whole circuit at tt (conversions at
#                nominal parasitics, C_p1 halved and both halved), printing the count and the interval
#   make test    builds everything from source, runs the Tcl test suite and `signoff run` on each
#                configuration in signoff/, and prints the pending list
SHELL       := /bin/bash
TCLSH       ?= tclsh
SIGNOFF     ?= signoff
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all count test unit signoff pending clean layout sweep-split vref-shares crossings
all: cosim layout model

include rtl/logic.mk

# Behavioural model: each Verilog-A file in model/ compiled by OpenVAF into build/model/.
MODEL_BLOCKS := $(basename $(notdir $(wildcard model/*.va)))
.PHONY: model model-count
model: $(MODEL_BLOCKS:%=build/model/%.osdi)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf -o $@ $<

# Block runs and one model conversion at 30% RH at every corner, without the transistors (outside CI);
# compare with the whole-circuit counts of the conv bench.
model-count: all
	$(SIGNOFF) sim signoff/pitch_dew.toml model_count --corner tt,ss_cold,ff_hot | tee build/model_count.log

# Layout: each Magic Tcl script in layout/ writes its cell's GDS into build/layout/.
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC      ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

count: all
	$(SIGNOFF) sim signoff/pitch_dew.toml conv --corner tt | tee build/count.log
	@$(TCLSH) scripts/show_count.tcl build/count.log

# Each block's short bench at the crossings of the ranges (outside CI); the datasheet keeps the figures.
CROSSINGS := ss_lowv_cold,ff_lowv_hot,ss_passlow_highv_hot,ff_passhigh_lowv_cold
crossings: all
	for b in bgr_tc ichg ichg_loop cmp sw; do $(SIGNOFF) sim benches/crossings.toml $$b --corner $(CROSSINGS); done \
	  | tee build/crossings.log

# Each device group's share of the V_REF spread, on the schematic at tt (outside CI).
vref-shares: all
	$(SIGNOFF) sim signoff/pitch_dew.toml bgr_shares --corner tt --schematic | tee build/vref_shares.log

# Uneven splits of the parasitics at every corner, outside CI; the table is kept, failures too.
sweep-split: all
	-$(SIGNOFF) sim signoff/pitch_dew.toml split_sweep --corner tt,ss_cold,ff_hot | tee build/sweep_split.log
	$(TCLSH) scripts/sweep_table.tcl build/sweep_split.log "commit $$(git describe --always --dirty 2>/dev/null || echo unknown)" > doc/split_sweep.md

# Count noise estimated from .noise at three corners, one after another on one thread (outside CI). Each
# corner's largest contributors, from its post script's log, follow its figures.
.PHONY: noise plots
NOISE_RUN := build/signoff/pitch_dew.sim.noise/spec/noise
noise: all
	@set -o pipefail; for c in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/pitch_dew.toml noise --corner $$c || exit 1; \
	  grep '^noise_post: [0-9]' $(NOISE_RUN)/$$c/post.log | sed "s/^noise_post:/noise $$c:/" || exit 1; \
	done | tee build/noise.log
	@test "$$(grep -c 'count_noise_rms=' build/noise.log)" = 3 || { echo "noise: a corner printed no count_noise_rms"; exit 1; }

# Count noise on the model at tt (outside CI): the noise bench's spectra size the model's seeded noise
# sources, and 200 conversions give the counts' spread against the estimate. A missing figure or count
# fails the target.
NOISE_CHECK_RUN := build/signoff/pitch_dew.sim.noise_check/spec/noise_check/tt
.PHONY: noise-check
noise-check: all
	@set -o pipefail; $(SIGNOFF) sim signoff/pitch_dew.toml noise_check --corner tt | tee build/noise_check.log
	@for f in noise_std_interval noise_estimate noise_predicted noise_std_mean4 noise_std_mean16; do \
	  grep -q "$$f=" build/noise_check.log || { echo "noise-check: no $$f in build/noise_check.log"; exit 1; }; \
	done
	@test "$$(grep -vc '^#' $(NOISE_CHECK_RUN)/noise_counts.txt)" = 200 \
	  || { echo "noise-check: $(NOISE_CHECK_RUN)/noise_counts.txt does not hold 200 conversions"; exit 1; }
	@grep '^pdmodel: source .* rms' $(NOISE_CHECK_RUN)/command.log | tee -a build/noise_check.log

# Datasheet plots into doc/plots/ from the files that recorded runs leave: bgr_tc and bgr_loop at
# tt,ss_cold,ff_hot in build/signoff/, the others in build/plots/ (make transfer, make temperature,
# make trim-sweep). The conversion's waveforms come from the model bench's run folder, passed as
# PLOTS=conversion=PATH/transistor_wave.txt.
PLOTS ?= vref_temp loop_gain transfer trim_error count_temp
plots:
	$(TCLSH) scripts/plots.tcl $(PLOTS)

unit:
	$(TCLSH) tests/all.tcl

signoff: all
	@rc=0; for c in $(CONFIGS); do $(SIGNOFF) run $$c || rc=1; done; exit $$rc

pending:
	@echo "---- signoff/pending: rows not met and parts not built yet ----"
	@grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$'

# Every step runs, and the pending list is printed, even after a failure; the exit code tells. The
# configurations run side by side, each into a log of its own, printed whole once all have ended, with
# the wall time of each.
test: all
	@rc=0; \
	$(TCLSH) tests/all.tcl || rc=1; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  ( t0=$$(date +%s); $(SIGNOFF) run $$c > build/$$n.signoff.log 2>&1; echo $$? > build/$$n.signoff.rc; \
	    echo "make test: signoff run $$c took $$(( $$(date +%s) - t0 )) s" >> build/$$n.signoff.log ) & \
	done; \
	wait; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  cat build/$$n.signoff.log; \
	  [ "$$(cat build/$$n.signoff.rc 2>/dev/null)" = 0 ] || rc=1; \
	done; \
	$(MAKE) -s pending; \
	exit $$rc

clean:
	rm -rf build

# The logic's stock flow, its timing and the gate-level bench (the flow bench's command)
.PHONY: flow
flow:
	$(TCLSH) scripts/flow_run.tcl

# Model sweeps (outside CI): each writes its data into build/ and its table into doc/, kept when a row
# misses. trim-sweep is the trim row's 90 runs, two at a time.
.PHONY: transfer temperature trim-sweep
transfer: all
	-$(SIGNOFF) sim signoff/pitch_dew.toml model_transfer --corner tt -j 2 | tee build/transfer.log
	$(TCLSH) scripts/sweeps.tcl table transfer build/signoff/pitch_dew.sim.model_transfer "make transfer"

temperature: all
	-$(SIGNOFF) sim signoff/pitch_dew.toml model_temp --corner tt,ss_cold,ff_hot -j 2 | tee build/temperature.log
	$(TCLSH) scripts/sweeps.tcl table temperature build/signoff/pitch_dew.sim.model_temp "make temperature"

# The trim's reach with TC codes 000, 100 and 111 on the die without mismatch; writes doc/trim_tc.md.
trim-tc: all
	-$(SIGNOFF) sim signoff/pitch_dew.toml trim_tc --corner tt,ss_cold,ff_hot -j 2 | tee build/trim_tc.log
	$(TCLSH) scripts/sweeps.tcl table trim_tc build/signoff/pitch_dew.sim.trim_tc "make trim-tc"

# The whole circuit on transistors at 1.62, 1.8 and 1.98 V at every corner (conv_supply, recorded), and
# the drift over 0 to 70 C at each of those supplies at tt.
.PHONY: conv-supply conv-temp-supply trim-tc
conv-supply: all
	-$(SIGNOFF) sim signoff/pitch_dew.toml conv_supply --corner tt,ss_cold,ff_hot | tee build/conv_supply.log

conv-temp-supply: all
	-$(SIGNOFF) sim signoff/pitch_dew.toml conv_temp_supply --corner tt | tee build/conv_temp_supply.log

trim-sweep: all
	-$(SIGNOFF) sim signoff/pitch_dew.toml trim --corner tt,ss_cold,ff_hot --samples 30 -j 2 | tee build/trim_sweep.log
	$(TCLSH) scripts/sweeps.tcl table trim build/signoff/pitch_dew.sim.trim "make trim-sweep"
