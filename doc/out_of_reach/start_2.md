# Start: smaller mirror units

One attempt at starting the reference core in time for the 10 us ramp (rows
ramp_release_10us and startup_10us). The analysis is in start_1.md.

| | |
|---|---|
| change | the PMOS mirror units shrunk from W/L 4/8 to 2/4, with M_C at 50 um (start_1.md), on a copy of the cell |
| run | block bench benches/blocks/ref_core_ramp.sp at tt (tools/blocksim.py), 10 us ramp |
| figure | VREF still 4 mV when VDD first reaches 2.45 V (6.8 us in) |
| source | doc/failures.md 5 |

A quarter of the gate area leaves the start where the wider M_C put it: at
tt the core still starts after VDD has passed 2.45 V.

The same lever, run the other way, shows what it costs. Mirror units at four
times the area halved VREF's spread with mismatch (8.3 to 4.2 %, make
ref-mc, tt) and took the ss -40 C start on a fast ramp from about 400 to
615 us (doc/failures.md 42). The units stand at 4/8 for matching, and the
spread is still over its budget (signoff/pending, vth_fall_mismatch), so
you have no gate area to give back to the start.
