* ramp: power-up and power-down ramps
* 0 -> 3.6 V in {tramp}, to {vdd}, held to 1 ms, down at the same slope; then
* the static rising threshold from a slow ramp (2.2 -> 2.9 V at 1 mV/us).
.param code=16
.param tramp=10u
.include $ROOT/benches/harness.spi
.param t2={tramp + 1m}
.param t3={t2 + tramp*vdd/3.6}
.param t5={t3 + 40u}
.param t6={t5 + 1m}
.param t7={t6 + 700u}
vsup sup 0 pwl(0 0 {tramp} {3.6 + 0} {tramp + 10u} {vdd} {t2} {vdd} {t3} 0 {t3 + 20u} 0 {t5} 2.2 {t6} 2.2 {t7} 2.9)
brr rr 0 v='v(xdut.rst) - 0.5*v(vdd)'
vthold thold 0 {t2}
vtslow tslow 0 {t6}
vtstop tstop 0 {t7}
* at most 0.1 us a step: with 1 us steps a floating node of rst_out rose
* above VDD where the deglitch's latch fell at 1.0 V on the 1 ms ramp down
vtmax tmax 0 {min(tramp/200, 0.1u)}
.control
save v(vdd) v(rst_n) v(rh) v(rt) v(rr)
let tstop = @vtstop[dc]
let tmax = @vtmax[dc]
tran 10n $&tstop 0 $&tmax
.endc
.include $ROOT/benches/measure_ramp.spi
.end
