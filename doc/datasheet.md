# kudmon datasheet

kudmon is a trimmed power-on-reset and brown-out monitor for a 3.3 V rail, on
SKY130 5 V devices. It holds its open-drain output RST_N low from VDD = 1.0 V
up, releases it when VDD rises through the rising threshold, and pulls it low
within 500 ns of VDD falling through 2.50 V (+-2 % after a one-point trim at
27 C). A 50 ns droop to 2.3 V does not reset it. Its reference is a
start-up-free native-NMOS bandgap with no start-up circuit.

## Pins

| pin | type | use |
|---|---|---|
| VDD | supply | the monitored rail and the only supply |
| VSS | ground | ground and substrate |
| RST_N | open drain, active low | pull it up to VDD (100 kohm and 1 pF in the benches) |
| TRIM4..TRIM0 | static CMOS inputs, VDD domain | the trim code with bit 4 inverted: pins = code XOR 10000b |

All-zero pins select the nominal code 16. From VDD = 1.0 V your trim source
(OTP or fuses) must present all zeros or its final code, and it must load
without RST_N released: kudmon holds RST_N low until the threshold, so a
source that waits for the reset to end never loads. Drive the pins through
no more than 10 kohm.

## Operating conditions

| parameter | range |
|---|---|
| VDD, operating | 2.7 to 3.6 V |
| VDD, reset held valid | from 1.0 V |
| temperature | -40 to 105 C |
| RST_N pull-up | 100 kohm to VDD (the load of every bench) |

## Results

Corners: tt (tt, 3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, high R and C),
ff_hot (ff, 3.6 V, 105 C, low R and C). Rows with a supply of their own
(droop, step, ramp, inrange, droop2) set it as the row says. The reference
core is simulated from its extracted layout; the divider, comparator,
deglitch and output stage from their schematics; model_agreement compares
the model (kudmon/model.py) with that circuit; the logic and flow rows come
from Icarus and OpenROAD. Each cell spans the row's runs at that corner
(temperatures, ramps, mismatch samples).

<!-- results: written by doc/results.py; do not edit by hand -->
| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| vth_fall | 2.45..2.55 V | 2.5061..2.5171 | 2.4974..2.5163 | 2.4965..2.5083 | met |
| vth_fall_mismatch | 2.45..2.55 V | 2.4912..2.5092 | 2.4842..2.5183 | 2.4907..2.5154 | met |
| function_tt | 2.3..2.7 V | 2.5831 |  |  | met |
| function | 2.3..2.7 V | 2.5831 | 2.5673 | 2.6045 | met |
| hysteresis | 35..85 mV | 65.199 | 63.072 | 65.116 | met |
| assert_delay | <= 500 ns | 329.69 | 450.52 | 248.26 | met |
| assert_delay_fast | <= 200 ns | 329.69 | 450.52 | 248.26 | missed (stretch) |
| droop_no_reset | >= 2.07 V | 2.8624 | 2.8636 | 2.8482 | met |
| ramp_held | <= 0.1 | 0.023784..0.028317 | 0.026775..0.047291 | 0.022342..0.023485 | met |
| ramp_release_10us | -25..180 mV | 951.28 | 967.68 | 930.07 | missed, open (signoff/pending) |
| ramp_release_1ms | -25..25 mV | 6.719 | 7.145 | 6.208 | met |
| startup_10us | <= 1.0 % | 99.087 | 97.291 | 88.293 | missed, open (signoff/pending) |
| startup_1ms | <= 1.0 % | 0.28009 | 0.29789 | 0.25577 | met |
| ref_loop | <= 0.5 | 0.0022398 | 0.0018671 | 0.0027319 | met |
| idd | <= 15 uA | 10.256 |  |  | met |
| model_agreement | <= 5 mV | 0.3772 | 0.9184 | 0.1651 | met |
| logic_bench | <= 0 | 0 |  |  | met |
| logic_reset | <= 0 | 0 |  |  | met |
| flow_violations | <= 0 | 0 |  |  | met |
| flow_setup_slack | >= 0 ns | 10.086 |  |  | met |
| flow_hold_slack | >= 0 ns | 0.1658 |  |  | met |
| inrange | >= 2.43 V | 2.6991 | 2.7 | 2.6851 | met |
| droop2 | >= 2.07 V | 2.8624 | 2.8632 | 2.8477 | met |
| holdoff_held | <= 0.1 | 0.0053559 | 0.0042139 | 0.0067082 | met |
| ramp_release_1ms_hot | -25..25 mV | 6.857 | 7.492 |  | met |
| model_vth | 2.3..2.7 V | 2.5814 | 2.5644 | 2.6033 | met |

