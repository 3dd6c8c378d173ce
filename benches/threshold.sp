* threshold: falling threshold at one code
* Held at 3.1 V (above any reading's rising threshold) to 1 ms for start-up,
* then down to 2.0 V at 1 mV/us, below the lowest reading trimmed (2.27 V).
.param code=16
.include $ROOT/benches/harness.spi
vsup sup 0 pwl(0 0 20u 3.1 1m 3.1 1.7m 2.0)
vtfrom tfrom 0 1m
.control
save v(vdd) v(rh)
tran 100n 1.7m 0 500n
.endc
.include $ROOT/benches/measure_threshold.spi
.end
