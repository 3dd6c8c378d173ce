* threshold: the falling threshold at one code. VDD 0 -> 2.8 V in 20 us, held to
* 100 us (start-up), then down to 2.2 V at 1 mV/us. vth_fall_v: VDD where RST_N
* falls through VDD/2. The production trim's reading (27 C, code 16) and the
* trimmed threshold both come from this deck (benches/trimmed.py).
.param code=16
.include $ROOT/benches/harness.spi
vsup sup 0 pwl(0 0 20u 2.8 100u 2.8 700u 2.2)
.control
save v(vdd) v(rh)
tran 100n 700u 0 500n
meas tran vth_fall_v find v(vdd) when v(rh)=0 fall=1 from=100u
.endc
.end
