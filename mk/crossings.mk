# Crossed corners, outside CI

CROSSINGS := $(shell sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p}' benches/crossings.toml | paste -sd, -)
CROSSING_BENCHES ?= pulse delay cmti reset startup skew

.PHONY: crossings

# Run the short benches at every crossed corner
crossings: build
	@mkdir -p build/crossings; set -e; for bench in $(CROSSING_BENCHES); do \
	    echo "crossings: $$bench"; \
	    rm -rf build/crossings/$$bench; \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --out build/crossings/$$bench \
	        | tee build/crossings/$$bench.log; \
	done
