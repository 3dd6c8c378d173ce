# kudmon

kudmon is a trimmed power-on-reset and brown-out monitor for the 3.3 V rail of
a chip that runs from 2.7 to 3.6 V, on SKY130 5 V devices, for -40 to 105 C.
Its open-drain, active-low output RST_N is held low from VDD = 1.0 V up,
released when VDD rises through the rising threshold, and pulled low within
500 ns of VDD falling through 2.50 V (+-2 % after a one-point trim at 27 C);
a 50 ns droop must not reset it. At its heart is a start-up-free native-NMOS
bandgap: the threshold-compensated reference of "A low-power native NMOS-based
bandgap reference operating from -55 C to 125 C with Li-Ion battery
compatibility" (Caselli et al., Int. J. Circuit Theory and Applications 49(5),
2021), Section 2.4 and Figure 3, with its area option M6. It has no start-up
circuit. The reference core is drawn (layout/ref_core.py) and simulated from
its extracted layout. A Python model of the threshold's errors and noise
(kudmon/model.py) takes its parameters from block simulations, and a trim
search in SystemVerilog (logic/) finds the code on a tester.

Read the datasheet, doc/datasheet.md, for the pins, the operating
conditions, the results at every corner, the main curves and the trim.

```
          +------------+  VREF (~1.2 V)   +------------+  BAD   +----------+  RST  +---------+
VDD ----->|  ref_core  |----------------->| comparator |------->| deglitch |------>| rst_out |--> RST_N
          | native-NMOS|  IBC (bias)      | PMOS input |   |    | slow set,|       | OD NMOS |
          |  bandgap   |----------------->| two-stage  |   |    | fast     |       | native  |
          |  (drawn)   |  IBD (bias) --------------------------->| clear,   |       | hold    |
          |            |  REF_OK ---------------------------------->| hold-off |       |         |
          +------------+                  +------------+   |    +----------+       +---------+
                          TAP (~1.2 V at trip)   ^         | HYS (= BAD)
          +------------+-------------------------+         |
VDD ----->|  divider   |<------------------------------------+
TRIM4..0->| hi-po taps,|
          | native mux |
          +------------+
```

## Results now

From `signoff run signoff/kudmon.toml` inside `.ci/run` on a clean clone
of commit 8106016 with an empty HOME (8 cores, nothing else running;
spec check 2683 s, faults 4 of 4 in 666 s; exit 0 in 57.0 min, over the
30-minute aim, doc/failures.md 69, 70; an earlier run, of db01c51, gave
the same figures): the reference core is its extracted layout, the other
blocks are schematic; the model rows compare the model with that circuit;
the rows marked trimmed run with the code that the production trim
returns for the corner's own 27 C reading. The corners are tt (3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, high
R and C) and ff_hot (ff, 3.6 V, 105 C, low R and C). Rows not met are
listed, with their reasons, in signoff/pending, which `make test` prints.

