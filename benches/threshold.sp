* threshold: the falling threshold at one code. VDD 0 -> 3.0 V in 20 us, held to
* 600 us (start-up: about 0.35 ms at ss -40 C), then down to 2.2 V at 1 mV/us.
* vth_fall_v: VDD where RST_N falls through VDD/2 (measure_threshold.spi).
* The production trim's reading (27 C, code 16) and the
* trimmed threshold both come from this deck (benches/trimmed.py).
.param code=16
.include $ROOT/benches/harness.spi
vsup sup 0 pwl(0 0 20u 3.0 600u 3.0 1.4m 2.2)
vtfrom tfrom 0 600u
.control
save v(vdd) v(rh)
tran 100n 1.4m 0 500n
.endc
.include $ROOT/benches/measure_threshold.spi
.end
