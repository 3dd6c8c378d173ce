# kudmon: make sim (the function bench at tt), make test (all of CI).
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test pytest signoff pending netlists ref-dead dr-runs crossings clean

# The main job: the whole monitor on the slow supply triangle at tt, with the
# reference core extracted from build/ref_core.gds (drawn first).
sim: layout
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

# Regenerate the divider netlist, its ratio table and the trim search's LOW_TOP (committed outputs).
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

# Recorded ref_core runs with mismatch, outside CI (design review R10, DR9, V2):
# forced-VREF sweep at ss -40 C, 300 samples at -40/27/105 C, REF_OK's trip.
.PHONY: ref-forced ref-mc ref-refok
ref-forced:
	$(PYTHON) tools/refruns.py forced --samples 30

ref-mc:
	$(PYTHON) tools/refruns.py mc --samples 300

ref-refok:
	$(PYTHON) tools/refruns.py refok

# Recorded run outside CI: the threshold after trim with 48 more mismatch
# samples at every corner, -40 and 105 C, seeds other than CI's 1..16.
.PHONY: trim-mc
trim-mc: layout
	$(SIGNOFF) sim signoff/kudmon.toml trim --samples 48 --seed 100 -j 3 --out build/trim-mc

# Shares of sigma(VREF) by device group, tt, 27 C (doc/failures.md 61).
.PHONY: ref-shares
ref-shares:
	$(PYTHON) tools/ref_shares.py

# Recorded run outside CI (doc/failures.md 55, 56): the extracted core alone
# started on a fixed 2.45 V at ss -40 C, tt and ff 105 C (escape current,
# node capacitances, times), and on the 1 ms ramp at ss -40 C.
.PHONY: ref-start
ref-start: layout
	$(SIGNOFF) extract signoff/ref_core.toml ref_core
	for c in ss_cold tt ff_hot; do $(PYTHON) tools/ref_start.py --corner $$c; done
	$(PYTHON) tools/ref_start.py --corner ss_cold --ramp 1m --tag ramp1m

# Crossings that the specification's ranges allow, outside CI: each block's
# shortest bench once at ff 105 C at 2.7 V, at ss -40 C with low passives,
# and at ff 105 C with high passives (results in doc/design_review.rst).
CROSS_DECKS = ref_core_op divider_dc comparator_trip deglitch_set rst_out_hold
crossings:
	@set -e; for d in $(CROSS_DECKS); do \
	  p=""; [ $$d = divider_dc ] && p="--param code=16 --param hys=0"; \
	  $(BLOCKSIM) benches/blocks/$$d.sp --corner ff_hot --vdd 2.7 --tag fast27 $$p > build/cross-$$d-fast27.log; \
	  $(BLOCKSIM) benches/blocks/$$d.sp --corner ss_cold --res low --cap low --tag lowrc $$p > build/cross-$$d-lowrc.log; \
	  $(BLOCKSIM) benches/blocks/$$d.sp --corner ff_hot --vdd 2.7 --res high --cap high --tag highrc $$p > build/cross-$$d-highrc.log; \
	  echo "== $$d"; grep -E "^[a-z_0-9]+ = " build/cross-$$d-*.log; \
	done

# The threshold model against the whole monitor at one corner (the CI row
# model_agreement runs it at every corner), and its records outside CI:
# false trips at 2.7 V and the trimmed spread (runs/model_records.csv).
.PHONY: model model-records
model:
	$(SIGNOFF) sim signoff/kudmon.toml model --corner tt

model-records:
	$(PYTHON) tools/model_records.py --samples 40

# The trim search: its Icarus benches, its OpenROAD flow, and a recorded run
# on the transistor monitor at tt through ngspice's d_cosim.
.PHONY: logic flow logic-cosim
logic:
	$(PYTHON) logic/run_bench.py

flow:
	$(PYTHON) logic/flow.py

logic-cosim:
	$(PYTHON) logic/cosim/run_cosim.py

# Recorded run outside CI: the whole monitor through brown-outs to 2.0 and
# 1.5 V and back to 3.3 V at tt, ss_cold and ff_hot (benches/brownout.sp;
# results in doc/datasheet.md). A throwaway configuration adds the deck to
# signoff/kudmon.toml's, so that `signoff run` never sees it.
.PHONY: brownout
BROWNOUT = build/brownout
BROWNOUT_CORNERS ?= tt,ss_cold,ff_hot
BROWNOUT_LEVELS ?= 2.0,1.5
brownout: layout
	mkdir -p $(BROWNOUT)
	printf '%s\n' '# Throwaway configuration of make brownout.' 'include = "signoff/kudmon.toml"' \
	  'name = "brownout"' '' '[[bench]]' 'name = "brownout"' 'deck = "benches/brownout.sp"' \
	  > $(BROWNOUT)/brownout.toml
	$(SIGNOFF) sim $(BROWNOUT)/brownout.toml brownout --corner $(BROWNOUT_CORNERS) \
	  --at vlow=$(BROWNOUT_LEVELS) --out $(BROWNOUT)/sim -j 2

# Datasheet plots outside CI: doc/vth_trim.png, trim_codes.png, ramps.png and
# step_droop.png from fresh runs under build/plots (about 15 minutes at -j 2).
.PHONY: plots
plots: layout
	$(PYTHON) doc/plots.py

# logic/trim_search_layout.png from the flow's picture of the routed block
.PHONY: logic-png
logic-png: flow
	convert build/flow/reports/sky130hd/trim_search/base/final_routing.webp.png -resize 480x480 -colors 64 -strip logic/trim_search_layout.png
