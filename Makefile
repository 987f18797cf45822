CORNER ?= tt
SIGNOFF ?= signoff
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all calibrate function test unit signoff sim lengths clean

# MAIN JOB
all: calibrate function

calibrate:
	$(SIGNOFF) sim signoff/thistle.toml linearity --corner $(CORNER) --samples 0

function:
	$(SIGNOFF) sim signoff/thistle.toml function --corner $(CORNER)

# TESTS AND SIGN-OFF
test: unit signoff

unit:
	tclsh tests/run.tcl

# Each configuration runs whole; signoff exits non-zero on FAIL or ERROR.
signoff:
	@test -n "$(CONFIGURATIONS)" || { echo "no configuration under signoff/"; exit 1; }
	@for configuration in $(CONFIGURATIONS); do \
		echo "== signoff run $$configuration"; \
		$(SIGNOFF) run $$configuration || exit 1; \
	done

# DESIGN AIDS
sim:
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name [CORNER=tt]"; exit 1; }
	$(SIGNOFF) sim signoff/thistle.toml $(BENCH) --corner $(CORNER)

lengths:
	tclsh scripts/ladder_lengths.tcl

clean:
	rm -rf build
