* ramp: VDD 0 -> 3.6 V in {tramp}, then to the corner's supply {vdd} in 10 us,
* held there to 600 us, and down to 0 V at the same slope as the way up
* (power-down from the operating supply); then, for the static rising
* threshold in the same deck, 0 -> 2.2 V, 600 us of start-up and 2.2 -> 2.9 V
* at 1 mV/us.
* held_ratio: the largest RST_N/VDD from VDD = 1.0 V on the way up until the
* reset decision falls (internal RST through VDD/2, the last time before the
* hold ends), and from the assertion (RST_N below VDD/10) on the way down to
* VDD = 1.0 V. release_mv: VDD where RST_N rises through VDD/2 on the fast ramp
* (the last time before the hold ends) minus the same on the slow ramp.
.param code=16
.param tramp=10u
.include $ROOT/benches/harness.spi
.param t2={tramp + 600u}
.param t3={t2 + tramp*vdd/3.6}
.param t5={t3 + 40u}
.param t6={t5 + 600u}
.param t7={t6 + 700u}
vsup sup 0 pwl(0 0 {tramp} {3.6 + 0} {tramp + 10u} {vdd} {t2} {vdd} {t3} 0 {t3 + 20u} 0 {t5} 2.2 {t6} 2.2 {t7} 2.9)
brr rr 0 v='v(xdut.rst) - 0.5*v(vdd)'
vthold thold 0 {t2}
vtslow tslow 0 {t6}
vtstop tstop 0 {t7}
vtmax tmax 0 {min(tramp/200, 1u)}
.control
save v(vdd) v(rst_n) v(rh) v(rt) v(rr)
let tstop = @vtstop[dc]
let tmax = @vtmax[dc]
tran 10n $&tstop 0 $&tmax
.endc
.include $ROOT/benches/measure_ramp.spi
.end
