* comparator_nobias: BAD without bias

* supplies: 10 us and 1 ms ramps to {vdd}
vddf vdd_f 0 pwl(0 0 10u {vdd} 1m {vdd})
rddf vdd_f vddf 1
vdds vdd_s 0 pwl(0 0 1m {vdd})
rdds vdd_s vdds 1
.include ../../cells/comparator.spice

* inputs that read as a good supply
vinp1 inp1 0 1.2
vinp0 inp0 0 0
vinm inm 0 1.3

* one copy: IB with no current, next-stage load
.subckt cpy vdd inp inm out
rinp inp ip 10k
rinm inm im 10k
iib ib 0 0
xdut vdd 0 ip im ib out comparator
xhys hs out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rhs vdd hs 1meg
cw out 0 35f
.ends cpy

* f: 10 us ramp; s: 1 ms ramp; 1: VREF live; 0: VREF dead
xf1 vddf inp1 inm of1 cpy
xf0 vddf inp0 inm of0 cpy
xs1 vdds inp1 inm os1 cpy
xs0 vdds inp0 inm os0 cpy

.control
set num_threads=1
save v(vddf) v(vdds) v(of1) v(of0) v(os1) v(os0)
tran 20n 1m 0 100n
let rf1 = v(of1)/(v(vddf) + 1e-6)
let rf0 = v(of0)/(v(vddf) + 1e-6)
let rs1 = v(os1)/(v(vdds) + 1e-6)
let rs0 = v(os0)/(v(vdds) + 1e-6)
meas tran tf when v(vddf)=2.0 rise=1
meas tran ts when v(vdds)=2.0 rise=1
meas tran mf1 min rf1 from=tf to=1m
meas tran mf0 min rf0 from=tf to=1m
meas tran ms1 min rs1 from=ts to=1m
meas tran ms0 min rs0 from=ts to=1m
* reported, not a limit: from 1.5 V
meas tran tf15 when v(vddf)=1.5 rise=1
meas tran ts15 when v(vdds)=1.5 rise=1
meas tran mf15 min rf1 from=tf15 to=1m
meas tran ms15 min rs1 from=ts15 to=1m
echo "min_ratio_10us_vref_live = $&mf1"
echo "min_ratio_10us_vref_dead = $&mf0"
echo "min_ratio_1ms_vref_live = $&ms1"
echo "min_ratio_1ms_vref_dead = $&ms0"
echo "min_ratio_from_1v5_10us = $&mf15"
echo "min_ratio_from_1v5_1ms = $&ms15"
.endc
