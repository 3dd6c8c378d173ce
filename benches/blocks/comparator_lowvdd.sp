* comparator_lowvdd: trip at the bottom of the supply
.include ../../cells/comparator.spice

vdd vdd_s 0 2.6
rdd vdd_s vdd 1
bib ib 0 i = 0.27e-6*(temper+273.15)/300.15
* INP at the top of VREF's range; INM slow triangle
vinp inp_s 0 1.25
rinp inp_s inp 10k
vinm inm_s 0 pwl(0 1.20 1m 1.30 2m 1.20)
rinm inm_s inm 10k

xdut vdd 0 inp inm ib out comparator
* next stage: divider hysteresis switch (nfet W=10 L=1) and deglitch input
xhys hs out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rhs vdd hs 1meg
cdg out 0 10f

.control
set num_threads=1
save v(out) v(inm)
* trip at 2.60, 2.45, 2.40, 2.30 V; OUT with INM = 1.18 V (BAD)
* each tran opens a new plot, so the figures are kept in variables
alter vdd dc = 2.60
tran 100n 2m 0 200n
meas tran vup find v(inm) when v(out)=1.300 fall=1
meas tran o118 find v(out) at=0.3m
let tr = 1000*(vup - 1.25)
set trip_2v60 = $&tr
set out_2v60 = $&o118
alter vdd dc = 2.45
tran 100n 2m 0 200n
meas tran vup find v(inm) when v(out)=1.225 fall=1
meas tran o118 find v(out) at=0.3m
let tr = 1000*(vup - 1.25)
set trip_2v45 = $&tr
set out_2v45 = $&o118
alter vdd dc = 2.40
tran 100n 2m 0 200n
meas tran vup find v(inm) when v(out)=1.200 fall=1
meas tran o118 find v(out) at=0.3m
let tr = 1000*(vup - 1.25)
set trip_2v40 = $&tr
set out_2v40 = $&o118
alter vdd dc = 2.30
tran 100n 2m 0 200n
meas tran vup find v(inm) when v(out)=1.150 fall=1
meas tran o118 find v(out) at=0.3m
let tr = 1000*(vup - 1.25)
set trip_2v30 = $&tr
set out_2v30 = $&o118
let dtrip = $trip_2v45 - $trip_2v60
echo "trip_2v60_mv = $trip_2v60"
echo "trip_2v45_mv = $trip_2v45"
echo "trip_2v40_mv = $trip_2v40"
echo "trip_2v30_mv = $trip_2v30"
echo "dtrip_mv = $&dtrip"
echo "out_2v45_at_1v18_v = $out_2v45"
echo "out_2v30_at_1v18_v = $out_2v30"
.endc
