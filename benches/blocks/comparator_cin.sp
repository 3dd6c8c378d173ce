* comparator_cin: input capacitance at INM
.include ../../cells/comparator.spice

vdd vdd_s 0 {vdd}
rdd vdd_s vdd 1
bib ib 0 i = 0.27e-6*(temper+273.15)/300.15
vinp inp 0 1.2
vinm inm 0 dc 1.27 ac 1

xdut vdd 0 inp inm ib out comparator
* next stage: divider hysteresis switch (nfet W=10 L=1) and deglitch input
xhys hs out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rhs vdd hs 1meg
cdg out 0 10f

* C = Im(I)/(2 pi f) at 100 kHz, with INM good, BAD and at the trip
.control
set num_threads=1
alter vinm dc = 1.27
op
let o = v(out)
echo "out_good_v = $&o"
ac lin 1 100k 100k
let c = -imag(i(vinm))/(2*3.14159265*100e3)*1e15
echo "cin_good_ff = $&c"
alter vinm dc = 1.13
op
let o = v(out)
echo "out_bad_v = $&o"
ac lin 1 100k 100k
let c = -imag(i(vinm))/(2*3.14159265*100e3)*1e15
echo "cin_bad_ff = $&c"
alter vinm dc = 1.2
op
let o = v(out)
echo "out_trip_v = $&o"
ac lin 1 100k 100k
let c = -imag(i(vinm))/(2*3.14159265*100e3)*1e15
echo "cin_trip_ff = $&c"
.endc
