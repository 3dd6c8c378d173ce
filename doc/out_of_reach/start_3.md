# Start: no bootstrap capacitors

One attempt at starting the reference core in time for the 10 us ramp (rows
ramp_release_10us and startup_10us). The analysis is in start_1.md.

| | |
|---|---|
| change | the bootstrap MIM capacitors removed, with M_C at 50 um and mirror units 2/4 (start_1.md, start_2.md), on a copy of the cell |
| run | block bench benches/blocks/ref_core_ramp.sp at tt (tools/blocksim.py), 10 us ramp |
| figure | VREF 18 mV when VDD first reaches 2.45 V (6.8 us in); the mirror turns on at about 9 us |
| source | doc/failures.md 5 |

Without the bootstrap the gate line has less to slew, and still the core
starts after VDD has passed 2.45 V at tt.

The bootstrap cannot go: the 3.3 -> 2.3 V step needs PC held to the supply
through the edge. Without it PC follows VDD by only 0.74 of the step and VREF
sags 456 mV at tt against a 20 mV budget; bootstraps of PC bought the sag
down to 46..80 mV, and each 0.1 pF on PC adds about 20 us to the ss -40 C
start (doc/failures.md 28). The core keeps 50 fF on PC and a VREF hold
capacitor for that reason.
