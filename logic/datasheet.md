# Trim search

trim_search finds kudmon's 5-bit trim code on the tester: you hold VDD half
a code step below the trim's aim (2.51 V at 27 C, kudmon/trim.py), and it
searches for the smallest code whose falling threshold lies above VDD, which
is the code whose threshold is nearest the aim. It reads the comparator's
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
3. While start is high, bring VDD to the test level, 2.4983 V (half the
   code-16 step below the aim), from above the rising threshold (3.1 V serves).
   This leaves BAD at 0 whatever the part.
4. Drop start. The search runs; wait for done.
5. Read code (or leave pins on TRIM4..TRIM0): that is the trim code.

Each trial takes settle + 2 clocks: bad is used as it stood settle clocks
after the code changed (the two further clocks are the synchroniser's).

| phase | codes | when it ends the search |
|---|---|---|
| lowest codes, upward | 0 .. LOW_TOP (0, 1, 2, 3 today) | the first with BAD = 1 is the answer |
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
the package does not hold the table's value. With today's table:

| quantity | value |
|---|---|
| r_rise(0) = 704/1297 | 0.542791 |
| r_fall(2) = 720/1325 | 0.543396: above r_rise(0), answer 3 needs the upward phase |
| r_fall(3) = 714/1325 | 0.538868: below, answer 4 can pass through code 0 |
| code 0's hysteresis | 1.78 %, 2.13 steps |
| LOW_TOP | 3 |

A narrower trim range with the same 5-bit code makes the steps smaller and
LOW_TOP larger: about 3.4 steps and LOW_TOP = 4 at +-10 %, 4.1 steps and
LOW_TOP = 5 at +-8 %.

## Results

| check | how | result |
|---|---|---|
| search against kudmon/trim.py | logic/tb/tb_trim_search.sv, 312 cases from logic/tb/make_cases.py | failures = 0 |
| reset | logic/tb/tb_reset.sv, outputs at every clock from reset on | unknown_outputs = 0 |
| routing DRC, antenna, flow's slew/cap/fanout/timing counts | logic/flow.py, stock OpenROAD flow, sky130hd | violations = 0 |
| setup slack, 20 ns clock, 5 % derate | OpenSTA, ss 100 C 1.60 V / ff -40 C 1.95 V | 10.00 ns / 14.11 ns |
| hold slack, 5 % derate | same | 0.97 ns / 0.16 ns |
| area | die / standard cells | 8,212 um^2 / 3,287 um^2 |
| on the transistor monitor, tt | logic/cosim/run_cosim.py: Icarus in ngspice (d_cosim), schematic blocks | code 15, falling threshold 2.5045 V (+0.18 %); trim.py from the code-16 reading 2.5273 V: 15 |

The bench's cases put the aim at code c + 0.05 and c + 0.95 for every code
(with VREF + Vos offsets of -5, 0 and +5 mV) and must match trim.py exactly;
at trim.py's own midpoints c + 0.5, where VDD sits on a code's threshold
with BAD toggling around the sample (both orders), and where VDD lies 0.05
of a step above a code's threshold (the lowest VDD for its answer, which
code 0 must still clear), one code either way is allowed, and each answer
must also match a reference search that takes bad as it stood two clocks
before the sample. Four cases outside the trim range check the ends. In the co-simulation BAD settled within 0.16 us of each code
change with a 9.8 mV overdrive at TAP; it ran with 32 us per trial.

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
