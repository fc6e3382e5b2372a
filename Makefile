# ------------------------------------------------------------------------------
# Makefile    Build, test and sign-off targets of chertrim
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
CONFIG  := signoff/chertrim.toml
SIGNOFF ?= signoff
TCLSH   ?= tclsh

.PHONY: all netlists check-netlists function test test-tcl signoff layout layout-plots plots open-loop crossings clean

all: logic

-include mk/logic.mk

# ---------------------------------------------------------------- generated netlists
netlists:
	$(TCLSH) tools/gen_trim_array.tcl spice/chertrim_trim_array.spice

check-netlists:
	@mkdir -p build
	$(TCLSH) tools/gen_trim_array.tcl build/trim_array.spice.check >/dev/null
	cmp build/trim_array.spice.check spice/chertrim_trim_array.spice
	$(TCLSH) tools/gen_gate_replicas.tcl > build/gate_replicas.check
	grep '^xgate_d' spice/chertrim_trim_steer.spice | cmp - build/gate_replicas.check
	grep '^xgate_d' benches/trim_array.sp | cmp - build/gate_replicas.check

# ---------------------------------------------------------------- drawn core
# Magic runs in build/layout, so the device cells that the kit's generators
# place are written beside the top cells.
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := chertrim_pair chertrim_trim_array

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/chertrim_pair.gds: layout/chertrim_pair.tcl
build/layout/chertrim_trim_array.gds: layout/chertrim_trim_array.tcl tools/trim_map.tcl

# The old GDS goes first, so a script that stops early cannot leave it in place
build/layout/%.gds:
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$*.tcl \
	    < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ not written"; exit 1; }

# Layout pictures for the datasheet, written by KLayout's Python module
layout-plots: layout
	$(PYTHON_EXE) tools/layout_plots.py doc/plots $(LAYOUT_CELLS)

# ---------------------------------------------------------------- main job
function: logic
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# ---------------------------------------------------------------- tests
test-tcl:
	$(TCLSH) tests/all.tcl

test: all check-netlists test-tcl test-logic signoff

# The drawn core is judged on its own first, then the regulator on it
signoff: logic layout
	$(SIGNOFF) run signoff/core.toml; core=$$?; \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; \
	if [ $$core -ne 0 ]; then exit $$core; fi; exit $$status

clean:
	rm -rf build

# ---------------------------------------------------------------- datasheet curves
plots:
	mkdir -p build/dev
	sed -n '1,/^# -* project rows/p' $(CONFIG) > build/dev/locked_rows.toml
	for bench in startup loop load_step; do \
	    $(SIGNOFF) sim build/dev/locked_rows.toml $$bench --corner tt || exit 1; \
	done
	$(TCLSH) tools/plots.tcl build/signoff/locked_rows doc/plots

# ---------------------------------------------------------------- open-loop gain, outside CI
# The amplifier's open-loop bench has no row, so it runs from a copy of the
# configuration with the bench added, at the three corners side by side.
open-loop: logic layout
	mkdir -p build/dev
	cp $(CONFIG) build/dev/open_loop.toml
	printf '\n[[bench]]\nname = "ea_open"\ndeck = "benches/ea_open.sp"\n' >> build/dev/open_loop.toml
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim build/dev/open_loop.toml ea_open --corner $$corner --samples 0 \
	        --out build/signoff/open_loop_$$corner > build/dev/open_loop_$$corner.log 2>&1 & \
	done; \
	status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	cat build/dev/open_loop_*.log; exit $$status

# ---------------------------------------------------------------- crossing corners, outside CI
crossings: logic layout
	for corner in slow_cold fast_hot_low ff_rc_high ss_rc_low; do \
	    $(SIGNOFF) sim crossings/crossings.toml ref_startup ea_open loop dropout startup \
	        --corner $$corner --out build/signoff/crossings_$$corner || exit 1; \
	done
