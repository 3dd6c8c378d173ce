* deglitch_ok: OK gating and hold-off
.include ../../cells/deglitch.spice
.include ../../cells/rst_out.spice

vdd  vdda 0 {vdd}
rvdd vdda VDD 1
vddl vddla 0 {vdd}
rvddl vddla VDDL 1

* bias sink
.subckt snk ib
bref 0 nb i = 0.10u*(temper+273.15)/300.15
xmd nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo ib nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends snk

* one leg: deglitch, rst_out, RST_N load
.subckt leg VDD VDDL INA OKA OUT
rin INA IN 10k
rok OKA OK 100k
xs  IB snk
xd  VDD 0 IN IB OK OUT deglitch
xo  VDDL 0 OUT RN rst_out
rpu VDDL RN 100k
cpu RN 0 1p
.ends leg

* a: OK low 5..10 us; BAD 6..6.4 us sets RST, held until OK rises and the
*    hold-off ends
* b: OK low 5..10 us; two 60 ns BAD pulses, cleared, no RST
* c: set at the start; OK rises at 2 us, falls at 4 us, rises at 5 us
* d: released; OK dips for 1 us, no RST
vina ina 0 pwl(0 0 6u 0 6.01u {vdd} 6.4u {vdd} 6.41u 0)
voka oka 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 10u 0 11u {vdd})
vinb inb 0 pwl(0 0 6u 0 6.01u {vdd} 6.06u {vdd} 6.07u 0 7u 0 7.01u {vdd} 7.06u {vdd} 7.07u 0)
vokb okb 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 10u 0 11u {vdd})
vinc inc 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vokc okc 0 pwl(0 0 2u 0 3u {vdd} 4u {vdd} 4.01u 0 5u 0 6u {vdd})
vind ind 0 0
vokd okd 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 6u 0 7u {vdd})

xa VDD VDDL ina oka OUTa leg
xb VDD VDDL inb okb OUTb leg
xc VDD VDDL inc okc OUTc leg
xd VDD VDDL ind okd OUTd leg

.control
set num_threads=1
save v(VDD) v(OUTa) v(OUTb) v(OUTc) v(OUTd) v(xa.OK) v(xc.OK) v(xb.IN) v(xb.xd.X) v(xa.IN)
tran 2n 200u
meas tran vv find v(VDD) at=0.5u
let thr = vv/2
* a: set by BAD, held while OK is low, released a hold-off after OK rises
meas tran oa0 find v(OUTa) at=5.9u
meas tran tsa when v(OUTa)=thr rise=1
meas tran aheld min v(OUTa) from=6.8u to=10.5u
meas tran toka when v(xa.OK)=thr rise=1 from=9u
let tra = 0
meas tran tra when v(OUTa)=thr fall=1 from=6.5u
if ( oa0 < 0.1*vv & tsa > 6u & tsa < 6.4u & tra > toka )
  let hf = aheld/vv
  let ho = (tra - toka)*1e6
  echo "oklow_held_min_frac_vdd = $&hf"
  echo "holdoff_us = $&ho"
end
* b: clear of short pulses with OK low, no reset
meas tran tb1 when v(xb.IN)=thr fall=1
meas tran tb2 when v(xb.IN)=thr fall=2
let tx1 = 0
let tx2 = 0
meas tran tx1 when v(xb.xd.X)=0.1*vv fall=1 from=6u
meas tran tx2 when v(xb.xd.X)=0.1*vv fall=1 from=7u
meas tran bmax max v(OUTb) from=5u to=12u
if ( tx1 > tb1 & tx2 > tb2 )
  let c1 = (tx1 - tb1)*1e9
  let c2 = (tx2 - tb2)*1e9
  let bf = bmax/vv
  echo "oklow_clear1_ns = $&c1"
  echo "oklow_clear2_ns = $&c2"
  echo "oklow_pulses_out_max_frac_vdd = $&bf"
end
* c: the hold-off restarts when OK falls
meas tran oc0 find v(OUTc) at=1.5u
meas tran cheld min v(OUTc) from=1.5u to=6u
meas tran tokc when v(xc.OK)=thr rise=2
let trc = 0
meas tran trc when v(OUTc)=thr fall=1
if ( oc0 > 0.9*vv & trc > tokc )
  let cf = cheld/vv
  let hr = (trc - tokc)*1e6
  echo "restart_held_min_frac_vdd = $&cf"
  echo "holdoff_after_restart_us = $&hr"
end
* d: an OK dip alone does not set RST
meas tran od0 find v(OUTd) at=4.9u
meas tran dmax max v(OUTd) from=4.9u to=12u
if ( od0 < 0.1*vv )
  let df = dmax/vv
  echo "okdip_out_max_frac_vdd = $&df"
end
.endc
