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
| vth_fall | 2.45..2.55 V | 2.5061..2.5171 | 2.495..2.5162 | 2.4959..2.5083 | met |
| vth_fall_mismatch | 2.45..2.55 V | 2.492..2.5116 | 2.4823..2.5181 | 2.4918..2.5173 | met |
| function_tt | 2.3..2.7 V | 2.5833 |  |  | met |
| function | 2.3..2.7 V | 2.5833 | 2.5674 | 2.6045 | met |
| hysteresis | 35..85 mV | 64.934 | 63.01 | 65.358 | met |
| assert_delay | <= 500 ns | 313 | 348 | 232 | met |
| assert_delay_fast | <= 200 ns | 313 | 348 | 232 | missed (stretch) |
| droop_no_reset | >= 2.07 V | 2.8624 | 2.8632 | 2.8478 | met |
| ramp_held | <= 0.1 | 0.023784..0.02749 | 0.026786..0.047291 | 0.022339..0.023457 | met |
| ramp_release_10us | -25..180 mV | 951.28 | 967.68 | 930.06 | missed, open (signoff/pending) |
| ramp_release_1ms | -25..25 mV | 6.709 | 7.136 | 6.198 | met |
| startup_10us | <= 1.0 % | 99.09 | 97.289 | 88.332 | missed, open (signoff/pending) |
| startup_1ms | <= 1.0 % | 0.2792 | 0.29733 | 0.32255 | met |
| ref_loop | <= 0.5 | 0.0022397 | 0.0018671 | 0.0027319 | met |
| idd | <= 15 uA | 10.226 |  |  | met |
| model_agreement | <= 5 mV | 0.6484 | 0.3946 | 0.04668 | met |
| logic_bench | <= 0 | 0 |  |  | met |
| logic_reset | <= 0 | 0 |  |  | met |
| flow_violations | <= 0 | 0 |  |  | met |
| flow_setup_slack | >= 0 ns | 10.086 |  |  | met |
| flow_hold_slack | >= 0 ns | 0.1658 |  |  | met |
| inrange | >= 2.43 V | 2.6991 | 2.7 | 2.6851 | met |
| droop2 | >= 2.07 V | 2.8623 | 2.8632 | 2.8477 | met |
| model_vth | 2.3..2.7 V | 2.5814 | 2.5644 | 2.6033 | met |

Source: signoff run signoff/kudmon.toml inside .ci/run on a clean clone of commit 4b2531d with an empty HOME (spec 1763 s, faults 217 s, 8 cores): reference core extracted from build/ref_core.gds, divider, comparator, deglitch and output stage schematic; model_agreement and model_vth are the model against and beside that circuit; logic and flow rows from Icarus and OpenROAD..
<!-- results: end -->

That run had the earlier trim range, -14.2..+15.1 % of VREF at 0.943 % a
code. The range is now -9.4..+10.1 % at 0.629 % a code (Production trim);
the rows that use the trimmed code (vth_fall, vth_fall_mismatch,
assert_delay, droop_no_reset) have not been rerun through `signoff run` on
it; the rows at code 16 keep that code's ratio, which did not move. What was
rerun on it: logic_bench and logic_reset (0, 0; signoff sim logic,
LOW_TOP 4), the flow (Trim search in logic), and the plots below (make
plots), whose runs give:

| figure, trimmed code, no mismatch | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim code from the 27 C reading | 14 | 15 | 12 |
| vth_fall at -40, -10, 27, 60, 105 C | 2.5021..2.5139 V | 2.4841..2.5060 V | 2.5028..2.5177 V |
| assert_delay, 3.3 -> 2.3 V step | 309 ns | 450 ns | not run |
| droop_no_reset, RST_N min | 2.86 V | not run | not run |

At ss_cold the step's delay depends on the code: the step deck through
`signoff sim` at ss_cold gives 361, 450, 359 and 436 ns at codes 14, 15, 16
and 17. At code 15 BAD rises 14 ns later than at code 16 (TAP's overdrive
against the sagging VREF is about 7 mV smaller) and the deglitch then sets
76 ns later; the earlier plots' 364 ns was at code 16. The nominal ss_cold
part keeps 50 ns of the 500 ns limit.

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
hold-off to pass, 126 us after VDD crosses the threshold; VDD is held at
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
  threshold (a little above it while VREF recovers).
