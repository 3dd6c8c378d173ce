* deglitch_ramp_nobias: reset on unbiased supply ramps
.include ../../cells/deglitch.spice
.include ../../cells/rst_out.spice
* 10 us (f) and 1 ms (s) ramps to 3.6 V; IB dead, BAD and OK low
vddf vfa 0 pwl(0 0 10u {3.6 + 0} 1m {3.6 + 0})
rvddf vfa VDDf 1
vdds vsa 0 pwl(0 0 1m {3.6 + 0})
rvdds vsa VDDs 1

.subckt chain VDD RN
rin 0 IN 10k
ib  IB 0 0
rok 0 OK 100k
xd  VDD 0 IN IB OK RST deglitch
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
