* brownout: brown-out and back to 3.3 V
.param code=16
.include $ROOT/benches/harness.spi
* start-up at the corner's supply (about 1 ms at ss -40 C)
.param tdn=1.5m
.param vlow=2.0
* {vlow} for 200 us, 10 us edges
.param tlow={tdn + 10u}
.param tup={tlow + 200u}
.param tback={tup + 10u}
* 1 ms back at 3.3 V: room for a restart of the reference
.param tend={tback + 1m}
vsup sup 0 pwl(0 0 20u {vdd} {tdn} {vdd} {tlow} {vlow} {tup} {vlow} {tback} {3.3 + 0} {tend} {3.3 + 0})
brok rok 0 v='v(xdut.refok) - 0.5*v(vdd)'
vtdn tdn 0 {tdn}
vtup tup 0 {tup}
vtback tback 0 {tback}
vtend tend 0 {tend}
.control
save v(vdd) v(rh) v(rt) v(rok)
let tstop = @vtend[dc]
* at most 50 ns a step, 200 on each edge: with 200 ns steps a 0.5 us
* release at 1.2 V at ss -40 C was the integration
tran 10n $&tstop 0 50n
.endc
.include $ROOT/benches/measure_brownout.spi
.end
