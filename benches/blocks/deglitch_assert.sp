* deglitch_assert: assertion delay (IN rising to OUT rising, both at VDD/2) and
* recovery after IN falls, for five bias levels side by side:
*   a, b, c: IB = 0.10 uA x (T/300.15 K) x 1, 0.8, 1.2 (PTAT at the corner's
*            temperature, process -20 % / +20 %);
*   d, e:    IB = 0.06 uA and 0.15 uA (x0.6 and x1.5 of 0.10 uA).
* IN: 0 -> VDD at 100 ns (10 ns edge), back to 0 at 700 ns, through 10 kohm.
* Each OUT drives an rst_out (its next stage) with 100 kohm / 1 pF on RST_N.
* Supplies through 1 ohm; the loads have their own supply.
.include ../../cells/deglitch.spice
.include ../../cells/rst_out.spice

vdd  vdda 0 {vdd}
rvdd vdda VDD 1
vddl vddla 0 {vdd}
rvddl vddla VDDL 1
vin  ina 0 pwl(0 0 100n 0 110n {vdd} 700n {vdd} 710n 0)

.subckt leg VDD VDDL INA IB OUT
rin INA IN 10k
xd  VDD 0 IN IB OUT deglitch
xo  VDDL 0 OUT RN rst_out
rpu VDDL RN 100k
cpu RN 0 1p
.ends leg

* ideal bias sinks of the bench (ref_core's IBD stands here)
bia IBa 0 i={0.10u*(temper+273.15)/300.15}
bib IBb 0 i={0.08u*(temper+273.15)/300.15}
bic IBc 0 i={0.12u*(temper+273.15)/300.15}
iid IBd 0 0.06u
iie IBe 0 0.15u
xa VDD VDDL ina IBa OUTa leg
xb VDD VDDL ina IBb OUTb leg
xc VDD VDDL ina IBc OUTc leg
xd VDD VDDL ina IBd OUTd leg
xe VDD VDDL ina IBe OUTe leg

.save v(VDD) v(xa.IN) v(OUTa) v(OUTb) v(OUTc) v(OUTd) v(OUTe) v(xa.xd.X)
.control
set num_threads=1
tran 0.1n 1000n
meas tran vv   find v(VDD) at=50n
meas tran tin  when v(xa.IN)={vdd/2} rise=1
meas tran tinf when v(xa.IN)={vdd/2} fall=1
meas tran ta when v(OUTa)={vdd/2} rise=1
meas tran tb when v(OUTb)={vdd/2} rise=1
meas tran tc when v(OUTc)={vdd/2} rise=1
meas tran td when v(OUTd)={vdd/2} rise=1
meas tran te when v(OUTe)={vdd/2} rise=1
meas tran tfa when v(OUTa)={vdd/2} fall=1
meas tran txa when v(xa.xd.X)={0.1*vdd} fall=1
* a measure that found no event leaves its variable undefined: print -1
let t_a = -1
let t_b = -1
let t_c = -1
let t_d = -1
let t_e = -1
let rec_x = -1
let rec_out = -1
if ( ta > tin )
  let t_a = (ta - tin)*1e9
end
if ( tb > tin )
  let t_b = (tb - tin)*1e9
end
if ( tc > tin )
  let t_c = (tc - tin)*1e9
end
if ( td > tin )
  let t_d = (td - tin)*1e9
end
if ( te > tin )
  let t_e = (te - tin)*1e9
end
if ( txa > tinf )
  let rec_x = (txa - tinf)*1e9
end
if ( tfa > tinf )
  let rec_out = (tfa - tinf)*1e9
end
echo "delay_ns_ptat_x1 = $&t_a"
echo "delay_ns_ptat_x0p8 = $&t_b"
echo "delay_ns_ptat_x1p2 = $&t_c"
echo "delay_ns_ib_0p06u = $&t_d"
echo "delay_ns_ib_0p15u = $&t_e"
echo "recovery_x_to_10pct_ns = $&rec_x"
echo "recovery_out_fall_ns = $&rec_out"
.endc
