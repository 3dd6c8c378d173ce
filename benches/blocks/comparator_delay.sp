* comparator_delay: delay at 70 mV overdrive, both directions (bench c)
* INP = 1.2 V. INM starts at INP + 70 mV (good, OUT low), steps to
* INP - 70 mV at 3 us (10 ns edge: OUT rises, BAD) and back at 6 us (OUT
* falls). Delay from the middle of the input edge to OUT at VDD/2.
* Figures: t_bad_ns (OUT rising), t_good_ns (OUT falling). Run at tt and
* ss_cold, and at ss_cold with --vdd 2.45 and --vdd 2.3.
.include ../../cells/comparator.spice

vdd vdd_s 0 {vdd}
rdd vdd_s vdd 1
bib ib 0 i = 0.25e-6*(temper+273.15)/300.15
vinp inp_s 0 1.2
rinp inp_s inp 10k
vinm inm_s 0 pwl(0 1.27 3u 1.27 3.01u 1.13 6u 1.13 6.01u 1.27)
rinm inm_s inm 10k

xdut vdd 0 inp inm ib out comparator
* next stage: divider hysteresis switch (nfet W=10 L=1) and deglitch input
xhys hs out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rhs vdd hs 1meg
cdg out 0 10f

.control
set num_threads=1
save v(out) v(vdd) v(xdut.x) v(xdut.y)
tran 1n 9u 0 2n
let thr = 0.5*v(vdd)[0]
meas tran tb when v(out)=thr rise=1
meas tran tg when v(out)=thr fall=1 from=4u
let t_bad_ns = (tb - 3.005u)*1e9
let t_good_ns = (tg - 6.005u)*1e9
* levels before each edge: OUT at the rails, X and Y where the stages leave them
meas tran out_good find v(out) at=2.9u
meas tran out_bad find v(out) at=5.9u
meas tran x_good find v(xdut.x) at=2.9u
meas tran x_bad find v(xdut.x) at=5.9u
meas tran y_good find v(xdut.y) at=2.9u
meas tran y_bad find v(xdut.y) at=5.9u
print t_bad_ns t_good_ns
.endc
