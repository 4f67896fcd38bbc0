PYTHON ?= python3
LAYOUT_PYTHON ?= $(PYTHON)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := rf iref startup helper stress wakeup tid model iip3 package

.PHONY: all gds lef model typical crossings modes test pytest signoff pending plots layout-plot clean \
	model-runs shares curves curves-plot touchstone sweeps sweeps-plot

all: gds lef model

# The small-signal model, compiled for ngspice
model: build/model/hbt_ss.osdi

build/model/hbt_ss.osdi: model/hbt_ss.va
	@mkdir -p build/model
	openvaf $< -o $@

# The drawn core and buffer, from their klayout.db scripts and the kit's PCells
gds:
	$(LAYOUT_PYTHON) layout/osalna_core.py build/gds/osalna_core.gds
	$(LAYOUT_PYTHON) layout/ef_buffer.py build/gds/ef_buffer.gds

# Their LEF abstracts, from the GDS and the schematics' port lists
lef: gds
	$(LAYOUT_PYTHON) layout/lef.py osalna_core build/gds/osalna_core.gds cells/osalna_core.spice build/lef/osalna_core.lef
	$(LAYOUT_PYTHON) layout/lef.py ef_buffer build/gds/ef_buffer.gds cells/ef_buffer.spice build/lef/ef_buffer.lef

# Typical-corner benches side by side, one ngspice thread each; the table is
# build/signoff/osalna.sim/spec/table.md.
typical:
	@start=$$(date +%s); \
	signoff sim signoff/osalna.toml $(BENCHES) --corner tt --samples 0 -j $(words $(BENCHES)) \
	  --out build/signoff/osalna.sim || exit 1; \
	echo "typical: wall time $$(( $$(date +%s) - start )) s"

# Each block's shortest bench at the crossings of the ranges, then each package path
# alone at tt (outside CI).
CROSSINGS := ss_cold,ff_hot_low,tt_passives_fast,tt_passives_slow
crossings:
	@mkdir -p build
	signoff sim benches/crossings.toml rf iref startup helper --corner $(CROSSINGS) --samples 0 -j 8 \
	  --out build/crossings > build/crossings.txt 2>&1; status=$$?; \
	signoff sim benches/crossings.toml package_sweep --corner tt --samples 0 -j 1 \
	  --out build/crossings_package >> build/crossings.txt 2>&1; package=$$?; \
	cat build/crossings.txt; test $$status -eq 0 -a $$package -eq 0

# Mode changes of en and the code, with the wakeup and stress benches, at the five
# corners (outside CI, doc/crossings.rst)
modes:
	signoff sim benches/crossings.toml wakeup stress modes --corner $(CORNERS5) --samples 0 -j 6 \
	  --out build/modes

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

# Datasheet plots from the rf and wakeup runs of the last whole sign-off run.
plots:
	$(PYTHON) doc/plots.py build/signoff/osalna/spec/rf doc/s_parameters.png
	$(PYTHON) doc/wakeup_plot.py build/signoff/osalna/spec/wakeup doc/wakeup.png

# Pictures of the drawn core and buffer, from their GDS
layout-plot: gds
	$(LAYOUT_PYTHON) doc/layout_plot.py build/gds/osalna_core.gds doc/layout.png
	$(LAYOUT_PYTHON) doc/layout_plot.py build/gds/ef_buffer.gds doc/buffer_layout.png

# The model bench at the five corners, then the Shapley shares of every corner pair
# (doc/shares.rst, generated).
CORNERS5 := tt,ss_cold,ss_hot,ff_cold,ff_hot
model-runs:
	signoff sim signoff/osalna.toml model --corner $(CORNERS5) --samples 0 -j 5 --out build/model_runs

shares: model-runs
	$(PYTHON) -m osalna.shares build/model_runs/spec/model doc/shares.rst --work build/shares --jobs 4 \
	  --commit $$(git rev-parse --short HEAD)

# Datasheet curves at the five corners (outside CI); tables in build/curves/spec
curves:
	@mkdir -p build
	@start=$$(date +%s); \
	signoff sim benches/curves.toml curves_noise curves_iref curves_transfer --corner $(CORNERS5) \
	  --samples 0 -j 3 --out build/curves > build/curves.txt 2>&1; status=$$?; cat build/curves.txt; \
	echo "curves: wall time $$(( $$(date +%s) - start )) s"; exit $$status

# Curve plots from the curves run and the last whole sign-off run
curves-plot:
	$(PYTHON) doc/curves_plot.py build/curves build/signoff/osalna doc

# The macro's S-parameters at the five corners, build/touchstone/osalna_CORNER.s2p
touchstone:
	$(PYTHON) benches/touchstone.py

# Linearity at tt and base-current tolerance at the five corners (outside CI),
# recorded in doc/sweeps.rst
sweeps:
	@start=$$(date +%s); \
	signoff sim benches/sweeps.toml linearity --corner tt --samples 0 -j 3 --out build/sweeps_linearity; \
	linearity=$$?; \
	signoff sim benches/sweeps.toml base_current --corner $(CORNERS5) --samples 0 -j 3 \
	  --out build/sweeps_base_current; \
	base=$$?; \
	echo "sweeps: wall time $$(( $$(date +%s) - start )) s"; \
	test $$linearity -eq 0 -a $$base -eq 0

sweeps-plot:
	$(PYTHON) doc/sweeps_plot.py build/sweeps_linearity/spec build/sweeps_base_current/spec doc

clean:
	rm -rf build
