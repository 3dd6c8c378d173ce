* deglitch_ramp_nobias: reset by default while the bias is dead.  deglitch and
* rst_out in series, IB carrying no current (a 0 A sink), IN = 0 through
* 10 kohm (a BAD that reads "good"), VDD ramping 0 -> 3.6 V (through 1 ohm) in
* 10 us (copy f) and in 1 ms (copy s).  RST_N loaded with 100 kohm to VDD and
* 1 pF.  Prints the highest RST_N / VDD once VDD is above 1.0 V (< 0.1).
.include ../../cells/deglitch.spice
.include ../../cells/rst_out.spice
vddf vfa 0 pwl(0 0 10u {3.6 + 0} 1m {3.6 + 0})
rvddf vfa VDDf 1
vdds vsa 0 pwl(0 0 1m {3.6 + 0})
rvdds vsa VDDs 1

.subckt chain VDD RN
rin 0 IN 10k
ib  IB 0 0
xd  VDD 0 IN IB RST deglitch
xo  VDD 0 RST RN rst_out
rpu VDD RN 100k
cpu RN 0 1p
.ends chain

xf VDDf RNf chain
xs VDDs RNs chain
.save v(VDDf) v(RNf) v(VDDs) v(RNs)
.control
set num_threads=1
tran 20n 1m
meas tran t1f when v(VDDf)=1.0 rise=1
meas tran t1s when v(VDDs)=1.0 rise=1
let rf = v(RNf)/(v(VDDf)+1e-6)
let rs = v(RNs)/(v(VDDs)+1e-6)
meas tran maxf max rf from=t1f to=1m
meas tran maxs max rs from=t1s to=1m
echo "nobias_ramp10us_rstn_max_frac_vdd_above_1v = $&maxf"
echo "nobias_ramp1ms_rstn_max_frac_vdd_above_1v = $&maxs"
.endc
