# ------------------------------------------------------------------------------
# Makefile    Build, test and sign-off targets of chertrim
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
CONFIG  := signoff/chertrim.toml
SIGNOFF ?= signoff
TCLSH   ?= tclsh

.PHONY: all model netlists check-netlists function test test-tcl signoff layout layout-plots plots plots-signoff open-loop crossings clean

all: logic model

-include mk/logic.mk

# ---------------------------------------------------------------- behavioural model
# The model bench compiles its own copy in each run folder; this build only
# shows that the model compiles.
model: build/model/chertrim.osdi

build/model/chertrim.osdi: model/chertrim.va
	@mkdir -p build/model
	openvaf $< -o $@

# ---------------------------------------------------------------- generated netlists
netlists:
	$(TCLSH) layout/generators/gen_trim_array.tcl spice/chertrim_trim_array.spice

check-netlists:
	@mkdir -p build
	$(TCLSH) layout/generators/gen_trim_array.tcl build/trim_array.spice.check >/dev/null
	cmp build/trim_array.spice.check spice/chertrim_trim_array.spice
	$(TCLSH) layout/generators/gen_gate_replicas.tcl > build/gate_replicas.check
	grep '^xgate_d' spice/chertrim_trim_steer.spice | cmp - build/gate_replicas.check
	grep '^xgate_d' benches/trim_array.sp | cmp - build/gate_replicas.check

# ---------------------------------------------------------------- drawn core
# Magic runs in build/layout, so the device cells that the kit's generators
# place are written beside the top cells.
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := chertrim_pair chertrim_trim_array chertrim_bleed chertrim_pass chertrim_fold chertrim_trim_steer chertrim_divider chertrim_pgood chertrim_bias

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/chertrim_pair.gds: layout/chertrim_pair.tcl
build/layout/chertrim_trim_array.gds: layout/chertrim_trim_array.tcl layout/generators/trim_map.tcl
build/layout/chertrim_bleed.gds: layout/chertrim_bleed.tcl
build/layout/chertrim_pass.gds: layout/chertrim_pass.tcl build/layout/chertrim_bleed.gds
build/layout/chertrim_fold.gds: layout/chertrim_fold.tcl
build/layout/chertrim_trim_steer.gds: layout/chertrim_trim_steer.tcl
build/layout/chertrim_divider.gds: layout/chertrim_divider.tcl
build/layout/chertrim_pgood.gds: layout/chertrim_pgood.tcl
build/layout/chertrim_bias.gds: layout/chertrim_bias.tcl

# The old GDS goes first, so a script that stops early cannot leave it in place
build/layout/%.gds:
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$*.tcl \
	    < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ not written"; exit 1; }

# Layout pictures for the datasheet, written by KLayout's Python module
layout-plots: layout
	$(PYTHON_EXE) tools/plots/layout_plots.py doc/plots $(LAYOUT_CELLS)

# ---------------------------------------------------------------- main job
# The drawn cells are simulated from their layout
function: logic layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# ---------------------------------------------------------------- tests
test-tcl:
	$(TCLSH) tests/all.tcl

test: all check-netlists test-tcl test-logic signoff

# The drawn cells and the supply rejection at two crossing corners are judged
# on their own beside the regulator's run, whose faults leave most cores
# idle, and their logs are printed after it.
signoff: logic layout
	@mkdir -p build
	$(SIGNOFF) run signoff/core.toml > build/signoff_core.log 2>&1 & core_job=$$!; \
	$(SIGNOFF) run signoff/supply_crossings.toml > build/signoff_supply_crossings.log 2>&1 & cross_job=$$!; \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	wait $$core_job; core=$$?; \
	wait $$cross_job; cross=$$?; \
	echo "---- $(SIGNOFF) run signoff/core.toml"; cat build/signoff_core.log; \
	echo "---- $(SIGNOFF) run signoff/supply_crossings.toml"; cat build/signoff_supply_crossings.log; \
	echo "---- signoff/pending"; cat signoff/pending; \
	if [ $$core -ne 0 ]; then exit $$core; fi; \
	if [ $$cross -ne 0 ]; then exit $$cross; fi; exit $$status

clean:
	rm -rf build

# ---------------------------------------------------------------- datasheet curves
# The typical-corner benches run with every row that reads them, so the
# light-load and half-milliamp points of the loop and supply benches are
# there. The offset picture reads a finished run.
PLOTS_RUN  ?= build/signoff/plots
PLOTS_LOG  ?= build/dev/plots_runs.txt
OFFSET_RUN ?= build/signoff/chertrim
PLOTS_JOBS ?=
PLOTS_SIM   = $(SIGNOFF) sim $(if $(PLOTS_JOBS),-j $(PLOTS_JOBS)) $(CONFIG) \
              function startup loop load_step psrr line_step fast_load_step --corner tt --samples 0 \
              --out $(PLOTS_RUN)