Source: signoff run signoff/kudmon.toml inside .ci/run on a clean clone of commit 8106016 with an empty HOME (spec 2683 s, faults 666 s, 8 cores, nothing else running): reference core extracted from build/ref_core.gds, divider, comparator, deglitch and output stage schematic; model_agreement and model_vth are the model against and beside that circuit; logic and flow rows from Icarus and OpenROAD.
<!-- results: end -->

The rows that use the trimmed code (vth_fall, vth_fall_mismatch,
assert_delay, droop_no_reset, holdoff_held, ramp_release_1ms_hot) run with
the code that the production trim returns for the corner's own 27 C reading
(benches/trimmed.py): 12, 13 and 10 at tt, ss_cold and ff_hot without
mismatch. The assertion delay at ss_cold depends a little on the code: the
step deck through `signoff sim` at ss_cold gives 456, 451, 445, 441, 436
and 432 ns at codes 12 to 17 (reference core extracted, other blocks
schematic). If you budget the reset's latency, count on up to 475 ns at
ss_cold: the slowest code leaves 44 ns of the 500 ns limit, and with
mismatch 16 samples give 398..471 ns (the step bench through `signoff sim`
at ss_cold, 16 samples, each at its own trimmed code, 7 to 18).

## Main curves

Each plot is drawn by doc/plots.py (`make plots`) from runs that it makes
under build/plots: the reference core extracted from its layout, the other
blocks schematic. The captions under the plots say which run.

![threshold after trim against temperature](vth_trim.png)

The falling threshold after the production trim, at -40, -10, 27, 60 and
105 C, at each corner, without mismatch (the trim bench through `signoff
sim`). The spread that mismatch adds is in the results table
(vth_fall_mismatch) and in the model's records below.

![power-up ramps](ramps.png)

VDD and RST_N on the 0 to 3.6 V ramps in 10 us and 1 ms at tt (the ramp
bench). RST_N stays low from 1.0 V; on the 1 ms ramp it is released 6.7 mV
above the static rising threshold (1.9 us after VDD crosses it). On the
10 us ramp the release waits for the reference to start and REF_OK's
hold-off to pass, 94 us after VDD crosses the threshold; VDD is held at
3.6 V meanwhile (make plots, build/plots/ramp_tt).

![step and droop](step_droop.png)

The 3.3 to 2.3 V step (tt and ss_cold) and the 50 ns droop to 2.3 V (tt),
each at the code that the production trim gives for the corner's 27 C
reading.

![trim codes](trim_codes.png)

The falling threshold of every code for the tt part's 27 C reading, the code
that the trim picks, and 2.50 V +- 2 %.

### The model's records

kudmon/model.py computes the threshold from block simulations at each
corner; the row model_agreement holds it within 5 mV of the whole monitor.
Records too long for CI use it (`make model-records`, runs/model_records.csv,
with the trim's 2.51 V aim; model estimates from block runs on the
schematic, 40 reference samples, 24 comparator copies and 16 divider copies
with mismatch, noise from .noise at 2.7 V; on the trim range of
-9.4..+10.1 % and the reference core of doc/failures.md 62, which puts the
nominal part at code 11, 12 and 10 at tt, ss_cold and ff_hot):

| corner | T | sigma after trim | 3.5 sigma | drift from 27 C | false trips a year (log10) | margin at 2.7 V |
|---|---|---|---|---|---|---|
| tt | -40 C | 5.6 mV | 19.6 mV | -4.8 mV | | |
| tt | 105 C | 5.6 mV | 19.6 mV | -10.2 mV | | |
| tt | 27 C | | | | -26657 | 74.3 mV, 350 sigma |
| ss_cold | -40 C | 5.7 mV | 19.8 mV | +0.1 mV | -37000 | 73.8 mV, 413 sigma |
| ss_cold | 105 C | 5.7 mV | 19.8 mV | -17.7 mV | | |
| ff_hot | -40 C | 5.5 mV | 19.4 mV | -11.2 mV | | |
| ff_hot | 105 C | 5.6 mV | 19.5 mV | +0.4 mV | -19555 | 74.7 mV, 300 sigma |

The false-trip rate is an estimate from .noise (ngspice has no periodic
noise analysis and its devices are silent in transient): the noise at TAP
and VREF, averaged over the deglitch's shortest filter time (126..205 ns),
against the margin at 2.7 V with the threshold at 2.55 V, by Rice's rate.
The high-poly resistors do make noise in .noise: TAP reads 68 nV/rtHz at
tt, code 16, the 4kT R of the string's 275 kohm and the mux's 15 kohm. No
nfet_g5v0d10v5 sits fully on in series with TAP at 2.7 V (the hysteresis
switch is off, the mux is native); the ones that couple to TAP through the
code MIMs, and at ss -40 C the native mux, read negative, as this kit gives
fully-on devices, and are replaced by a stated bound (doc/failures.md 50).
The sigma after trim is mostly the code step's rounding (4.5 mV; 6.8 mV
on the earlier range) and the divider's ratio mismatch (about 3.3 mV); the
reference's PTAT residual after the 27 C trim is now about 1 mV at the
threshold (0.4..0.6 mV of VREF; about 7 mV on the earlier core, whose
records read 9.7..10.5 mV); the drift column is the nominal part's, which
the trim's 2.51 V aim centres.