| row (limit) | extracted core, over the corners | state |
|---|---|---|
| function_tt, function: untrimmed falling threshold, code 16 (2.30..2.70 V) | 2.567..2.605 V (tt 2.583 V) | met |
| hysteresis (35..85 mV) | 63.1..65.2 mV | met |
| vth_fall: after trim (aim 2.51 V at 27 C), at -40/27/105 C (2.45..2.55 V) | 2.4965..2.5171 V | met |
| vth_fall_mismatch: 16 samples, -40 and 105 C (2.45..2.55 V) | 96 of 96 runs within 2.484..2.518 V | met |
| assert_delay: 3.3 -> 2.3 V step, trimmed (500 ns) | 248..451 ns (451 at ss_cold, code 13); at ss_cold 432..456 ns over codes 12..17 (step deck, signoff sim) | met |
| assert_delay_fast (stretch, 200 ns) | 248..451 ns; up to 456 ns at ss_cold over codes 12..17 | missed (stretch) |
| droop_no_reset: RST_N min, trimmed (2.07 V) | 2.848..2.864 V | met |
| inrange, own row: 3.6 -> 2.7 V step, RST_N min (2.43 V) | 2.685..2.700 V | met |
| droop2, own row: two droops 1 us apart, RST_N min (2.07 V) | 2.848..2.863 V | met |
| holdoff_held, own row: the step and the droop late in the power-up hold-off, trimmed, RST_N/VDD (0.1) | 0.0042..0.0067 | met |
| ramp_held: RST_N/VDD from 1.0 V, 10 us and 1 ms (0.1) | 0.022..0.047 | met |
| ramp_release_1ms (-25..25 mV) | 6.2..7.1 mV, 1.7..2.0 us after the crossing | met |
| ramp_release_1ms_hot, own row: 1 ms ramp at 105 C, tt and ss_cold, trimmed (-25..25 mV) | 6.9..7.5 mV | met |
| ramp_release_10us (-25..180 mV) | 930..968 mV, 50..248 us after the crossing | open: out of reach without a start-up circuit |
| startup_1ms: VREF within 1 % at 2.45 V (1 %) | 0.26..0.30 % | met |
| startup_10us (1 %) | 88..99 % | open: out of reach |
| ref_loop (0.5) | 0.0019..0.0027 | met |
| idd: supply current at 3.3 V, tt (15 uA) | 10.3 uA | met |
| model_agreement: model against transistors, code 16 (5 mV) | 0.17..0.92 mV | met |
| model_vth, own row: the model's untrimmed threshold, code 16, block decks alone (2.30..2.70 V) | 2.564..2.603 V | met |
| logic_bench, logic_reset: failed checks, unknown outputs (0) | 0, 0 | met |
| flow_violations (0); flow_setup_slack, flow_hold_slack (>= 0 ns) | 0; 10.09 ns; 0.166 ns | met |

Outside CI, `make trim-mc` ran vth_fall_mismatch with 48 more samples at
every corner (seeds 1000001..1000048) on the tree before the hold-off and
REF_OK changes of doc/failures.md 67 and 68, which touch neither VREF nor
the threshold's path (the two devices added to the core do move each
sample's draws): 288 of 288 runs within 2.479..2.519 V; it has not been
rerun since. The reference's spread is sigma(VREF) 1.31 % at 27 C over
300 samples (make ref-mc; 5.50 % before doc/failures.md 62).

The two 10 us rows stand on the records that the lock names,
doc/out_of_reach/start_*.md: one attempt at a faster start each, with the
analysis in start_1.md; `signoff run signoff/kudmon.toml --only spec`
reports both unmet and recorded as out of reach. The brown-out's own work
(design review R15) is on the open list too: at code 16, make brownout
releases after VDD returns at every level run (1.4..2.0 V), but at tt with
the trimmed code (12) a dip held at 1.4 V releases RST_N during the dip,
and REF_OK still passes its test again at low supply.

The five planted faults are caught: the hysteresis switch driven by the
inverse of BAD (hysteresis), one unit segment of R_B shorted
(function_tt: VREF falls to 0.77..0.87 V), two unit segments of R_G
shorted (model_vth: the core starts with VREF 142..238 mV low), the trim
search's decision
on the unsynchronised bad (logic_bench), and a missing contact on one of
M_C's four devices in the core's layout (LVS, signoff/ref_core.toml).

signoff/ref_core.toml judges the drawn core alone (`signoff run
signoff/ref_core.toml` in the same `.ci/run`, SIGNOFF PASS): zero DRC
errors in the kit's KLayout deck and in Magic, an LVS match (201 devices),
and the planted missing-contact fault caught by LVS; area 66,404 um^2
(doc/ref_core_layout.png).

The numbers in these tables come from that run (doc/datasheet.md has them
at each corner); a later `make test` prints fresh ones. The design review's
findings, with the runs that cover them, are in doc/design_review.rst; design
failures in doc/failures.md.

## Pins

REF_OK is high only when the reference has its current and the headroom it
needs; after it rises, a hold-off must pass before the deglitch may release
a set reset: 72, 103 and 47 us at tt, ss_cold and ff_hot (block bench
deglitch_ok, schematic), scaled by the reference's own current. A fall of
VDD neither ends the hold-off nor clears a reset that it holds. REF_OK
never asserts reset.

| port | direction | use |
|---|---|---|
| VDD | supply | the monitored rail and the only supply |
| VSS | ground | ground and substrate |
| RST_N | open drain | active-low reset; bench load 100 kohm to VDD and 1 pF |
| TRIM4..TRIM0 | input | trim code 0..31 with bit 4 inverted: all-zero pins select the nominal code 16 |

