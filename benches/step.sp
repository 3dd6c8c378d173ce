* step: 3.3 -> 2.3 V supply step
* Edge at 600 us, after start-up; 2.3 V held 30 us.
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
