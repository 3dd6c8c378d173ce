# Trim search

trim_search finds kudmon's 5-bit trim code on the tester: you hold VDD half
a code step below the trim's aim (2.51 V at 27 C, kudmon/trim.py), and it
searches for the smallest code whose falling threshold lies above VDD. That
is the code that kudmon/trim.py returns, except where the part sits at a
boundary between two codes, where it may return the neighbour: the search
decides against the fixed tester level, trim.py against the midpoint between
neighbouring thresholds. It reads the comparator's
decision BAD and drives the TRIM pins. It is synthesisable SystemVerilog
(logic/trim_search.sv) for sky130hd.

## Ports

| port | direction | use |
|---|---|---|
| clk | input | tester clock (the flow is closed at 20 ns) |
| rst_n | input | active-low reset: asserts at once, releases on a clock |
| start | input | a rising edge starts a search; held high, it holds the first trial at code 0 |
| bad | input | BAD from the monitor, asynchronous: two-flop synchroniser inside |
| settle[SW-1:0] | input | clocks the analog path gets after each code change (SW = 12) |
| code[4:0] | output | code applied now; after done, the answer |
| pins[4:0] | output | TRIM4..TRIM0 levels: code XOR 10000 (pins 00000 = code 16) |
| done | output | high when the search has ended; the code holds until the next start |

In reset the code is 16 (pins 00000) and done is low.

## How you run a search

1. Release rst_n and set settle so that settle clock periods cover the
   divider's and the comparator's response to a code change.
2. Raise start. The block applies code 0, the lowest threshold.
3. While start is high, bring VDD to the test level, 2.5022 V (half the
   code-16 step below the aim), from above the rising threshold (3.1 V serves).
   This leaves BAD at 0 whatever the part.
4. Drop start. The search runs; wait for done.
5. Read code (or leave pins on TRIM4..TRIM0): that is the trim code.

