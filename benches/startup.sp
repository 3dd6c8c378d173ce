* startup: VDD 0 -> 3.6 V in {tramp}, to the corner's supply {vdd} in 10 us,
* held to 100 us after the ramp, down to 2.45 V in 10 us and held 600 us (the reference takes about 0.35 ms to start at ss -40 C).
* vref_err_pct: VREF when VDD first reaches 2.45 V on the ramp against VREF
* 1 us before the end of the 2.45 V hold, in percent of the latter.
.param code=16
.param tramp=10u
.include $ROOT/benches/harness.spi
.param t2={tramp + 100u}
.param tend={t2 + 610u}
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
