* rst_out_released: the released state.  IN = 0 through 10 kohm; RST_N loaded
* with 100 kohm to VDD and 1 pF (the load on its own supply).  Averaged over
* 8..10 us of a transient: the block's supply current (limit 1 uA at 3.3 V,
* tt), the current that RST_N sinks (the native's and the open drain's
* leakage through the 100 kohm; limit 1 uA at ff_hot) and RST_N / VDD (> 0.9).
.include ../../cells/rst_out.spice
vdd  vdda 0 {vdd}
rvdd vdda VDD 1
vddl vddla 0 {vdd}
rvddl vddla VDDL 1
vin  ina 0 0
rin  ina IN 10k
xo   VDD 0 IN RST_N rst_out
rpu  VDDL RST_N 100k
cpu  RST_N 0 1p
.save i(vdd) i(vddl) v(RST_N) v(VDD) v(xo.G)
.control
set num_threads=1
tran 10n 10u
meas tran isup avg i(vdd) from=8u to=10u
meas tran ileak avg i(vddl) from=8u to=10u
meas tran vrn avg v(RST_N) from=8u to=10u
meas tran vv avg v(VDD) from=8u to=10u
meas tran vg avg v(xo.G) from=8u to=10u
let isup_ua = -isup*1e6
let ileak_ua = -ileak*1e6
let frac = vrn/vv
echo "released_supply_ua = $&isup_ua"
echo "released_rstn_sink_leak_ua = $&ileak_ua"
echo "released_rstn_frac_vdd = $&frac"
echo "released_native_gate_v = $&vg"
.endc
