* function: slow supply triangle at code 16
* Held at {vdd} to 1 ms for start-up, down to 2.2 V and back over 1.4 ms each.
.param code=16
.include $ROOT/benches/harness.spi
.param tdn={1m + 1.4m}
.param tup={tdn + 1.4m}
vsup sup 0 pwl(0 0 20u {vdd} 1m {vdd} {tdn} 2.2 {tup} {vdd})
vtstop tstop 0 {tup}
vtfrom tfrom 0 1m
.control
save v(vdd) v(rh)
.endc
.include $ROOT/benches/run_function.spi
.include $ROOT/benches/measure_function.spi
.end
