PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := rf iref startup helper stress tid iip3

.PHONY: all typical test pytest signoff pending plots clean

all:

# Typical-corner benches and their table (spec/table.md under build/signoff).
typical:
	@for bench in $(BENCHES); do \
	  signoff sim signoff/osalna.toml $$bench --corner tt --samples 0 || exit 1; \
	done

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Datasheet plot from the rf runs of the last whole sign-off run.
plots:
	$(PYTHON) doc/plots.py build/signoff/osalna/spec/rf doc/s_parameters.png

clean:
	rm -rf build
