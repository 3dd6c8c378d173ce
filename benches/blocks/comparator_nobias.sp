* comparator_nobias: no current in IB gives BAD (bench d)
* IB is left without current (a 0 A sink), as when ref_core is dead. Two
* copies see the inputs that would read as a good supply: (1) INP = 1.2 V,
* INM = 1.3 V; (2) a dead reference, INP = 0 V, INM = 1.3 V. VDD ramps
* 0 -> {vdd} in 10 us and holds for 20 us.
* Figures: out1_ratio, out2_ratio (OUT/VDD at 30 us, want near 1);
* min1_ratio, min2_ratio (lowest OUT/VDD once VDD is above 2.0 V);
* min15_ratio (copy 1, once VDD is above 1.5 V: reported, not a limit).
.include ../../cells/comparator.spice

vdd vdd_s 0 pwl(0 0 10u {vdd} 30u {vdd})
rdd vdd_s vdd 1
iib1 ib1 0 0
iib2 ib2 0 0
vinp1 inp1_s 0 1.2
rinp1 inp1_s inp1 10k
vinp2 inp2_s 0 0
rinp2 inp2_s inp2 10k
vinm inm_s 0 1.3
rinm1 inm_s inm1 10k
rinm2 inm_s inm2 10k

xdut1 vdd 0 inp1 inm1 ib1 out1 comparator
xdut2 vdd 0 inp2 inm2 ib2 out2 comparator
* next stages: divider hysteresis switch (nfet W=10 L=1) and deglitch input
xhys1 hs1 out1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rhs1 vdd hs1 1meg
cdg1 out1 0 10f
xhys2 hs2 out2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rhs2 vdd hs2 1meg
cdg2 out2 0 10f

.control
set num_threads=1
save v(vdd) v(out1) v(out2) v(xdut1.pd) v(xdut1.x) v(ib1)
tran 10n 30u 0 20n
let r1 = v(out1)/v(vdd)
let r2 = v(out2)/v(vdd)
meas tran t2v when v(vdd)=2.0 rise=1
meas tran t15 when v(vdd)=1.5 rise=1
meas tran min15_ratio min r1 from=t15 to=30u
meas tran out1_ratio find r1 at=30u
meas tran out2_ratio find r2 at=30u
meas tran min1_ratio min r1 from=t2v to=30u
meas tran min2_ratio min r2 from=t2v to=30u
meas tran pd1 find v(xdut1.pd) at=30u
meas tran x1 find v(xdut1.x) at=30u
meas tran vib1 find v(ib1) at=30u
print min15_ratio out1_ratio out2_ratio min1_ratio min2_ratio pd1 x1 vib1
.endc
