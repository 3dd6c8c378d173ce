* comparator_supplystep: no false BAD on supply steps
.include ../../cells/comparator.spice

* inputs good throughout; a 50 ns droop at 3 us, a step at 6..9 us
vdd vdd_s 0 pwl(0 3.3 3u 3.3 3.01u 2.3 3.06u 2.3 3.07u 3.3 6u 3.3 6.01u 2.3 9u 2.3 9.01u 3.3 12u 3.3)
rdd vdd_s vdd 1
bib ib 0 i = 0.27e-6*(temper+273.15)/300.15
vinp inp_s 0 1.2
rinp inp_s inp 10k
vinm inm_s 0 1.27
rinm inm_s inm 10k

xdut vdd 0 inp inm ib out comparator
* next stage: divider hysteresis switch (nfet W=10 L=1) and deglitch input
xhys hs out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rhs vdd hs 1meg
cdg out 0 10f

.control
set num_threads=1
save v(out) v(vdd) v(xdut.pd) v(xdut.y)
tran 1n 12u 0 2n
meas tran out_max_droop_v max v(out) from=3u to=6u
meas tran out_max_step_v max v(out) from=6u to=12u
meas tran out_end_v find v(out) at=12u
meas tran pd_max_v max v(xdut.pd) from=3u to=12u
meas tran y_min_v min v(xdut.y) from=3u to=12u
print out_max_droop_v out_max_step_v out_end_v pd_max_v y_min_v
.endc
