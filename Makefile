# pitch-dew: build, benches and sign-off.
#   make count   builds the logic's simulation view and runs the whole circuit at tt (one conversion at
#                nominal parasitics, one at half), printing the count and the interval
#   make test    builds everything from source, runs the Tcl test suite and `signoff run` on each
#                configuration in signoff/, and prints the pending list
SHELL       := /bin/bash
TCLSH       ?= tclsh
SIGNOFF     ?= signoff
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all count test unit signoff pending clean
all: cosim

include rtl/logic.mk

count: cosim
	$(SIGNOFF) sim signoff/pitch_dew.toml conv --corner tt | tee build/count.log
	@$(TCLSH) scripts/show_count.tcl build/count.log

unit:
	$(TCLSH) tests/all.tcl

signoff: all
	@rc=0; for c in $(CONFIGS); do $(SIGNOFF) run $$c || rc=1; done; exit $$rc

pending:
	@echo "---- signoff/pending: rows not met and parts not built yet ----"
	@grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$'

# Every step runs, and the pending list is printed, even after a failure; the exit code tells.
test: all
	@rc=0; \
	$(TCLSH) tests/all.tcl || rc=1; \
	for c in $(CONFIGS); do $(SIGNOFF) run $$c || rc=1; done; \
	$(MAKE) -s pending; \
	exit $$rc

clean:
	rm -rf build
