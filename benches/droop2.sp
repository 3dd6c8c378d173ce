* droop2: two 50 ns droops 1 us apart
* 3.3 -> 2.3 V with 10 ns edges at 600 and 601 us. No reset expected.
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
