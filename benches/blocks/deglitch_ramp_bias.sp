* deglitch_ramp_bias: reset held on biased supply ramps
.include ../../cells/deglitch.spice
.include ../../cells/rst_out.spice

* 10 us (f) and 1 ms (s) ramps to 3.6 V; IB live from the start, BAD and OK
* low (a lagging VREF reads as a good supply, REF_OK not yet up)
vddf vfa 0 pwl(0 0 10u {3.6 + 0} 1m {3.6 + 0})
rvddf vfa VDDf 1
vdds vsa 0 pwl(0 0 1m {3.6 + 0})
rvdds vsa VDDs 1

* one chain: NMOS bias sink, deglitch, rst_out, RST_N load
.subckt chain VDD RST RN
rin 0 IN 10k
rok 0 OK 100k
bref 0 nb i = 0.10u*(temper+273.15)/300.15
xmd nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo IB nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd  VDD 0 IN IB OK RST deglitch
xo  VDD 0 RST RN rst_out
rpu VDD RN 100k
cpu RN 0 1p
.ends chain

xf VDDf RSTf RNf chain
xs VDDs RSTs RNs chain
.save v(VDDf) v(RNf) v(VDDs) v(RNs) v(RSTf) v(RSTs)
.control
set num_threads=1
tran 20n 1m
* RST_N / VDD from 1.0 V (< 0.1); RST / VDD from 2.0 V (near 1)
meas tran t1f when v(VDDf)=1.0 rise=1
meas tran t1s when v(VDDs)=1.0 rise=1
meas tran t2f when v(VDDf)=2.0 rise=1
meas tran t2s when v(VDDs)=2.0 rise=1
let rf = v(RNf)/(v(VDDf)+1e-6)
let rs = v(RNs)/(v(VDDs)+1e-6)
let qf = v(RSTf)/(v(VDDf)+1e-6)
let qs = v(RSTs)/(v(VDDs)+1e-6)
meas tran maxf max rf from=t1f to=1m
meas tran maxs max rs from=t1s to=1m
meas tran minqf min qf from=t2f to=1m
meas tran minqs min qs from=t2s to=1m
echo "bias_ramp10us_rstn_max_frac_vdd_above_1v = $&maxf"
echo "bias_ramp1ms_rstn_max_frac_vdd_above_1v = $&maxs"
echo "bias_ramp10us_rst_min_frac_vdd_above_2v = $&minqf"
echo "bias_ramp1ms_rst_min_frac_vdd_above_2v = $&minqs"
.endc
