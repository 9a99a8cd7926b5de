# Trim sequencer logic

LOGIC_RTL         := rtl/trim_sar.sv
LOGIC_VVP         := build/rtl/trim_sar.vvp
LOGIC_COSIM_MODEL := build/rtl/trim_sar_cosim.sp
LOGIC_SYNTH_LOG   := build/logic/trim_sar_synth.log

.PHONY: logic logic-test logic-synth

logic: $(LOGIC_VVP) $(LOGIC_COSIM_MODEL)

# Compile the sequencer for d_cosim
$(LOGIC_VVP): $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Write the d_cosim model card
# ngspice expands no variable inside a .model card and lowercases it, so the
# card names a copy of the compiled sequencer in a lowercase folder of the
# temporary area, one for each checkout. benches/sar_cosim.sp finds this card
# through $ROOT.
LOGIC_COSIM_DIR := $(or $(TMPDIR),/tmp)/vioshift-$(shell printf '%s' '$(CURDIR)' | md5sum | cut -c1-12)

$(LOGIC_COSIM_MODEL): $(LOGIC_VVP) mk/logic.mk
	@mkdir -p $(@D) $(LOGIC_COSIM_DIR)
	@case '$(LOGIC_COSIM_DIR)' in *[[:upper:]\ ]*) \
	    echo "mk/logic.mk: ngspice lowercases d_cosim paths, set TMPDIR to a lowercase folder"; \
	    exit 1;; \
	esac
	cp $(LOGIC_VVP) $(LOGIC_COSIM_DIR)/trim_sar.vvp
	printf '%s\n' '* trim_sar d_cosim model, written by mk/logic.mk' \
	    '.model trim_sar_core d_cosim simulation="ivlng" delay=100p' \
	    '+ sim_args=["$(LOGIC_COSIM_DIR)/trim_sar.vvp"]' > $@

# Run the logic testbenches
logic-test:
	tclsh tests/logic/run.tcl

# Synthesise with Yosys as a check
logic-synth: $(LOGIC_SYNTH_LOG)

$(LOGIC_SYNTH_LOG): $(LOGIC_RTL)
	@mkdir -p $(@D)
	yosys -q -l $@ -p "read_slang $<; synth -top trim_sar; check -assert; stat"
