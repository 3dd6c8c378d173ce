* droop2: two droops of VDD 3.3 -> 2.3 V (10 ns), 50 ns flat, back to 3.3 V
* (10 ns), starting at 600 us and 601 us, after start-up at 3.3 V (the
* reference takes about 0.35 ms to start at ss -40 C). The second comes while
* the reference still sags from the first, and must find the deglitch's
* timing capacitor cleared. rst_min_v: the lowest RST_N over the 5 us from
* the first droop (100 kohm to VDD and 1 pF follow VDD down; a reset pulls
* RST_N to VSS); measure_droop.spi.
.param code=16
.include $ROOT/benches/harness.spi
vsup sup 0 pwl(0 0 20u {3.3 + 0} 600u {3.3 + 0} 600.01u 2.3 600.06u 2.3 600.07u {3.3 + 0}
+ 601u {3.3 + 0} 601.01u 2.3 601.06u 2.3 601.07u {3.3 + 0})
vtev tev 0 600u
.control
save v(rh) v(rst_n)
tran 1n 605u 0 20n
.endc
.include $ROOT/benches/measure_droop.spi
.end
