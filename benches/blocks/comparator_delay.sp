* comparator_delay: delay on the supply step
.include ../../cells/comparator.spice

.param ibc0 = 0.27u

* supply: 3.3 -> 2.3 V, 10 ns edge at 2 us

vdd vdd_s 0 pwl(0 3.3 2u 3.3 2.01u 2.3)
rdd vdd_s vdd 1
vinp inp_s 0 1.2
rinp inp_s inp 10k
cinp inp 0 1p

* bias sink: NMOS mirror, reference current PTAT times the sag profile
.subckt sink ib sag=0
bref 0 nb i = {ibc0}*(temper+273.15)/300.15*(1 - {sag}*v(sw))
vsw sw 0 pwl(0 0 2u 0 2.01u 1 3.01u 1 3.5u 0)
xmd nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.6 as=4.6 pd=33 ps=33
xmo ib nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.6 as=4.6 pd=33 ps=33
* IBC's wire from the reference
cw ib 0 15f
.ends sink

* one copy: INM source, comparator, next-stage load
.subckt leg vdd inp out od=0.053 sag=0
vinm inm_s 0 pwl(0 1.58 2u 1.58 2.01u {1.2 - od})
rinm inm_s inm 10k
xs ib sink sag={sag}
xdut vdd 0 inp inm ib out comparator
* hysteresis switch gate, deglitch input, wire
xhys hs out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rhs vdd hs 1meg
xlp ol out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln ol out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw out 0 25f
.ends leg

* INM from INP + 380 mV to INP - 53 or 70 mV in the same edge;
* s53, s70: IB at 50 % for 1 us after the edge
xa vdd inp o53 leg od=0.053 sag=0
xb vdd inp o70 leg od=0.070 sag=0
xc vdd inp s53 leg od=0.053 sag=0.5
xd vdd inp s70 leg od=0.070 sag=0.5

.control
set num_threads=1
save v(o53) v(o70) v(s53) v(s70) v(xa.inm) v(inp) v(vdd) v(xa.xdut.d) v(xa.xdut.x) v(xa.xdut.y) v(xc.xdut.d) v(xc.xdut.x) v(xc.xdut.y) v(xa.ib) v(xa.xdut.cs)
tran 0.5n 4u 0 1n
let dif = v(xa.inm) - v(inp)
* delay: INM crossing INP to OUT at VDD/2
meas tran tx when dif=0 fall=1
foreach o o53 o70 s53 s70
  let tq = 0
  meas tran tq when v($o)=1.15 rise=1 from=2u
  if ( tq > tx )
    let dl = (tq - tx)*1e9
    echo "delay_{$o}_ns = $&dl"
  end
end
.endc
