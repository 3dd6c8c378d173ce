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
circuit.

```
          +------------+  VREF (~1.2 V)   +------------+  BAD   +----------+  RST  +---------+
VDD ----->|  ref_core  |----------------->| comparator |------->| deglitch |------>| rst_out |--> RST_N
          | native-NMOS|  IBC (bias)      | PMOS input |   |    | slow set,|       | OD NMOS |
          |  bandgap   |----------------->| two-stage  |   |    | fast     |       | native  |
          |            |  IBD (bias) --------------------------->| clear    |       | hold    |
          +------------+                  +------------+   |    +----------+       +---------+
                          TAP (~1.2 V at trip)   ^         | HYS (= BAD)
          +------------+-------------------------+         |
VDD ----->|  divider   |<------------------------------------+
TRIM4..0->| hi-po taps,|
          | native mux |
          +------------+
```

Ports: `kudmon VDD VSS RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0`. The pins carry
the trim code 0..31 with bit 4 inverted, so all-zero pins select the nominal
code 16 (2.50 V at VREF = 1.2 V). From VDD = 1.0 V the trim source must
present all zeros or its final code, and must load without RST_N released.

## Results now

Every figure below is from the schematic (transistor netlists, no layout), at
the corner named, from `signoff run signoff/kudmon.toml` on this tree (the
benches of signoff/kudmon.toml; step and droop with the code that the
production trim returns for the corner's own 27 C reading). Rows not met are
listed, with their reasons, in signoff/pending, which `make test` prints.

| row (limit) | schematic, tt | other corners (schematic) | state |
|---|---|---|---|
| function_tt: untrimmed falling threshold, code 16 (2.30..2.70 V) | 2.514 V | ss_cold 2.351 V, ff_hot 2.539 V | met |
| hysteresis (35..85 mV) | 64.0 mV | ss_cold 53.5 mV, ff_hot 64.2 mV | met |
| vth_fall: after trim, -40/27/105 C (2.45..2.55 V) | 2.488 / 2.496 / 2.478 V | within 2.45..2.55 V | met |
| vth_fall_mismatch: 16 samples (2.45..2.55 V) | 20 of 96 runs untrimmable | | pending |
| assert_delay: 3.3 -> 2.3 V step (500 ns) | 449.9 ns | ss_cold 657.7 ns, ff_hot 321.2 ns | pending |
| assert_delay_fast (stretch, 200 ns) | 449.9 ns | | missed |
| droop_no_reset: RST_N min (2.07 V) | 2.863 V | met | met |
| ramp_held: RST_N/VDD from 1.0 V (0.1) | 0.103 (10 us), 1.09 (1 ms) | | pending |
| ramp_release_10us (-25..180 mV) | 852 mV | ss_cold 293, ff_hot -294 mV | pending |
| ramp_release_1ms (-25..25 mV) | 8.0 mV | ff_hot 6.1 mV, ss_cold -387 mV | pending |
| startup: VREF within 1 % at 2.45 V | 98 % (10 us), 0.32 % (1 ms) | | pending |
| ref_loop: loop gain (0.5) | 0.0056 | at most 0.0070 | met |
| idd: supply current at 3.3 V (15 uA) | 8.57 uA | (tt only) | met |
| model_agreement (5 mV) | not built | | pending |

The numbers in the table come from the run recorded in the closing note of
this landing; a later run of `make test` prints fresh ones.

## Commands

    make sim     # the main job: the function bench at tt (falling and rising thresholds)
    make test    # all of CI: pytest, signoff run on each configuration in signoff/, the open list

`signoff` is a tool that this project needs: the sign-off command installed on
this kind of machine (with ngspice and the SKY130 kit under $PDK_ROOT). Its last
line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the list in signoff/pending.

Other targets: `make netlists` regenerates the divider and its ratio table
(cells/divider.py); `make ref-dead` and `make dr-runs` are the design review's
recorded runs outside CI (doc/design_review.rst).

## Layout of the tree

- cells/: one block a file (ref_core, divider, comparator, deglitch, rst_out)
  and the top level kudmon. All are hand-written but cells/divider.spice, which
  cells/divider.py writes with kudmon/divider_ratios.csv.
- benches/: plain ngspice decks on the whole monitor (function, step, droop,
  ramp, startup, idd, threshold), their measures (measure_*.spi), the shared
  harness, and the command benches trimmed.py (production trim, then the deck
  at the run's temperature) and loop.py (ref_core's loop broken at M_C's gate).
  benches/blocks/: one-block decks for design, run with tools/blocksim.py.
- kudmon/: trim.py (the production trim), spice.py (running the decks).
- signoff/: the locked limits (a copy), the configuration, the open list.
- doc/: design_review.rst (findings and their runs), failures.md.
- tests/: pytest tests; tests/faults/: the planted fault patch.
