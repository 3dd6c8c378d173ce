* comparator_trip: DC trip without mismatch
.include ../../cells/comparator.spice

vdd vdd_s 0 {vdd}
rdd vdd_s vdd 1
bib ib 0 i = 0.27e-6*(temper+273.15)/300.15
vinp inp_s 0 1.2
rinp inp_s inp 10k
* 0.1 mV/us triangle: a 300 ns delay moves a crossing 0.03 mV
vinm inm_s 0 pwl(0 1.15 1m 1.25 2m 1.15)
rinm inm_s inm 10k

xdut vdd 0 inp inm ib out comparator
* next stage: divider hysteresis switch (nfet W=10 L=1) and deglitch input
xhys hs out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rhs vdd hs 1meg
cdg out 0 10f

.control
set num_threads=1
save v(out) v(inm) v(inp) v(vdd)
tran 100n 2m 0 200n
let thr = 0.5*v(vdd)[0]
meas tran vup find v(inm) when v(out)=thr fall=1
meas tran vdn find v(inm) when v(out)=thr rise=1
meas tran vip find v(inp) at=1m
let trip_up_mv = 1000*(vup - vip)
let trip_dn_mv = 1000*(vdn - vip)
print trip_up_mv trip_dn_mv
.endc
