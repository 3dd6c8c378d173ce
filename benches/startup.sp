* startup: VREF when VDD first reaches 2.45 V
* 0 -> 3.6 V in {tramp}, to {vdd}, then held at 2.45 V for 1 ms for VREF's
* settled value.
.param code=16
.param tramp=10u
.include $ROOT/benches/harness.spi
.param t2={tramp + 100u}
.param tend={t2 + 1010u}
vsup sup 0 pwl(0 0 {tramp} {3.6 + 0} {tramp + 10u} {vdd} {t2} {vdd} {t2 + 10u} 2.45 {tend} 2.45)
vtend tend 0 {tend}
vtmax tmax 0 {min(tramp/200, 1u)}
.control
save v(vdd) v(xdut.vref)
let tstop = @vtend[dc]
let tmax = @vtmax[dc]
tran 10n $&tstop 0 $&tmax
.endc
.include $ROOT/benches/measure_startup.spi
.end