Each trial takes settle + 2 clocks: bad is used as it stood settle clocks
after the code changed (the two further clocks are the synchroniser's).

| phase | codes | when it ends the search |
|---|---|---|
| lowest codes, upward | 0 .. LOW_TOP (0, 1, 2, 3, 4 today) | the first with BAD = 1 is the answer |
| successive approximation, 5 trials | a safe code 0, then (result OR bit) - 1 | after the fifth trial |

Every trial starts from BAD = 0: the hysteresis switch follows BAD, so a
trial judged after a BAD = 1 would see a tap 2.35 % lower. Code 0 clears BAD
between approximation trials only if VDD lies above code 0's rising
threshold. A part whose answer is a holds VDD at or above code a - 1's
falling threshold, so code 0 surely clears its BAD when r_fall(a - 1) <=
r_rise(0); the answers where that fails are tried first, in order, and
LOW_TOP is the highest of them. A search lasts (k + 1)(settle + 2) clocks for
an answer k of 0..LOW_TOP and (LOW_TOP + 11)(settle + 2) clocks otherwise.
If every code's threshold lies above VDD the answer is 0; if none does, 31.

## LOW_TOP from the divider

cells/divider.py computes LOW_TOP from the ratio table it writes
(kudmon.trim.low_top) and types it into logic/trim_table_pkg.sv, which the
block, its benches, the flow and the co-simulation read. The bench fails if
the package does not hold the table's value. With today's table (trim range
-9.4..+10.1 % of VREF, 4 units of 1325 a code, 0.629 % a step):

| quantity | value |
|---|---|
| r_rise(0) = 672/1297 | 0.518119 |
| r_fall(3) = 688/1325 | 0.519245: above r_rise(0), answer 4 needs the upward phase |
| r_fall(4) = 684/1325 | 0.516226: below, answer 5 can pass through code 0 |
| code 0's hysteresis | 1.93 %, 3.37 steps |
| LOW_TOP | 4 |

A narrower trim range with the same 5-bit code makes the steps smaller and
LOW_TOP larger: the earlier range, -14.2..+15.1 % at 0.943 % a step, had
2.13 steps and LOW_TOP = 3; a copy of the divider at +8.4..-7.9 % gave 4.1
steps and LOW_TOP = 5 (doc/design_review.rst, N9).

## Results

| check | how | result |
|---|---|---|
| search against kudmon/trim.py | logic/tb/tb_trim_search.sv, 312 cases from logic/tb/make_cases.py | failures = 0 (LOW_TOP 4) |
| reset | logic/tb/tb_reset.sv, outputs at every clock from reset on | unknown_outputs = 0 |
| routing DRC, antenna, flow's slew/cap/fanout/timing counts | logic/flow.py, stock OpenROAD flow, sky130hd | violations = 0 |
| setup slack, 20 ns clock, 5 % derate | OpenSTA, ss 100 C 1.60 V / ff -40 C 1.95 V | 10.09 ns / 14.16 ns |
| hold slack, 5 % derate | same | 1.04 ns / 0.17 ns |
| area | die / standard cells | 8,173 um^2 / 3,222 um^2 |
| on the transistor monitor, tt | logic/cosim/run_cosim.py: Icarus in ngspice (d_cosim), schematic blocks | code 13, falling threshold 2.4990 V (-0.04 %); trim.py from the code-16 reading 2.5469 V: 14 |

The benches ran through `signoff sim signoff/kudmon.toml logic`, the flow
through `make flow` and the co-simulation through `make logic-cosim`, all on
the table of -9.4..+10.1 %. The same bench with LOW_TOP held at 3 gives 3
failures on this table.

The bench's cases put the aim at code c + 0.05 and c + 0.95 for every code
(with VREF + Vos offsets of -5, 0 and +5 mV) and must match trim.py exactly;
at trim.py's own midpoints c + 0.5, where VDD sits on a code's threshold
with BAD toggling around the sample (both orders), and where VDD lies 0.05
of a step above a code's threshold (the lowest VDD for its answer, which
code 0 must still clear), one code either way is allowed, and each answer
must also match a reference search that takes bad as it stood two clocks
before the sample. Four cases outside the trim range check the ends.

In the co-simulation BAD settled within 0.33 us of each code change; it ran
with 32 us per trial. The search and trim.py differ there by one code: at
code 13, TAP sat 2.0 mV under VREF at the tester's 2.5022 V (a copy of the
deck that also saves TAP, VREF and BAD), so the search kept 13, while the
threshold deck reads code 13 at 2.4990 V on its falling ramp. VREF sits
about 1.5 mV lower on that ramp than at DC (doc/design_review.rst, M2), so
the reading, and the thresholds that trim.py predicts from it, lie about
3 mV below those that the search meets at DC: a fifth of the 15.7 mV step
(an eighth of the earlier 23.6 mV). At DC, code 13's threshold lies on
the tester's level, the case where the bench allows either neighbour.

![trim_search routed, sky130hd](trim_search_layout.png)

## Files and commands

| file | what |
|---|---|
| trim_search.sv | the block |
| trim_table_pkg.sv | LOW_TOP, generated by cells/divider.py from kudmon/divider_ratios.csv |
| tb/make_cases.py, tb/cases.txt | the bench's table (ratios, VDD, cases), typed from kudmon.model and kudmon.trim |
| tb/tb_trim_search.sv, tb/tb_reset.sv | the benches |
| run_bench.py | both benches in Icarus; prints failures and unknown_outputs |
| flow.py, flow/trim_search.sdc | the flow and its constraints; prints violations and slacks |
| cosim/ | the mixed-signal run on the transistor monitor |

    python3 logic/run_bench.py          # about 1 s, run folder build/logic/
    python3 logic/flow.py               # about 2 min on 2 cores, run folder build/flow/
    python3 logic/cosim/run_cosim.py    # about 50 s at tt
    python3 cells/divider.py            # after the divider changes: its table and trim_table_pkg.sv
    python3 logic/tb/make_cases.py      # after the divider's ratio table changes
