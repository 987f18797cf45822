CORNER ?= tt
SIGNOFF ?= signoff
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all calibrate function test unit routes signoff sim lengths crossings layout extract layout-plot clean

# MAIN JOB
all: calibrate function

calibrate: extract
	$(SIGNOFF) sim signoff/thistle.toml linearity --corner $(CORNER) --samples 0

function: extract
	$(SIGNOFF) sim signoff/thistle.toml function --corner $(CORNER)

# TESTS AND SIGN-OFF
test: unit routes signoff

unit:
	tclsh tests/run.tcl

routes: layout
	tclsh scripts/routes.tcl build/layout/thistle_core_routes.txt

# Each configuration runs whole; signoff exits non-zero on FAIL or ERROR.
signoff: extract
	@test -n "$(CONFIGURATIONS)" || { echo "no configuration under signoff/"; exit 1; }
	@for configuration in $(CONFIGURATIONS); do \
		echo "== signoff run $$configuration"; \
		$(SIGNOFF) run $$configuration || exit 1; \
	done

# DESIGN AIDS
sim: extract
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name [CORNER=tt]"; exit 1; }
	$(SIGNOFF) sim signoff/thistle.toml $(BENCH) --corner $(CORNER)

lengths:
	tclsh scripts/ladder_lengths.tcl

# The table is written whatever the verdict, and the target then fails with the run.
crossings: layout
	$(SIGNOFF) run crossings/thistle_crossings.toml; status=$$?; \
	tclsh scripts/crossings.tcl build/signoff/thistle_crossings doc/crossings.md || exit 1; \
	exit $$status

# LAYOUT
# Magic reads the kit's rppd PCells, which KLayout writes first, and leaves a
# Tcl error unreported in its exit code, so the GDS is checked afterwards.
layout:
	mkdir -p build/layout
	rm -f build/layout/thistle_core.gds
	$${PYTHON_EXE:-python3} layout/pcells.py build/layout/thistle_core_pcells.gds
	magic -dnull -noconsole -rcfile $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/thistle_core.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s build/layout/thistle_core.gds || { echo "no GDS; see build/layout/magic.log"; exit 1; }

# Magic's netlist holds every finger as a device of its own; the merged one
# simulates the same circuit with a quarter of the devices.
extract: layout
	$(SIGNOFF) extract layout/thistle_core_extract.toml thistle_core
	tclsh scripts/merge_fingers.tcl build/extracted/thistle_core.spice build/extracted/thistle_core_merged.spice

layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/thistle_core.gds doc/thistle_core_layout.png

clean:
	rm -rf build
