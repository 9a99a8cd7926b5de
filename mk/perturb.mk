# Bench margin under small perturbations, outside CI

PERTURB_CONFIG ?= signoff/vioshift.toml
BENCHES ?=
CORNERS ?= tt worst
PERTURBATIONS ?= order edge reltol_2e-3 reltol_5e-4 gear half_step
PARALLEL ?= 2
SEED ?= 1
PERTURB_OUT ?= build/perturb

.PHONY: perturb

# Rerun deck benches under each perturbation, for example make perturb BENCHES=delay CORNERS=tt
perturb: build
	tclsh benches/tools/perturb.tcl -config $(PERTURB_CONFIG) -benches "$(BENCHES)" \
	    -corners "$(CORNERS)" -perturbations "$(PERTURBATIONS)" -parallel $(PARALLEL) -seed $(SEED) \
	    -out $(PERTURB_OUT)
