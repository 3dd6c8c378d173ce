* inrange: the whole monitor, VDD 3.6 -> 2.7 V with a 10 ns edge at 600 us,
* after start-up at 3.6 V (the reference takes about 0.35 ms to start at
* ss -40 C), then held at 2.7 V for 30 us: a step inside the operating range,
* which must not reset the chip although it sags the reference's current.
* rst_min_v: the lowest RST_N from the edge to the end (100 kohm to VDD and
* 1 pF follow VDD down; a reset pulls RST_N to VSS); measure_inrange.spi.
.param code=16
.include $ROOT/benches/harness.spi
vsup sup 0 pwl(0 0 20u {3.6 + 0} 600u {3.6 + 0} 600.01u 2.7 630u 2.7)
vtev tev 0 600u
vtend tend 0 630u
.control
save v(rh) v(rst_n)
tran 1n 630u 0 20n
.endc
.include $ROOT/benches/measure_inrange.spi
.end
