* ramp: power-up and power-down ramps
.param code=16
.param tramp=10u
.include $ROOT/benches/harness.spi
* 3.6 V from the ramp's end to the hold's end
* (the release window: a late release reads as late as it is at every corner)
.param t2={tramp + 1m}
* then the corner's supply, and down at the ramp's slope to 0.6 V
* (no row looks below 1.0 V; ngspice crawls through the last 0.5 V at
* ff_hot, at steps of about 10 ns)
.param t3={t2 + 20u}
.param t4={t3 + tramp*(vdd - 0.6)/3.6}
* static rising threshold: 2.2 -> 2.9 V at 1 mV/us
.param t5={t4 + 40u}
.param t6={t5 + 1m}
.param t7={t6 + 700u}
vsup sup 0 pwl(0 0 {tramp} {3.6 + 0} {t2} {3.6 + 0} {t2 + 10u} {vdd} {t3} {vdd} {t4} 0.6 {t4 + 20u} 0.6 {t5} 2.2 {t6} 2.2 {t7} 2.9)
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
* truncation error held tighter: a latch edge of a few ns inside one 50 ns
* step kicked the deglitch's held node at ff_hot on the 10 us ramp
option trtol=1
tran 10n $&tstop 0 $&tmax
.endc
.include $ROOT/benches/measure_ramp.spi
.end
