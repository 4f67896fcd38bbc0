PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := rf iref startup helper stress tid iip3

.PHONY: all typical test pytest signoff pending plots clean

all:

# Typical-corner benches side by side, one ngspice thread each, and their tables
# (spec/table.md under build/signoff/osalna.sim.BENCH).
typical:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j $(words $(BENCHES)) $(addprefix typical-,$(BENCHES)) || exit 1; \
	echo "typical: wall time $$(( $$(date +%s) - start )) s"

typical-%:
	@mkdir -p build; signoff sim signoff/osalna.toml $* --corner tt --samples 0 > build/typical.$*.txt 2>&1 \
	  || { cat build/typical.$*.txt; exit 1; }
	@cat build/typical.$*.txt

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

clean:
	rm -rf build
