* deglitch_pulse: short-pulse rejection
.include ../../cells/deglitch.spice
.include ../../cells/rst_out.spice

vdd  vdda 0 {vdd}
rvdd vdda VDD 1
vddl vddla 0 {vdd}
rvddl vddla VDDL 1

.subckt pleg VDD VDDL OUT pw=80 ibk=1
vin INA 0 pwl(0 0 100n 0 110n {vdd} {(100+pw)*1n} {vdd} {(110+pw)*1n} 0)
rin INA IN 10k
bib IB 0 i={0.10u*ibk*(temper+273.15)/300.15}
rok VDD OK 100k
xd  VDD 0 IN IB OK OUT deglitch
xo  VDDL 0 OUT RN rst_out
rpu VDDL RN 100k
cpu RN 0 1p
.ends pleg

* pulses 60..240 ns at 1.2 x IB (f) and 1 x IB (n)
xf60 VDD VDDL of60 pleg pw=60 ibk=1.2
xf80 VDD VDDL of80 pleg pw=80 ibk=1.2
xf100 VDD VDDL of100 pleg pw=100 ibk=1.2
xf120 VDD VDDL of120 pleg pw=120 ibk=1.2
xf140 VDD VDDL of140 pleg pw=140 ibk=1.2
xf160 VDD VDDL of160 pleg pw=160 ibk=1.2
xf180 VDD VDDL of180 pleg pw=180 ibk=1.2
xf200 VDD VDDL of200 pleg pw=200 ibk=1.2
xf220 VDD VDDL of220 pleg pw=220 ibk=1.2
xf240 VDD VDDL of240 pleg pw=240 ibk=1.2
xn60 VDD VDDL on60 pleg pw=60 ibk=1
xn80 VDD VDDL on80 pleg pw=80 ibk=1
xn100 VDD VDDL on100 pleg pw=100 ibk=1
xn120 VDD VDDL on120 pleg pw=120 ibk=1
xn140 VDD VDDL on140 pleg pw=140 ibk=1
xn160 VDD VDDL on160 pleg pw=160 ibk=1
xn180 VDD VDDL on180 pleg pw=180 ibk=1
xn200 VDD VDDL on200 pleg pw=200 ibk=1
xn220 VDD VDDL on220 pleg pw=220 ibk=1
xn240 VDD VDDL on240 pleg pw=240 ibk=1

.save v(VDD) v(of60) v(on60) v(of80) v(on80) v(of100) v(on100) v(of120) v(on120) v(of140) v(on140) v(of160) v(on160) v(of180) v(on180) v(of200) v(on200) v(of220) v(on220) v(of240) v(on240) v(xf80.IN) v(xf80.xd.X)
.control
set num_threads=1
tran 0.2n 600n
meas tran vv find v(VDD) at=50n
* check the stimulus: the 80 ns pulse is 80 ns wide at VDD/2
meas tran t1 when v(xf80.IN)={vdd/2} rise=1
meas tran t2 when v(xf80.IN)={vdd/2} fall=1
let pw80 = (t2 - t1)*1e9
meas tran xpk80 max v(xf80.xd.X)
let longest_f = -1
let longest_n = -1
let pass80_f = 0
let seen_f = 0
let seen_n = 0
let pass80_n = 0
foreach w 60 80 100 120 140 160 180 200 220 240
  meas tran mf max v(of$w)
  meas tran mn max v(on$w)
  if ( mf < vv/2 & seen_f = 0 )
    let longest_f = $w
  else
    let seen_f = 1
    if ( $w = 80 )
      let pass80_f = 1
    end
  end
  if ( mn < vv/2 & seen_n = 0 )
    let longest_n = $w
  else
    let seen_n = 1
    if ( $w = 80 )
      let pass80_n = 1
    end
  end
end
echo "stim_pulse80_width_ns = $&pw80"
echo "x_peak_80ns_fastbias_v = $&xpk80"
echo "longest_rejected_ns_ptat_x1p2 = $&longest_f"
echo "longest_rejected_ns_ptat_x1 = $&longest_n"
echo "pulse80_passes_ptat_x1p2 = $&pass80_f"
echo "pulse80_passes_ptat_x1 = $&pass80_n"
.endc