- REF_OK falls: the hold-off restarts when REF_OK rises again, so RST_N
  stays low for about the hold-off's length after VDD is back.

The figure is the time from VDD back at 3.3 V (the end of its rising edge)
to RST_N rising through VDD/2; a negative figure is a release on the edge.
VDD starts at the corner's supply, falls in 10 us to the level of the row,
stays there 200 us and rises to 3.3 V in 10 us; code 16, RST_N into
100 kohm and 1 pF.

| brown-out to | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2.0 V | -3.5 us, REF_OK stays high | -3.9 us, REF_OK stays high | 60.2 us, REF_OK falls |
| 1.5 V | -186.9 us: released 23 us into the 1.5 V level (Not met) | 170.5 us, REF_OK falls | 62.7 us, REF_OK falls |

Source: `make brownout` (benches/brownout.sp through `signoff sim` at tt,
ss_cold and ff_hot, vlow = 2.0 and 1.5 V); reference core extracted from
build/ref_core.gds, divider, comparator, deglitch and output stage
schematic. On the reference core before its start was made faster (doc/failures.md 56), `make brownout BROWNOUT_CORNERS=tt
BROWNOUT_LEVELS=1.3,1.4,1.6,1.7,1.8` gave 108.4 us at 1.3 V and 90.4 us
at 1.8 V (REF_OK falls), and a release during or just after the brown-out
from 1.4 to 1.7 V (Not met); that sweep was not repeated on this core.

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
| vth_fall_mismatch (signoff run, spec check, on 33b87f8; seeds 1..16) | 16 a corner | 2.4981..2.5116 / 2.4920..2.5063 V | 2.5037..2.5181 / 2.4823..2.4973 V | 2.4918..2.5075 / 2.5028..2.5174 V | none of 96 |
| make trim-mc (seeds 1000001..1000048) | 48 a corner | 2.4951..2.5132 / 2.4888..2.5085 V | 2.5028..2.5187 / 2.4794..2.4990 V | 2.4903..2.5068 / 2.5018..2.5189 V | none of 288 |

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

The reference core (layout/ref_core.py, klayout.db), 211.6 x 314.6 um
(66,552 um^2 by signoff's LVS), 199 devices: zero DRC errors in the kit's
KLayout deck and in Magic, LVS match, the missing-contact fault caught
(signoff run signoff/ref_core.toml on commit 33b87f8: SIGNOFF PASS).

## Not met

What the specification asks and this version does not meet, from
signoff/pending, which `make test` prints, and from the recorded brown-out
run (`make brownout`):

| row | figure | reason |
|---|---|---|
| ramp_release_10us | 930..968 mV late, released 80..280 us after the 10 us ramp crosses the rising threshold | out of reach without a start-up circuit: the reference starts on the native's zero-VGS current (doc/out_of_reach/start_*.md; doc/failures.md 5, 28, 42, 55, 56) |
| startup_10us | VREF 88..99 % off when VDD first reaches 2.45 V on the 10 us ramp | the same start |
| assert_delay_fast (stretch) | 232..348 ns against 200 ns | the deglitch's set time (about 130..200 ns) and the comparator's delay |
| reset held from 1.0 V, after a brown-out | on this core, dips held 200 us at 1.4..1.7 V are released 92..99 us (tt) and 114..142 us (ss_cold) after VDD returns, and 66..67 us (ff_hot) (make brownout); no sweep of levels, shapes and mismatch has been run | REF_OK still passes its test again at low supply (about 1.4..1.6 V at -40 C, and at 27 C on tt and ff), and its fall does not set the reset: the brown-out's own work is open (design review R15; doc/failures.md 53, 59) |

All but the brown-out row make the release late, never early: on a
power-up faster than about 1 ms, kudmon keeps RST_N low until its reference
has started and REF_OK's hold-off has passed, about 150 us after the start
of a 10 us ramp at tt and about 350 us at ss -40 C, whatever VDD has
reached by then. The brown-out row is open: the earlier core released
early after dips to 1.4..1.7 V at tt, and this one has been run only at
the levels above; if your supply can sit between 1.4 and 1.7 V, do not
rely on RST_N alone in this version.
