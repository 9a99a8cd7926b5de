# vioshift

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all build operation sim tools-test test signoff plots clean

all: build

include mk/logic.mk
include mk/flow.mk
include mk/crossings.mk
include mk/layout.mk
include mk/perturb.mk

# Build every view from source
build: logic layout

# Run the main function at the typical corner
operation: build
	signoff sim signoff/vioshift.toml operation --corner tt

# Run one bench at one corner, for example make sim BENCH=delay CORNER=ss_cold
sim: build
	signoff sim signoff/vioshift.toml $(BENCH) --corner $(CORNER)

# Test the measurement scripts
tools-test:
	@mkdir -p build; set -e; for file in tests/tools/*.test; do \
	    echo "tools-test: $$file"; \
	    tclsh $$file | tee build/tools-test.log; \
	    grep -q 'Failed	0$$' build/tools-test.log; \
	done

# Sign off every configuration, and fail once all have run
signoff: build
	@failed=""; for config in $(CONFIGS); do \
	    echo "signoff: $$config"; \
	    signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff: not signed off:$$failed"; exit 1; fi

test: build tools-test logic-test signoff
	@echo "Pending items:"
	@cat signoff/pending

clean:
	rm -rf build

# Redraw the datasheet plots (needs gnuplot)
plots: build
	tclsh doc/plots/plots.tcl
