# BOSUN-DETECT: `make` runs the main chain reading at typical, `make check` is CI's test command

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/bosun.toml
SOURCES := $(wildcard spice/*.sp)
TOP_NETS := rfin vout en slp5 slp4 slp3 slp2 slp1 slp0 icp5 icp4 icp3 icp2 icp1 icp0 cmp_ref cmp_clk cmp_out vcc vdd12 0
PROBED := benches/startup.sp benches/enstep.sp

.PHONY: all check build probes probes-check test signoff pending convergence sim-%

all: build
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

build: probes-check layout
	bash benches/build_sar.sh

probes:
	for deck in $(PROBED); do \
	  $(PYTHON) benches/vce_probes.py $$deck --top bosun_top --instance xdut --nets "$(TOP_NETS)" $(SOURCES) || exit 1; \
	done

probes-check:
	for deck in $(PROBED); do \
	  $(PYTHON) benches/vce_probes.py $$deck --check --top bosun_top --instance xdut --nets "$(TOP_NETS)" $(SOURCES) || exit 1; \
	done

test:
	$(PYTHON) -m unittest discover -s tests -v

# the drawn cells' configurations run side by side, three cores each, then the whole circuit's
CELL_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(CONFIGS))

signoff: build
	@mkdir -p build/logs; status=0; \
	for config in $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config -j 3 > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; \
	for config in $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== signoff run $(CONFIG)"; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

pending:
	@echo "== signoff/pending (open items, printed on every run)"
	@cat signoff/pending

check: build test signoff pending

sim-%: build
	$(SIGNOFF) sim $(CONFIG) $* --corner $(or $(CORNER),tt)

block-%: build
	$(SIGNOFF) sim benches/blocks.toml $* --corner $(or $(CORNER),tt)

# RF integration method and step against trapezoidal integration at 10 ps (gear at 5 ps where that stops), a record
# outside CI; convergence-hot repeats it at tt, 85 C and 2.7 V, and convergence-fast at the fast corner
convergence: build
	$(SIGNOFF) sim benches/blocks.toml convergence --corner tt

.PHONY: convergence-hot convergence-fast trim-hot-low
convergence-hot: build
	$(SIGNOFF) sim benches/blocks.toml convergence --corner tt --at vdd=2.7 --at temp=85 --out build/signoff/convergence_hot

convergence-fast: build
	$(SIGNOFF) sim benches/blocks.toml convergence --corner fast --out build/signoff/convergence_fast

# the production trim at 27 C and 3.3 V on typical models, read at 85 C and 2.7 V, a record outside CI
trim-hot-low: build
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --at vdd=2.7 --at temp=85 --out build/signoff/trim_hot_low

# Block benches at the four crossings of benches/crossings.toml, a record outside CI
.PHONY: crossings
crossings:
	@status=0; for bench in a0cell det ealoop outloop outstep comparator startup enstep replica; do \
	  for corner in cold_high hot_low slow_bcs_passives fast_wcs_passives tt_bcs_hot_low ss_bcs_hot_low; do \
	    echo "== $$bench at $$corner"; \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner || status=1; \
	  done; \
	done; exit $$status

# drawn cells of the replica loop into build/gds, from the kit's PCells
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
.PHONY: layout
layout:
	$(LAYOUT_PYTHON) layout/core.py build/gds

# trim_sar through the stock OpenROAD flow, slow and fast corners (also a bench of signoff/bosun.toml)
.PHONY: flow
flow:
	$(SIGNOFF) sim $(CONFIG) flow

# the model records at each corner (benches/blocks.toml, outside CI), then the datasheet plots from doc/records
.PHONY: records plots
records: build
	for corner in tt slow fast; do $(SIGNOFF) sim benches/blocks.toml modelrecords --corner $$corner || exit 1; done

plots:
	$(PYTHON) doc/plots.py

# the logic testbench's model parameters, copied from a model bench run at tt
.PHONY: model-params
model-params: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	cp build/signoff/bosun.sim.model/spec/model/tt/model_params.txt tests/cases/model/params_tt.txt
