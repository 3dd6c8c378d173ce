* comparator_biasloss: BAD when IB collapses

vdd vdd_s 0 {vdd}
rdd vdd_s vdd 1
.include ../../cells/comparator.spice
vinp inp_s 0 1.2
rinp inp_s inp 10k
vinm inm_s 0 1.27
rinm inm_s inm 10k

* bias sink, its reference cut at 1 us in 10 ns
vsw sw 0 pwl(0 1 1u 1 1.01u 0)
bref 0 nb i = 0.27u*(temper+273.15)/300.15*v(sw)
xmd nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.6 as=4.6 pd=33 ps=33
xmo ib nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.6 as=4.6 pd=33 ps=33

xdut vdd 0 inp inm ib out comparator
* next stage: hysteresis switch gate, deglitch input, wire
xhys hs out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rhs vdd hs 1meg
cw out 0 35f

.control
set num_threads=1
save v(out) v(vdd) v(xdut.pd) v(xdut.y)
tran 10n 1m 0 1u
meas tran vv find v(vdd) at=0.5u
meas tran o0 find v(out) at=0.9u
let hv = v(out) - 0.5*v(vdd)
let tb = 0
meas tran tb when hv=0 rise=1 from=1u
if ( tb > 1u & o0 < 0.1*vv )
  let dt = (tb - 1u)*1e6
  echo "bias_loss_to_bad_us = $&dt"
end
.endc