plots: logic layout
	@test -r $(OFFSET_RUN)/spec/values.csv || { \
	    echo "plots: no $(OFFSET_RUN)/spec/values.csv; give OFFSET_RUN=FOLDER of a signoff run with the offset bench"; \
	    exit 1; }
	mkdir -p build/dev
	$(PLOTS_SIM)
	$(TCLSH) tools/plots/plots.tcl $(PLOTS_RUN) $(OFFSET_RUN) $(CONFIG) doc/plots $(PLOTS_LOG) \
	    "$(strip $(PLOTS_SIM))"

# The same pictures from the data files of the last whole sign-off run
plots-signoff:
	@test -r build/signoff/chertrim/spec/values.csv || { echo "plots-signoff: no sign-off run in build/signoff/chertrim"; exit 1; }
	mkdir -p build/dev
	$(TCLSH) tools/plots/plots.tcl build/signoff/chertrim build/signoff/chertrim $(CONFIG) doc/plots \
	    build/dev/plots_runs.txt "signoff run $(CONFIG)"

# ---------------------------------------------------------------- open-loop gain, outside CI
# The amplifier's open-loop bench has no row, so it runs from a copy of the
# configuration with the bench added, at the three corners side by side, each
# at -40, 27 and 85 C for the trim step's temperature coefficient.
OPEN_LOOP_TEMPS ?= -40,27,85

open-loop: logic layout
	mkdir -p build/dev
	cp $(CONFIG) build/dev/open_loop.toml
	printf '\n[[bench]]\nname = "ea_open"\ndeck = "benches/ea_open.sp"\n' >> build/dev/open_loop.toml
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim build/dev/open_loop.toml ea_open --corner $$corner --samples 0 --at temp=$(OPEN_LOOP_TEMPS) \
	        --out build/signoff/open_loop_$$corner > build/dev/open_loop_$$corner.log 2>&1 & \
	done; \
	status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	cat build/dev/open_loop_*.log; exit $$status

# ---------------------------------------------------------------- bias spread, outside CI
# The bias block alone over 20 seeds at each corner: the spread of the pbias
# and ntrim currents, whose ratio sets the trim step's spread.
bias-mismatch:
	mkdir -p build/dev
	cp $(CONFIG) build/dev/bias_mismatch.toml
	printf '\n[[bench]]\nname = "bias_mismatch"\ndeck = "benches/bias_mismatch.sp"\n' >> build/dev/bias_mismatch.toml
	{ $(RECORD_SOURCES); date -u; } > build/dev/bias_mismatch.log
	status=0; \
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim build/dev/bias_mismatch.toml bias_mismatch --corner $$corner --samples 20 \
	        --out build/signoff/bias_mismatch_$$corner >> build/dev/bias_mismatch.log 2>&1 || status=1; \
	done; \
	echo "status: $$status" >> build/dev/bias_mismatch.log; \
	cat build/dev/bias_mismatch.log; exit $$status

# ---------------------------------------------------------------- crossing corners, outside CI
# Every corner runs, and the target fails at the end if any row failed.
CROSSINGS := slow_cold fast_hot_low ff_rc_high ss_rc_low

crossings: logic layout
	mkdir -p build/dev
	{ $(RECORD_SOURCES); date -u; } > build/dev/crossings.log
	status=0; \
	for corner in $(CROSSINGS); do \
	    echo "---- $(SIGNOFF) sim crossings/crossings.toml ref_startup ea_open loop dropout startup pgood_step --corner $$corner" \
	        >> build/dev/crossings.log; \
	    $(SIGNOFF) sim crossings/crossings.toml ref_startup ea_open loop dropout startup pgood_step \
	        --corner $$corner --out build/signoff/crossings_$$corner >> build/dev/crossings.log 2>&1 || status=1; \
	done; \
	echo "---- rows not met" >> build/dev/crossings.log; \
	grep -hE '^row .*(missed|not met)' build/dev/crossings.log >> build/dev/crossings.log || true; \
	echo "status: $$status" >> build/dev/crossings.log; \
	cat build/dev/crossings.log; exit $$status

# ---------------------------------------------------------------- records outside CI
# Each record runs from its own copy of the configuration, so the drawn array
# and pair are simulated extracted. The log names the sources it ran on, and
# is kept when a run fails.
RECORD_SOURCES = echo "sources: $$(git rev-parse --short HEAD)$$(git status --porcelain | grep -q . && echo ' with work-tree changes')"

.PHONY: dac-transfer drift bias-mismatch

