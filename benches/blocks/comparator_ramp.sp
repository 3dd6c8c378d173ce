* comparator_ramp: release delay on a ramp of growing overdrive (bench f)
* INP = 1.2 V. INM holds at INP - 200 mV (BAD) for 4 us, then rises at
* 171 mV/us (TAP on the 10 us supply ramp) to INP + 200 mV. Delay from INM
* crossing INP to OUT falling through VDD/2. Figures: t_ramp_ns, out_bad_v
* (OUT before the ramp, near VDD). Run at tt, ss_cold and ss_cold --vdd 2.45.
.include ../../cells/comparator.spice

vdd vdd_s 0 {vdd}
rdd vdd_s vdd 1
bib ib 0 i = 0.25e-6*(temper+273.15)/300.15
vinp inp_s 0 1.2
rinp inp_s inp 10k
* 0.4 V at 171 mV/us takes 2.339 us; INM = INP at 4 us + 1.1696 us
vinm inm_s 0 pwl(0 1.0 4u 1.0 6.339u 1.4)
rinm inm_s inm 10k

xdut vdd 0 inp inm ib out comparator
* next stage: divider hysteresis switch (nfet W=10 L=1) and deglitch input
xhys hs out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rhs vdd hs 1meg
cdg out 0 10f

.control
set num_threads=1
save v(out) v(vdd) v(inm) v(inp)
tran 1n 8u 0 2n
let thr = 0.5*v(vdd)[0]
let dif = v(inm) - v(inp)
meas tran tx when dif=0 rise=1
meas tran tg when v(out)=thr fall=1
meas tran out_bad_v find v(out) at=3.9u
let t_ramp_ns = (tg - tx)*1e9
print out_bad_v t_ramp_ns
.endc
