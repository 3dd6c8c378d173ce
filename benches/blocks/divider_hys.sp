* divider_hys: how fast the hysteresis takes effect when HYS rises.
* Supply fixed at 2.5 V (the nominal falling threshold) through 1 ohm; code 16
* (all trim pins 0 through 10 kohm); HYS steps 0 -> 2.5 V (10 ns edge) through
* 10 kohm at 1 us; TAP loaded by 0.15 pF. Shorting R_HYS moves the resistive
* ratio at once, but the compensation MIMs hold the old ratio, so TAP moves
* with the string's slow time constant.
* Figures: hys_step_mv (TAP's fall, settled), hys_t50_us and hys_t90_us (time
* after the HYS edge to 50% and 90% of it).
*   python3 tools/blocksim.py benches/blocks/divider_hys.sp --corner tt
.include ../../cells/divider.spice

vsup vsrc 0 dc {2.5 + 0}
rsup vsrc vdd 1
rp4 t4 0 10k
rp3 t3 0 10k
rp2 t2 0 10k
rp1 t1 0 10k
rp0 t0 0 10k
vh hsrc 0 pwl(0 0 1u 0 1.01u {2.5 + 0})
rhys hsrc hys 10k
xdut vdd 0 tap hys t4 t3 t2 t1 t0 divider
cload tap 0 0.15p

.options noinit
.save v(tap)
.tran 1n 60u 0 20n
.control
set num_threads=1
run
meas tran v0 avg v(tap) from=0.5u to=1u
meas tran vf avg v(tap) from=58u to=60u
let v50 = v0 + 0.5*(vf - v0)
let v90 = v0 + 0.9*(vf - v0)
meas tran t50 when v(tap)=v50 fall=1
meas tran t90 when v(tap)=v90 fall=1
let hys_step_mv = (v0 - vf)*1e3
let hys_t50_us = (t50 - 1u)*1e6
let hys_t90_us = (t90 - 1u)*1e6
echo "hys_step_mv = $&hys_step_mv"
echo "hys_t50_us = $&hys_t50_us"
echo "hys_t90_us = $&hys_t90_us"
.endc