# Trim DAC transfer at every code: nominal at three corners, then five seeds at tt
dac-transfer: logic layout
	mkdir -p build/dev
	cp $(CONFIG) build/dev/rec_dac.toml
	printf '\n[[bench]]\nname = "dac_transfer"\ndeck = "benches/dac_transfer.sp"\npost = "tclsh tools/records/dac_transfer.tcl"\n' \
	    >> build/dev/rec_dac.toml
	{ $(RECORD_SOURCES); date -u; } > build/dev/rec_dac.log
	status=0; \
	for corner in tt ss_cold ff_hot; do \
	    echo "---- $(SIGNOFF) sim build/dev/rec_dac.toml dac_transfer --corner $$corner --samples 0" >> build/dev/rec_dac.log; \
	    $(SIGNOFF) sim build/dev/rec_dac.toml dac_transfer --corner $$corner --samples 0 \
	        --out build/signoff/rec_dac_$$corner >> build/dev/rec_dac.log 2>&1 || status=1; \
	    cp build/signoff/rec_dac_$$corner/spec/dac_transfer/$$corner/dac_transfer.dat \
	        build/dev/rec_dac_$$corner.dat >> build/dev/rec_dac.log 2>&1 || status=1; \
	done; \
	echo "---- $(SIGNOFF) sim build/dev/rec_dac.toml dac_transfer --corner tt --samples 5 -j 2" >> build/dev/rec_dac.log; \
	$(SIGNOFF) sim build/dev/rec_dac.toml dac_transfer --corner tt --samples 5 -j 2 \
	    --out build/signoff/rec_dac_seeds >> build/dev/rec_dac.log 2>&1 || status=1; \
	for run in build/signoff/rec_dac_{tt,ss_cold,ff_hot,seeds}/spec/dac_transfer/*/; do \
	    echo "---- $$run"; cat $$run/post.log; \
	done >> build/dev/rec_dac.log 2>&1 || status=1; \
	echo "status: $$status" >> build/dev/rec_dac.log; \
	cat build/dev/rec_dac.log; exit $$status

# Offset drift with the code found at the corner's temperature held from -40
# to 85 C, at tt, ss_cold and ff_hot over the offset row's 20 seeds. The offset
# bench is copied under the name drift.
DRIFT_CORNERS ?= tt ss_cold ff_hot
DRIFT_JOBS    ?= 2

drift: logic layout
	mkdir -p build/dev
	cp $(CONFIG) build/dev/rec_drift.toml
	{ printf '\n[[bench]]\n'; sed -n '/^name = "offset"$$/,/^cell /p' $(CONFIG) | sed 's/"offset"/"drift"/'; } \
	    >> build/dev/rec_drift.toml
	{ $(RECORD_SOURCES); date -u; } > build/dev/rec_drift.log
	status=0; \
	for corner in $(DRIFT_CORNERS); do \
	    echo "---- $(SIGNOFF) sim build/dev/rec_drift.toml drift --corner $$corner --samples 20 --at drift=1 -j $(DRIFT_JOBS)" \
	        >> build/dev/rec_drift.log; \
	    $(SIGNOFF) sim build/dev/rec_drift.toml drift --corner $$corner --samples 20 --at drift=1 -j $(DRIFT_JOBS) \
	        --out build/signoff/rec_drift_$$corner >> build/dev/rec_drift.log 2>&1 || status=1; \
	done; \
	for run in build/signoff/rec_drift_*/spec/drift/*/; do \
	    echo "---- $$run"; cat $$run/command.log; \
	done >> build/dev/rec_drift.log 2>&1 || status=1; \
	echo "status: $$status" >> build/dev/rec_drift.log; \
	cat build/dev/rec_drift.log; exit $$status

# Calibration over input offset through the model, at three corners. Each
# point is an ngspice run of its own, because the Icarus co-simulation cannot
# be started twice in one ngspice session.
CAL_STEP ?= 0.09
CAL_JOBS ?= 2

.PHONY: cal-record

cal-record: logic layout
	mkdir -p build/dev
	rm -f build/dev/rec_cal_{tt,ss_cold,ff_hot}.{dat,txt}
	{ $(RECORD_SOURCES); date -u; echo "step: $(CAL_STEP) LSB, $(CAL_JOBS) runs at a time"; } > build/dev/rec_cal.log
	status=0; \
	for corner in tt ss_cold ff_hot; do \
	    echo "---- $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out build/signoff/rec_cal_model_$$corner" \
	        >> build/dev/rec_cal.log; \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 \
	        --out build/signoff/rec_cal_model_$$corner >> build/dev/rec_cal.log 2>&1 || status=1; \
	done; \
	for corner in tt ss_cold ff_hot; do \
	    sweep="$(TCLSH) tools/records/cal_record.tcl $$corner build/signoff/rec_cal_model_$$corner/spec/model/$$corner"; \
	    sweep="$$sweep build/signoff/rec_cal_sweep_$$corner build/dev/rec_cal_$$corner.dat $(CAL_STEP) $(CAL_JOBS)"; \
	    echo "---- $$sweep" >> build/dev/rec_cal.log; \
	    $$sweep >> build/dev/rec_cal.log 2>&1 || status=1; \
	done; \
	echo "---- summaries" >> build/dev/rec_cal.log; \
	cat build/dev/rec_cal_{tt,ss_cold,ff_hot}.txt >> build/dev/rec_cal.log 2>&1 || status=1; \
	echo "status: $$status" >> build/dev/rec_cal.log; \
	cat build/dev/rec_cal.log; exit $$status