From VDD = 1.0 V the trim source must present all zeros or its final code, and
must load without RST_N released.

## Commands

    make sim     # the main job: draws the core, then the function bench at tt (about 30 s)
    make test    # all of CI: pytest, the layout, signoff run on each configuration, the open list

`signoff` is a tool that this project needs: the sign-off command installed on
this kind of machine (with ngspice, KLayout, Magic, Netgen and the SKY130 kit
under $PDK_ROOT). Its last line is the verdict, and only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the list in
signoff/pending.

Other targets:

| target | what it does |
|---|---|
| make layout | build/ref_core.gds from layout/ref_core.py (klayout.db) |
| make layout-png | doc/ref_core_layout.png from that GDS |
| make netlists | the divider's netlist and ratio table, and the trim search's LOW_TOP (logic/trim_table_pkg.sv), from cells/divider.py |
| make ref-forced | current into a forced VREF at ss -40 C, 30 mismatch samples (one crossing each) |
| make ref-mc | VREF over 300 mismatch samples at -40, 27 and 105 C, and the trim residual |
| make ref-refok | REF_OK's trip at tt, ss and ff at -40, 27 and 105 C |
| make ref-start | the extracted core alone started on a fixed 2.45 V (escape current, node capacitances, times) at ss -40 C, tt and ff 105 C, and on the 1 ms ramp at ss -40 C |
| make brownout | the whole monitor through brown-outs to 2.0 and 1.5 V and back to 3.3 V at tt, ss_cold and ff_hot (about 8 min at -j 2); BROWNOUT_CORNERS and BROWNOUT_LEVELS choose others |
| make ref-dead, dr-runs, crossings | the design review's other recorded runs |
| make model | the model against the whole monitor at tt (the row model_agreement) |
| make model-records | the model's records: false trips at 2.7 V and the trimmed spread at each corner (runs/model_records.csv) |
| make logic, make flow | the trim search's Icarus benches; its OpenROAD flow (sky130hd) |
| make logic-cosim | the trim search on the transistor monitor at tt through ngspice's d_cosim |
| make plots | the datasheet's plots (doc/plots.py; needs matplotlib, which CI does not install) |
| make logic-png | the trim search's layout picture from the flow's report |

## Layout of the tree

- cells/: one block a file (ref_core, divider, comparator, deglitch, rst_out)
  and the top level kudmon. All are hand-written but cells/divider.spice, which
  cells/divider.py writes with kudmon/divider_ratios.csv and
  logic/trim_table_pkg.sv.
- layout/: ref_core.py draws the reference core from its netlist with
  klayout.db; render.py draws its picture.
- benches/: plain ngspice decks on the whole monitor (function, step, droop,
  droop2, inrange, ramp, startup, idd, threshold, brownout), their measures
  (measure_*.spi), the function deck's run (run_function.spi, which ends it
  once its figures are decided), the shared harness, and the command benches
  trimmed.py (production trim, then the deck at the run's temperature), loop.py
  (ref_core's loop broken at M_C's gate) and model.py (the model's block decks
  in benches/model/, then the whole monitor; with --model-only it stops after
  the block decks, the bench modelvth). benches/blocks/: one-block decks
  for design, run with tools/blocksim.py.
- kudmon/: trim.py (the production trim), model.py (the threshold's error and
  noise model), spice.py (running the decks).
- logic/: trim_search.sv, its LOW_TOP generated from the ratio table
  (trim_table_pkg.sv), its benches (tb/), its flow script (flow.py) and
  the mixed-signal run (cosim/); logic/datasheet.md is the block's own sheet.
- runs/: recorded results of runs too long for CI (model_records.csv).
- tools/: blocksim.py (one block deck at a corner), refruns.py (the reference's
  mismatch runs), ref_start.py (the reference's start, node by node),
  ref_dead.py (the reference held at zero), model_records.py (the model's
  records).
- signoff/: the locked limits (copies), the configurations, the open list.
- doc/: datasheet.md with its plots (plots.py draws them, results.py writes
  its results table from a signoff run), design_review.rst (findings and
  their runs), failures.md, the layout picture.
- tests/: pytest tests; tests/cases/: inputs that the project writes;
  tests/faults/: the planted fault patches.
