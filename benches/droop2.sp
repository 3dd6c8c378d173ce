* droop2: two 50 ns droops 1 us apart
* 3.3 -> 2.3 V with 10 ns edges at 1000 and 1001 us. No reset expected.
.param code=16
.include $ROOT/benches/harness.spi
vsup sup 0 pwl(0 0 20u {3.3 + 0} 1000u {3.3 + 0} 1000.01u 2.3 1000.06u 2.3 1000.07u {3.3 + 0}
+ 1001u {3.3 + 0} 1001.01u 2.3 1001.06u 2.3 1001.07u {3.3 + 0})
vtev tev 0 1000u
.control
save v(rh) v(rst_n)
tran 1n 1005u 0 20n
.endc
.include $ROOT/benches/measure_droop.spi
.end
