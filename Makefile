# ------------------------------------------------------------------------------
# Makefile  Build, typical run and tests of the ZTC bias macro
# ------------------------------------------------------------------------------

CONFIG  := signoff/ztcbias.toml
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)
BENCHES := function drift regulation quiescent powerdown wakeup stability startup mismatch
PYTHON  ?= python3

CROSSINGS        := crossings/ztcbias.toml
CROSSING_BENCHES := drift regulation wakeup powerdown startup

.PHONY: all typical test pytest signoff crossings clean

all: typical

# whole macro at tt
typical:
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff:
	@mkdir -p build; status=0; \
	for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log || status=1; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "Pending rows (signoff/pending):"; cat signoff/pending; \
	exit $$status

# shortest bench of each block at every crossing case, outside CI
# Each case runs alone so that every row line of its log judges that case.
crossings:
	@mkdir -p build/crossings; status=0; \
	cases=$$($(PYTHON) crossings/summary.py cases $(CROSSINGS)) || exit 1; \
	for case in $$cases; do \
	  echo "crossing case $$case"; \
	  signoff sim -j 2 $(CROSSINGS) $(CROSSING_BENCHES) --corner $$case --samples 0 \
	    --out build/crossings/$$case > build/crossings/$$case.log 2>&1 || status=1; \
	done; \
	$(PYTHON) crossings/summary.py table $(CROSSINGS) build/crossings $(CROSSING_BENCHES) \
	  > build/crossings/summary.txt || status=1; \
	cat build/crossings/summary.txt; \
	exit $$status

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Core layout
# ------------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-picture

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ztc_core.tcl

# regenerates the committed doc/ztc_core_layout.png from the built GDS
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/ztc_core.gds doc/ztc_core_layout.png

# signoff/ztc_core.toml judges the built GDS
signoff: layout
