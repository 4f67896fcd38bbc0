PYTHON ?= python3
LAYOUT_PYTHON ?= $(PYTHON)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := rf iref startup helper stress tid iip3

.PHONY: all gds typical crossings test pytest signoff pending plots layout-plot clean

all: gds

# The drawn core, from its klayout.db script and the kit's PCells
gds:
	$(LAYOUT_PYTHON) layout/osalna_core.py build/gds/osalna_core.gds

# Typical-corner benches side by side, one ngspice thread each; the table is
# build/signoff/osalna.sim/spec/table.md.
typical:
	@start=$$(date +%s); \
	signoff sim signoff/osalna.toml $(BENCHES) --corner tt --samples 0 -j $(words $(BENCHES)) \
	  --out build/signoff/osalna.sim || exit 1; \
	echo "typical: wall time $$(( $$(date +%s) - start )) s"

# Each block's shortest bench at the crossings of the ranges (outside CI).
CROSSINGS := ss_cold,ff_hot_low,tt_passives_fast,tt_passives_slow
crossings:
	@mkdir -p build
	signoff sim benches/crossings.toml rf iref startup helper --corner $(CROSSINGS) --samples 0 -j 8 \
	  --out build/crossings > build/crossings.txt 2>&1; status=$$?; cat build/crossings.txt; exit $$status

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  begun=$$(date +%s); \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	  echo "signoff run $$config took $$(( $$(date +%s) - begun )) s"; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Datasheet plot from the rf runs of the last whole sign-off run.
plots:
	$(PYTHON) doc/plots.py build/signoff/osalna/spec/rf doc/s_parameters.png

# Picture of the drawn core, from its GDS
layout-plot: gds
	$(LAYOUT_PYTHON) doc/layout_plot.py build/gds/osalna_core.gds doc/layout.png

clean:
	rm -rf build