## Release after a brown-out

A brown-out pulls RST_N low as any fall through the threshold does. How
long RST_N stays low once VDD is back depends on whether the dip took
REF_OK down:

- REF_OK stays high: RST_N is released on the way up, near the rising
  threshold, or later while VREF recovers (93 us after VDD is back from
  1.7 V at ss_cold).
- REF_OK falls: the hold-off restarts when REF_OK rises again, so RST_N
  stays low for about the hold-off's length after VDD is back.

The figure is the time from VDD back at 3.3 V (the end of its rising edge)
to RST_N rising through VDD/2; a negative figure is a release on the edge.
VDD starts at the corner's supply, falls in 10 us to the level of the row,
stays there 200 us and rises to 3.3 V in 10 us; code 16, RST_N into
100 kohm and 1 pF.

| brown-out to | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2.0 V | -3.7 us, REF_OK stays high | -3.9 us, REF_OK stays high | -3.5 us, REF_OK stays high |
| 1.7 V | 66.9 us, REF_OK falls | 92.6 us, REF_OK stays high | 39.4 us, REF_OK falls |
| 1.6 V | 67.3 us, REF_OK falls | 93.3 us, REF_OK falls | 39.8 us, REF_OK falls |
| 1.5 V | 67.5 us, REF_OK falls | 112.8 us, REF_OK falls | 40.2 us, REF_OK falls |
| 1.4 V | 74.4 us, REF_OK falls | 120.8 us, REF_OK falls | 40.5 us, REF_OK falls |

Source: `make brownout` with BROWNOUT_LEVELS=1.4,1.5,1.6,1.7,2.0
(benches/brownout.sp through `signoff sim` at tt, ss_cold and ff_hot);
reference core extracted from build/ref_core.gds, divider, comparator,
deglitch and output stage schematic. A release at -3.5..-3.9 us comes 6 us
into the 10 us rising edge, above the rising threshold.

These are at code 16. At the code that the production trim gives the
nominal tt part (12), the same deck at tt releases RST_N during a dip to
1.4 V, 18 us into the level, while VDD is still at 1.4 V (Not met); dips to
1.5, 1.6 and 1.7 V release 67.0..67.5 us after VDD is back, REF_OK falling.

## Production trim

You trim each part once, at 27 C:

1. With the pins at all zeros (code 16), bring VDD down slowly (1.5 mV/us
   or slower) from 3.1 V and read VDD where RST_N falls: the reading V_read.
2. Run `python3 -m kudmon.trim V_read`. It prints the code c whose
   threshold V_read x r(16) / r(c) is nearest the aim, 2.51 V, and the pin
   levels. A reading outside about 2.27..2.77 V is refused: the part lies
   outside the trim range.
3. Program the pins (bit 4 inverted).

The trim range, from the divider's ratio table (kudmon/divider_ratios.csv,
which cells/divider.py writes with the netlist):

| quantity | value |
|---|---|
| codes | 0..31, 4 of the string's 1325 units a code |
| code step | 0.629 % of VREF: 15.7 mV at the 2.50 V threshold |
| reference that a code brings to 2.50 V | code 0: 10.1 % above nominal; code 31: 9.4 % below |
| falling threshold at VREF = 1.2 V | code 0: 2.271 V; code 16: 2.500 V; code 31: 2.760 V |
| readings that trim (aim 2.51 V) | about 2.27..2.77 V |
| hysteresis of a trimmed part | code 0: 47.5..48.4 mV; code 16: 57.9..58.9 mV; code 31: 69.9..71.1 mV |

The hysteresis row is the divider's alone: TAP's step when HYS rises, over
r_rise, at tt, ss_cold and ff_hot (block bench divider_hys). The range is
sized for the reference's spread: sigma(VREF) 1.31 % at 27 C over 300
mismatch samples (make ref-mc, schematic core; VREF 1.200..1.287 V), so
the range holds the corners and about 4 sigma either way.

The aim lies 10 mV above 2.50 V on purpose. The threshold drifts from 27 C
with the reference's curvature: -17.7..+0.4 mV at 105 C and -11.2..+0.1
mV at -40 C over the corners (model records, runs/model_records.csv, on the
current core), so a 27 C aim 10 mV high centres the drift. What the trim
leaves is that drift, the mismatch part of it (a PTAT-shaped residual:
0.42 and 0.46 mV of VREF, one sigma, at -40 and 105 C, make ref-mc), and
the rounding to a code step (0.63 %, about 16 mV).

