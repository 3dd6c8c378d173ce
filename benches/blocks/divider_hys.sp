* divider_hys: how fast the hysteresis takes effect when HYS rises.
* Supply fixed at 2.5 V (the nominal falling threshold) through 1 ohm; trim
* pins through 10 kohm from the supply (1) or VSS (0); HYS steps 0 -> 2.5 V
* (10 ns edge) through 10 kohm at 1 us; TAP loaded by 0.15 pF.
* Figures: hys_step_mv (TAP's fall, settled), hys_err_mv (TAP's distance from
* its settled value 100 ns after the HYS edge, as a share of the step in %:
* hys_err_pct), hys_t50_ns and hys_t90_ns (time after the HYS edge to 50 % and
* 90 % of the step).
* Parameter: code (0..31, tap index; 16 unless given).
*   python3 tools/blocksim.py benches/blocks/divider_hys.sp --corner tt --param code=31
.param code=16
.include ../trim_pins.spi

.include ../../cells/divider.spice

vsup vsrc 0 dc {2.5 + 0}
rsup vsrc vdd 1
rp4 t4 0 {pin4 > 0.5 ? 1e12 : 10k}
rp4h t4 vdd {pin4 > 0.5 ? 10k : 1e12}
rp3 t3 0 {pin3 > 0.5 ? 1e12 : 10k}
rp3h t3 vdd {pin3 > 0.5 ? 10k : 1e12}
rp2 t2 0 {pin2 > 0.5 ? 1e12 : 10k}
rp2h t2 vdd {pin2 > 0.5 ? 10k : 1e12}
rp1 t1 0 {pin1 > 0.5 ? 1e12 : 10k}
rp1h t1 vdd {pin1 > 0.5 ? 10k : 1e12}
rp0 t0 0 {pin0 > 0.5 ? 1e12 : 10k}
rp0h t0 vdd {pin0 > 0.5 ? 10k : 1e12}
vh hsrc 0 pwl(0 0 1u 0 1.01u {2.5 + 0})
rhys hsrc hys 10k
xdut vdd 0 tap hys t4 t3 t2 t1 t0 divider
cload tap 0 0.15p

.csparam code={code}
.options noinit
.save v(tap)
.tran 1n 60u 0 20n
.control
set num_threads=1
run
meas tran v0 avg v(tap) from=0.5u to=1u
meas tran vf avg v(tap) from=58u to=60u
meas tran v100 find v(tap) at=1.1u
let v50 = v0 + 0.5*(vf - v0)
let v90 = v0 + 0.9*(vf - v0)
meas tran t50 when v(tap)=v50 fall=1
meas tran t90 when v(tap)=v90 fall=1
let hys_step_mv = (v0 - vf)*1e3
let hys_err_mv = (v100 - vf)*1e3
let hys_err_pct = 100*(v100 - vf)/(v0 - vf)
let hys_t50_ns = (t50 - 1u)*1e9
let hys_t90_ns = (t90 - 1u)*1e9
echo "code = $&code"
echo "hys_step_mv = $&hys_step_mv"
echo "hys_err_mv = $&hys_err_mv"
echo "hys_err_pct = $&hys_err_pct"
echo "hys_t50_ns = $&hys_t50_ns"
echo "hys_t90_ns = $&hys_t90_ns"
.endc
