* idd: supply current of the monitor at 3.3 V with reset released: VDD 0 -> 3.3 V
* in 10 us; the mean current into the VDD pin (the pull-up's current excluded)
* over 190..200 us, printed only when RST_N is released then (measure_idd.spi).
.param code=16
.include $ROOT/benches/harness.spi
vsup sup 0 pwl(0 0 10u {3.3 + 0} 200u {3.3 + 0})
vtend tend 0 200u
.control
save i(vam) v(rh)
tran 50n 200u 0 200n
.endc
.include $ROOT/benches/measure_idd.spi
.end
