* deglitch_droop2: two droops 1 us apart
.include ../../cells/deglitch.spice
.include ../../cells/rst_out.spice

vdd  vdda 0 {vdd}
rvdd vdda VDD 1
vddl vddla 0 {vdd}
rvddl vddla VDDL 1
* two 80 ns BAD pulses (the longest a 50 ns droop gives); OK low and IB
* at 50 % for 1 us after the first, as the reference does on a droop
vin  ina 0 pwl(0 0 1u 0 1.01u {vdd} 1.08u {vdd} 1.09u 0 2u 0 2.01u {vdd} 2.08u {vdd} 2.09u 0)
vok  oka 0 pwl(0 {vdd} 1u {vdd} 1.05u 0 2u 0 2.5u {vdd})
vsw  sw 0 pwl(0 0 1u 0 1.01u 1 2u 1 2.5u 0)

* bias sink with the sag
.subckt snk ib sw k=1
bref 0 nb i = 0.10u*{k}*(temper+273.15)/300.15*(1 - 0.5*v(sw))
xmd nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo ib nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends snk

* one leg: deglitch, rst_out, RST_N load
.subckt leg VDD VDDL INA OKA SW OUT k=1
rin INA IN 10k
rok OKA OK 100k
xs  IB SW snk k={k}
xd  VDD 0 IN IB OK OUT deglitch
xo  VDDL 0 OUT RN rst_out
rpu VDDL RN 100k
cpu RN 0 1p
.ends leg

xn VDD VDDL ina oka sw OUTn leg k=1
xf VDD VDDL ina oka sw OUTf leg k=1.2

.control
set num_threads=1
save v(VDD) v(xn.IN) v(OUTn) v(OUTf) v(xn.xd.X) v(xf.xd.X)
tran 0.5n 4u
meas tran vv find v(VDD) at=0.5u
let thr = vv/2
* stimulus: two pulses
meas tran tp2 when v(xn.IN)=thr rise=2
meas tran on0 find v(OUTn) at=0.9u
meas tran nmax max v(OUTn) from=1u to=4u
meas tran fmax max v(OUTf) from=1u to=4u
meas tran xn2 find v(xn.xd.X) at=1.99u
meas tran xf2 find v(xf.xd.X) at=1.99u
meas tran xpk max v(xf.xd.X) from=1u to=4u
if ( tp2 > 1.9u & on0 < 0.1*vv )
  let a = nmax/vv
  let b = fmax/vv
  echo "droop2_out_max_frac_vdd_n = $&a"
  echo "droop2_out_max_frac_vdd_f = $&b"
  echo "x_before_second_v_n = $&xn2"
  echo "x_before_second_v_f = $&xf2"
  echo "x_peak_v_f = $&xpk"
end
.endc
