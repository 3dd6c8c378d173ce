# kudmon: make sim (the function bench at tt), make test (all of CI).
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test pytest signoff pending netlists ref-dead dr-runs clean

# The main job: the whole monitor on the slow supply triangle at tt.
sim:
	$(SIGNOFF) sim signoff/kudmon.toml function --corner tt

# All of CI: the project's tests, the layout, sign-off on every configuration, the open list.
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

pending:
	@echo "== signoff/pending: what is not built or not met yet"
	@cat signoff/pending

# Regenerate the divider netlist and its ratio table (committed outputs).
netlists:
	$(PYTHON) cells/divider.py

# Recorded run outside CI (design review DR8): the reference's current held at
# zero by the bench on a copy of the netlist; RST_N must stay low from 1.0 V.
ref-dead:
	$(PYTHON) tools/ref_dead.py --corner tt

clean:
	rm -rf build

# Design-review runs outside CI (doc/design_review.rst), each one block at one
# corner through tools/blocksim.py; results are recorded in that table.
BLOCKSIM = $(PYTHON) tools/blocksim.py
dr-runs: ref-dead
	$(BLOCKSIM) benches/blocks/comparator_lowvdd.sp --corner ss_cold
	$(BLOCKSIM) benches/blocks/ref_core_step.sp --corner tt
	$(BLOCKSIM) benches/blocks/ref_core_step.sp --corner ss_cold
	for c in 0 16 31; do $(BLOCKSIM) benches/blocks/divider_step.sp --corner ss_cold --param code=$$c --tag code$$c; done

# The drawn reference core: build/ref_core.gds from layout/ref_core.py (klayout.db),
# and the picture doc/ref_core_layout.png from that GDS.
.PHONY: layout layout-png
layout:
	$(PYTHON) layout/ref_core.py

layout-png: layout
	klayout -zz -r layout/render.py
