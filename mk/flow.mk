# Trim sequencer flow

FLOW_FIGURES := build/flow/figures.txt
FLOW_SOURCES := rtl/trim_sar.sv flow/config.mk flow/constraint.sdc \
                flow/run.tcl flow/sta.tcl flow/drc.tcl mk/flow.mk

.PHONY: flow

# Route the sequencer and time it at the slow and fast corners
flow: $(FLOW_FIGURES)

$(FLOW_FIGURES): $(FLOW_SOURCES)
	tclsh flow/run.tcl
