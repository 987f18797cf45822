CORNER ?= tt
SIGNOFF ?= signoff
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all model calibrate function test unit routes signoff sim lengths crossings study plots layout extract layout-plot clean

# MAIN JOB
all: model calibrate function

# OpenVAF writes the model's OSDI library, which ngspice loads with 'osdi'.
model: build/model/thistle_dac.osdi

build/model/thistle_dac.osdi: model/thistle_dac.va
	mkdir -p build/model
	openvaf $< -o $@

calibrate: extract model
	$(SIGNOFF) sim signoff/thistle.toml linearity --corner $(CORNER) --samples 0

function: extract model
	$(SIGNOFF) sim signoff/thistle.toml function --corner $(CORNER)

# TESTS AND SIGN-OFF
test: unit routes signoff

unit:
	tclsh tests/run.tcl

routes: layout
	tclsh scripts/routes.tcl build/layout/thistle_core_routes.txt

# Each configuration runs whole, side by side with the others, and its log
# is printed once all have ended, with its wall time and each bench's.
signoff: extract model
	@test -n "$(CONFIGURATIONS)" || { echo "no configuration under signoff/"; exit 1; }
	@mkdir -p build/logs
	@for configuration in $(CONFIGURATIONS); do \
		name=$$(basename $$configuration .toml); \
		( start=$$(date +%s); \
		  $(SIGNOFF) run $$configuration >build/logs/$$name.log 2>&1; \
		  echo $$? >build/logs/$$name.status; \
		  echo $$(( $$(date +%s) - start )) >build/logs/$$name.seconds ) & \
	done; wait
	@status=0; for configuration in $(CONFIGURATIONS); do \
		name=$$(basename $$configuration .toml); \
		echo "== signoff run $$configuration, $$(cat build/logs/$$name.seconds) s"; \
		cat build/logs/$$name.log; \
		if [ -d build/signoff/$$name/spec ]; then tclsh scripts/bench_times.tcl build/signoff/$$name/spec; fi; \
		[ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# DESIGN AIDS
sim: extract model
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name [CORNER=tt]"; exit 1; }
	$(SIGNOFF) sim signoff/thistle.toml $(BENCH) --corner $(CORNER)

lengths:
	tclsh scripts/ladder_lengths.tcl

# The study runs the model's equations over random resistor draws and
# rewrites doc/study.md and doc/study.png.
study:
	tclsh scripts/study.tcl

# The datasheet's plots, from the last signoff run.
plots:
	tclsh scripts/plots.tcl build/signoff/thistle/spec

# The table is written whatever the verdict, and the target then fails with the run.
crossings: layout
	$(SIGNOFF) run crossings/thistle_crossings.toml; status=$$?; \
	tclsh scripts/crossings.tcl build/signoff/thistle_crossings doc/crossings.md || exit 1; \
	exit $$status

# LAYOUT
# Every block with a script layout/NAME.tcl is drawn. Magic reads the kit's
# PCells, which KLayout writes first, and leaves a Tcl error unreported in its
# exit code, so the GDS is checked afterwards.
BLOCKS := $(filter-out %_extract,$(patsubst layout/%.tcl,%,$(wildcard layout/thistle_*.tcl)))

layout: $(BLOCKS:%=layout-%)

layout-%:
	mkdir -p build/layout
	rm -f build/layout/$*.gds
	$${PYTHON_EXE:-python3} layout/pcells.py $* build/layout/$*_pcells.gds
	magic -dnull -noconsole -rcfile $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/$*.tcl </dev/null >build/layout/$*_magic.log 2>&1
	@test -s build/layout/$*.gds || { echo "no GDS; see build/layout/$*_magic.log"; exit 1; }

# Magic's netlist holds every finger as a device of its own; the merged one
# simulates the same circuit with a fraction of the devices.
extract: $(BLOCKS:%=extract-%)

extract-%: layout-%
	$(SIGNOFF) extract layout/$*_extract.toml $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice build/extracted/$*_merged.spice

layout-plot: layout
	for block in $(BLOCKS); do \
		$${PYTHON_EXE:-python3} layout/plot.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

clean:
	rm -rf build
