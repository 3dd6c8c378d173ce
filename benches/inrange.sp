* inrange: 3.6 -> 2.7 V step inside the operating range
* Edge at 600 us, after start-up; 2.7 V held 30 us. No reset expected.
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
