* divider_step: TAP on a 3.3 -> 2.3 V supply step (10 ns edge, through 1 ohm).
* Trim pins and HYS through 10 kohm from the stepped supply (1) or VSS (0);
* HYS = 0 (supply good before the step); TAP loaded by 0.15 pF (comparator input).
* Figures: tap_settle_ns, from the start of the edge until TAP stays within 5 mV
* of its final value (the mean over the last 0.5 us of a 10 us run, the slow
* mode of the string having died out); tap_cross_ns, when TAP first reaches
* its final value + 5 mV; tap_err_20ns_mv, TAP minus final 20 ns after the edge starts.
* Parameter (required, from the command line): code (0..31, tap index).
*   python3 tools/blocksim.py benches/blocks/divider_step.sp --corner ss_cold --param code=31
.include ../trim_pins.spi
.param tedge=100n

.include ../../cells/divider.spice

vsup vsrc 0 pwl(0 {3.3 + 0} {tedge} {3.3 + 0} {tedge + 10n} {2.3 + 0})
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
rhys hys 0 10k
xdut vdd 0 tap hys t4 t3 t2 t1 t0 divider
cload tap 0 0.15p

.csparam code={code} tedge={tedge} t20={tedge + 20n}
.options noinit
.save v(tap) v(vdd)
.tran 0.1n 10u 0 0.5n
.control
set num_threads=1
run
meas tran vfin avg v(tap) from=9.5u to=10u
meas tran vpre avg v(tap) from=50n to=100n
let vband = vfin + 0.005
meas tran tcross when v(tap)=vband fall=1
let err = abs(v(tap) - vfin)
meas tran tset when err=0.005 fall=last

meas tran v20 find v(tap) at=t20
let tap_settle_ns = (tset - tedge)*1e9
let tap_cross_ns = (tcross - tedge)*1e9
let tap_err_20ns_mv = (v20 - vfin)*1e3
echo "code = $&code"
echo "tap_pre_v = $&vpre"
echo "tap_final_v = $&vfin"
echo "tap_cross_ns = $&tap_cross_ns"
echo "tap_settle_ns = $&tap_settle_ns"
echo "tap_err_20ns_mv = $&tap_err_20ns_mv"
.endc
