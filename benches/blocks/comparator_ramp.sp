* comparator_ramp: release on the 10 us supply ramp
.include ../../cells/comparator.spice

* supply: 2 us at 2.0 V (BAD), then the ramp
vdd vdd_s 0 pwl(0 2.0 2u 2.0 6.17u 3.5)
rdd vdd_s vdd 1
vinp inp_s 0 1.2
rinp inp_s inp 10k
cinp inp 0 1p
binm inm_s 0 v = 0.48*v(vdd)
rinm inm_s inm 10k

* bias sink
bref 0 nb i = 0.27u*(temper+273.15)/300.15
xmd nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.6 as=4.6 pd=33 ps=33
xmo ib nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.6 as=4.6 pd=33 ps=33

xdut vdd 0 inp inm ib out comparator
* next stage: hysteresis switch gate, deglitch input, wire
xhys hs out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rhs vdd hs 1meg
xlp ol out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln ol out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw out 0 25f

.control
set num_threads=1
save v(out) v(vdd) v(inm) v(inp)
tran 1n 6u 0 2n
let dif = v(inm) - v(inp)
let hv = v(out) - 0.5*v(vdd)
meas tran ob find v(out) at=1.9u
meas tran tx when dif=0 rise=1
let tg = 0
meas tran tg when hv=0 fall=1 from=2u
if ( tg > tx & ob > 1.8 )
  let t_ramp_ns = (tg - tx)*1e9
  echo "t_ramp_ns = $&t_ramp_ns"
end
.endc