With mismatch, the threshold after this trim (the trim bench, reference
core extracted, other blocks schematic, each sample trimmed from its own
27 C reading):

| run | samples | tt -40 / 105 C | ss_cold -40 / 105 C | ff_hot -40 / 105 C | outside 2.45..2.55 V |
|---|---|---|---|---|---|
| vth_fall_mismatch (signoff run inside .ci/run on b4e8def; seeds 1..16) | 16 a corner | 2.4982..2.5092 / 2.4912..2.5035 V | 2.5029..2.5183 / 2.4842..2.4990 V | 2.4908..2.5052 / 2.5013..2.5154 V | none of 96 |
| make trim-mc (seeds 1000001..1000048; the tree before doc/failures.md 67, 68) | 48 a corner | 2.4951..2.5132 / 2.4888..2.5085 V | 2.5028..2.5187 / 2.4794..2.4990 V | 2.4903..2.5068 / 2.5018..2.5189 V | none of 288 |

## Trim search in logic

If your tester has no fast VDD reading, logic/trim_search.sv finds the code
from the comparator's decision BAD. It finds the same code as kudmon/trim.py
except at a boundary between two codes, where it may return the neighbour:
it decides against the fixed tester level, trim.py against the midpoint
between neighbouring thresholds. You hold VDD at 2.5022 V, half a
code step below the aim, and it searches for the smallest code whose
threshold lies above VDD. Every trial starts from BAD = 0, so that each
decision is a falling threshold. logic/datasheet.md has its ports, the
sequence and its results:

| check | run | result |
|---|---|---|
| search against kudmon/trim.py, 312 cases, LOW_TOP 4 | Icarus bench (signoff sim logic) | 0 failures |
| reset test | Icarus bench (signoff sim logic) | 0 unknown outputs |
| routed on sky130hd, 20 ns clock, 5 % derate | stock OpenROAD flow (make flow) | 0 violations; setup slack 10.09 ns, hold slack 0.166 ns (worst of ss 100 C 1.60 V and ff -40 C 1.95 V) |
| on the transistor monitor, tt | make logic-cosim (d_cosim, schematic blocks) | code 13, threshold 2.4990 V (-0.04 % of 2.50 V); trim.py gives 14 from the same part's reading (logic/datasheet.md says why) |

## Layout

![ref_core layout](ref_core_layout.png)

The reference core (layout/ref_core.py, klayout.db), 211.6 x 313.9 um
(66,404 um^2 by signoff's LVS), 201 devices: zero DRC errors in the kit's
KLayout deck and in Magic, LVS match, the missing-contact fault caught
(signoff run signoff/ref_core.toml inside .ci/run on b4e8def: SIGNOFF
PASS).

## Not met

What the specification asks and this version does not meet, from
signoff/pending, which `make test` prints, and from the recorded brown-out
run (`make brownout`):

| row | figure | reason |
|---|---|---|
| ramp_release_10us | 930..968 mV late, released 50..248 us after the 10 us ramp crosses the rising threshold | out of reach without a start-up circuit: the reference starts on the native's zero-VGS current (doc/out_of_reach/start_*.md; doc/failures.md 5, 28, 42, 55, 56) |
| startup_10us | VREF 88..99 % off when VDD first reaches 2.45 V on the 10 us ramp | the same start |
| assert_delay_fast (stretch) | 248..451 ns against 200 ns (signoff run); at ss_cold 432..456 ns over codes 12..17 (step deck, signoff sim) | the deglitch's set time (about 130..200 ns) and the comparator's delay |
| reset held from 1.0 V, after a brown-out | at tt with the trimmed code (12), a dip held 200 us at 1.4 V releases RST_N during the dip, 18 us into the level; at code 16 (make brownout) dips held 200 us at 1.4..1.7 V release 67..74 us (tt), 93..121 us (ss_cold) and 39..41 us (ff_hot) after VDD returns; no sweep of levels, shapes, codes and mismatch has been run | REF_OK still passes its test again at low supply (about 1.4..1.6 V at -40 C, and at 27 C on tt and ff), and its fall does not set the reset: the brown-out's own work is open (design review R15; doc/failures.md 53, 59) |

All but the brown-out row make the release late, never early: on a
power-up faster than about 1 ms, kudmon keeps RST_N low until its reference
has started and REF_OK's hold-off has passed, about 100 us after the start
of a 10 us ramp at tt and about 260 us at ss -40 C (signoff run), whatever VDD has
reached by then. The brown-out row is open: at tt, trimmed, a dip to
1.4 V releases RST_N while VDD is still at 1.4 V, and only the levels
above have been run; if your supply can sit between 1.4 and 1.7 V, do not
rely on RST_N alone in this version.
