* rst_out_ramp: power-up hold.  VDD ramps 0 -> 3.6 V (through 1 ohm) in 1 ms
* (copy s) and in 10 us (copy f); IN tied to VDD through 10 kohm (reset held,
* as the deglitch holds it); RST_N loaded with 100 kohm to VDD and 1 pF.
* Prints the highest RST_N / VDD once VDD is above 1.0 V (limit < 0.1).
.include ../../cells/rst_out.spice
vdds vsa 0 pwl(0 0 1m {3.6 + 0} 1.1m {3.6 + 0})
rvdds vsa VDDs 1
vddf vfa 0 pwl(0 0 10u {3.6 + 0} 1.1m {3.6 + 0})
rvddf vfa VDDf 1
rins VDDs INs 10k
rinf VDDf INf 10k
xs   VDDs 0 INs RNs rst_out
xf   VDDf 0 INf RNf rst_out
rpus VDDs RNs 100k
cpus RNs 0 1p
rpuf VDDf RNf 100k
cpuf RNf 0 1p
.save v(VDDs) v(RNs) v(VDDf) v(RNf)
.control
set num_threads=1
tran 50n 1.1m
meas tran t1s when v(VDDs)=1.0 rise=1
meas tran t1f when v(VDDf)=1.0 rise=1
let rs = v(RNs)/(v(VDDs)+1e-6)
let rf = v(RNf)/(v(VDDf)+1e-6)
meas tran maxs max rs from=t1s to=1.1m
meas tran maxf max rf from=t1f to=1.1m
meas tran vrnend find v(RNs) at=1.1m
echo "ramp1ms_rstn_max_frac_vdd_above_1v = $&maxs"
echo "ramp10us_rstn_max_frac_vdd_above_1v = $&maxf"
echo "ramp_rstn_end_v = $&vrnend"
.endc
