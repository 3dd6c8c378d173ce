* startup: VDD 0 -> 3.6 V in {tramp}, held 100 us, down to 2.45 V in 10 us and
* held 300 us. vref_err_pct: VREF when VDD first reaches 2.45 V on the ramp
* against VREF at the end of the 2.45 V hold, in percent of the latter.
.param code=16
.param tramp=10u
.include $ROOT/benches/harness.spi
.param t2={tramp + 100u}
.param tend={t2 + 310u}
vsup sup 0 pwl(0 0 {tramp} 3.6 {t2} 3.6 {t2 + 10u} 2.45 {tend} 2.45)
vtstop tstop 0 {tend}
vtmax tmax 0 {min(tramp/200, 1u)}
.control
save v(vdd) v(xdut.vref)
let tstop = @vtstop[dc]
let tmax = @vtmax[dc]
tran 10n $&tstop 0 $&tmax
meas tran vref_ramp find v(xdut.vref) when v(vdd)=2.45 rise=1
meas tran vref_settled find v(xdut.vref) at=$&tstop
let vref_err_pct = abs(vref_ramp - vref_settled)/vref_settled*100
print vref_err_pct
.endc
.end
