* function: the whole monitor on a slow supply triangle at the nominal code 16.
* VDD: 0 -> {vdd} in 20 us, held to 600 us (start-up: about 0.35 ms at
* ss -40 C), down to 2.2 V over 1.4 ms and back up over 1.4 ms (1 mV/us at
* 3.6 V, slower below). vfall_v: VDD where RST_N falls through VDD/2 on the way
* down; vrise_v: where it rises through VDD/2 on the way up; hyst_mv = vrise_v
* - vfall_v (measure_function.spi).
.param code=16
.include $ROOT/benches/harness.spi
.param tdn={600u + 1.4m}
.param tup={tdn + 1.4m}
vsup sup 0 pwl(0 0 20u {vdd} 600u {vdd} {tdn} 2.2 {tup} {vdd})
vtstop tstop 0 {tup}
vtfrom tfrom 0 600u
.control
save v(vdd) v(rh)
let tstop = @vtstop[dc]
tran 100n $&tstop 0 500n
.endc
.include $ROOT/benches/measure_function.spi
.end
