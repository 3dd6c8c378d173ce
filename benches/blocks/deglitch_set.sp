* deglitch_set: set time and clear
.include ../../cells/deglitch.spice
.include ../../cells/rst_out.spice

vdd  vdda 0 {vdd}
rvdd vdda VDD 1
vddl vddla 0 {vdd}
rvddl vddla VDDL 1
* run at the step's 2.3 V too (--vdd 2.3); f: IB 0.10 uA PTAT, h: half
vin  ina 0 pwl(0 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u 0)
vok  oka 0 {vdd}

* bias sink
.subckt snk ib k=1
bref 0 nb i = 0.10u*{k}*(temper+273.15)/300.15
xmd nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo ib nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends snk

* one leg: deglitch, rst_out, RST_N load
.subckt leg VDD VDDL INA OKA OUT k=1
rin INA IN 10k
rok OKA OK 100k
xs  IB snk k={k}
xd  VDD 0 IN IB OK OUT deglitch
xo  VDDL 0 OUT RN rst_out
rpu VDDL RN 100k
cpu RN 0 1p
.ends leg

xf VDD VDDL ina oka OUTf leg k=1
xh VDD VDDL ina oka OUTh leg k=0.5

.control
set num_threads=1
save v(VDD) v(xf.IN) v(OUTf) v(OUTh) v(xf.xd.X) v(xh.xd.X)
tran 0.2n 3u
meas tran vv find v(VDD) at=0.5u
let thr = vv/2
meas tran o0f find v(OUTf) at=0.9u
meas tran o0h find v(OUTh) at=0.9u
meas tran tin when v(xf.IN)=thr rise=1
meas tran tinf when v(xf.IN)=thr fall=1
* set: only from a released start
foreach g f h
  let tq = 0
  meas tran tq when v(OUT$g)=thr rise=1
  if ( tq > tin & o0$g < 0.1*vv )
    let dl = (tq - tin)*1e9
    echo "set_{$g}_ns = $&dl"
  end
end
* clear: X below 10 % of VDD after IN falls
foreach g f h
  let tq = 0
  meas tran tq when v(x{$g}.xd.X)=0.1*vv fall=1 from=1.5u
  if ( tq > tinf )
    let dl = (tq - tinf)*1e9
    echo "clear_{$g}_ns = $&dl"
  end
end
* release: OUT falling after IN falls, OK high
foreach g f h
  let tq = 0
  meas tran tq when v(OUT$g)=thr fall=1 from=1.5u
  if ( tq > tinf )
    let dl = (tq - tinf)*1e9
    echo "release_{$g}_ns = $&dl"
  end
end
.endc
