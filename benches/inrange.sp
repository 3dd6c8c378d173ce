* inrange: 3.6 -> 2.7 V step inside the operating range
* Edge at 1 ms, after start-up (about 0.6 ms at ss -40 C); 2.7 V held 30 us. No reset expected.
.param code=16
.include $ROOT/benches/harness.spi
vsup sup 0 pwl(0 0 20u {3.6 + 0} 1000u {3.6 + 0} 1000.01u 2.7 1030u 2.7)
vtev tev 0 1000u
vtend tend 0 1030u
.control
save v(rh) v(rst_n)
tran 1n 1030u 0 20n
.endc
.include $ROOT/benches/measure_inrange.spi
.end
