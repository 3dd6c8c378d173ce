* holdoff: a supply event inside the power-up hold-off
.param code=16
.include $ROOT/benches/harness.spi
* 0 -> 3.3 V in 10 us; at tev a fall to 2.3 V (10 ns edge) held tdur, then
* back to 3.3 V; tev past tend runs the plain power-up
.param tev=1
.param tdur=50n
.param twin=1
.param tend=400u
vsup sup 0 pwl(0 0 10u {3.3 + 0} {tev} {3.3 + 0} {tev + 10n} 2.3 {tev + 10n + tdur} 2.3 {tev + 20n + tdur} {3.3 + 0})
brok rok 0 v='v(xdut.refok) - 0.5*v(vdd)'
vtev tev 0 {tev}
vtwin twin 0 {twin}
vtend tend 0 {tend}
.control
save v(vdd) v(rst_n) v(rh) v(rok)
let tstop = @vtend[dc]
* at most 50 ns a step, as the 10 us ramp deck; trtol = 1 (doc/failures.md 58)
option trtol=1
tran 10n $&tstop 0 50n
.endc
.include $ROOT/benches/measure_holdoff.spi
.end
