* step: 3.3 -> 2.3 V supply step
* Edge at 1 ms, after start-up (about 0.6 ms at ss -40 C); 2.3 V held 30 us.
.param code=16
.include $ROOT/benches/harness.spi
vsup sup 0 pwl(0 0 20u {3.3 + 0} 1000u {3.3 + 0} 1000.01u 2.3 1030u 2.3)
vtev tev 0 1000u
vtend tend 0 1030u
.control
save v(rh) v(rt)
tran 1n 1030u 0 20n
.endc
.include $ROOT/benches/measure_step.spi
.end
