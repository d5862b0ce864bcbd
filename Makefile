# ------------------------------------------------------------------------------
# Makefile  Build, typical run and tests of the ZTC bias macro
# ------------------------------------------------------------------------------

CONFIG     := signoff/ztcbias.toml
CONFIGS    := $(wildcard signoff/*.toml)
LIMITS     := $(wildcard signoff/*.limits.toml)
BENCHES    := function drift regulation quiescent powerdown wakeup stability startup mismatch trim \
              noise rejection
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

RECORDS    := build/signoff
RUN        ?= make signoff

CROSSINGS        := crossings/ztcbias.toml
CROSSING_BENCHES := drift regulation wakeup powerdown startup headroom
CROSSING_CASES   := ss_cold_1v6,ss_cold_2v0,ff_hot_1v6,ss_rlow_cold,ss_rlow_hot,ff_rhigh_cold,ff_rhigh_hot,sf_cold,sf_hot,fs_cold,fs_hot

# The command benches run python3 from PATH, which must find numpy.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all typical test pytest signoff layout layout-picture crossings model-map contributions plots clean

all: typical

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# every block script in layout/, each sourcing layout/draw.tcl, then the
# whole macro from the blocks' GDS
BLOCKS := $(basename $(notdir $(filter-out layout/draw.tcl layout/ztcbias.tcl,$(wildcard layout/*.tcl))))

layout:
	@for block in $(BLOCKS) ztcbias; do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl || exit 1; \
	done

# regenerates the committed doc/ztc_core_layout.png, doc/blocks_layout.png
# and doc/macro_layout.png from the built GDS
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/ztc_core.gds doc/ztc_core_layout.png
	$(PYTHON_EXE) layout/picture.py --pins build/layout/ztcbias.gds doc/macro_layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/out_bank.gds build/layout/trim_dac.gds \
	  build/layout/ready_det.gds build/layout/en_buf.gds doc/blocks_layout.png

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# whole macro at tt, extracted core
typical: $(VENV)/installed layout
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: pytest signoff

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# every configuration, whole
# The configurations run side by side, since the macro's alone takes most of
# the time and leaves cores idle. Each log is printed once all are done.
signoff: $(VENV)/installed layout
	@mkdir -p build; \
	for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; \
	wait; status=0; \
	for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  cat build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "Pending rows (signoff/pending):"; cat signoff/pending; \
	exit $$status

# shortest bench of each block at every crossing case, outside CI
crossings: $(VENV)/installed layout
	@mkdir -p build
	signoff sim -j 4 $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CASES) \
	  --samples 0 --out build/crossings 2>&1 | tee build/crossings.log

# the model's drift over every degree, supply and pin voltage, outside CI
model-map: $(VENV)/installed layout
	@mkdir -p build
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model-map
	@status=0; $(PYTHON) model/map.py build/model-map/spec/model/tt doc/model_drift_map.png \
	  > build/model-map/summary.txt || status=$$?; cat build/model-map/summary.txt; exit $$status

# mismatch sigma of the output current by device group at the two extreme
# corners, outside CI, into doc/contributions.rst
contributions: $(VENV)/installed layout
	signoff sim -j 2 analysis/mismatch.toml contributions --corner ss_rlow,ff_rhigh \
	  --samples 0 --out build/contributions
	$(PYTHON) doc/contributions.py build/contributions/spec/values.csv \
	  --run "make contributions" --out doc/contributions.rst

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# redraws the typical curves, the tables of figures and the model's parameters
# in doc/ from the records of the last `make signoff`, outside CI
plots: $(VENV)/installed
	$(PYTHON) doc/plots.py $(RECORDS)/ztcbias/spec doc --run "$(RUN)"
	$(PYTHON) doc/characteristics.py --run "$(RUN)" \
	  signoff/ztcbias.toml=$(RECORDS)/ztcbias/spec/values.csv \
	  signoff/ztc_core.toml=$(RECORDS)/ztc_core/spec/values.csv \
	  signoff/out_bank.toml=$(RECORDS)/out_bank/spec/values.csv \
	  signoff/ready_det.toml=$(RECORDS)/ready_det/spec/values.csv \
	  signoff/en_buf.toml=$(RECORDS)/en_buf/spec/values.csv \
	  signoff/trim_dac.toml=$(RECORDS)/trim_dac/spec/values.csv \
	  signoff/macro.toml=$(RECORDS)/macro/spec/values.csv \
	  --out doc/characteristics.rst \
	  --card $(RECORDS)/ztcbias/spec/model/tt/ztcbias_fit.model --parameters doc/model_parameters.rst \
	  --corners wakeup_all,ready_fast --corners-out doc/corners.rst

clean:
	rm -rf build
