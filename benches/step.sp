* step: the whole monitor, VDD 3.3 -> 2.3 V with a 10 ns edge at 600 us, after
* start-up at 3.3 V (the reference takes about 0.35 ms to start at ss -40 C),
* then held at 2.3 V for 30 us.
* assert_ns: from the start of the edge to RST_N below 0.1 x VDD; no figure if
* RST_N rises above 0.1 x VDD again before the end (measures in measure_step.spi).
.param code=16
.include $ROOT/benches/harness.spi
vsup sup 0 pwl(0 0 20u {3.3 + 0} 600u {3.3 + 0} 600.01u 2.3 630u 2.3)
vtev tev 0 600u
vtend tend 0 630u
.control
save v(rh) v(rt)
tran 1n 630u 0 20n
.endc
.include $ROOT/benches/measure_step.spi
.end
