* deglitch_nobias: reset default and idle current
.include ../../cells/deglitch.spice
.include ../../cells/rst_out.spice

vdda vdd_a 0 {vdd}
rvdda vdd_a VDDa 1
vddb vdd_b 0 {vdd}
rvddb vdd_b VDDb 1
vddc vdd_c 0 {vdd}
rvddc vdd_c VDDc 1
vddd vdd_d 0 {vdd}
rvddd vdd_d VDDd 1
vddl vddla 0 {vdd}
rvddl vddla VDDL 1

.subckt nleg VDD VDDL INA OKA IB OUT
rin INA IN 10k
rok OKA OK 100k
xd  VDD 0 IN IB OK OUT deglitch
xo  VDDL 0 OUT RN rst_out
rpu VDDL RN 100k
cpu RN 0 1p
.ends nleg

vina ina 0 0
vinb inb 0 {vdd}
vinc inc 0 0
vind ind 0 0
iba IBa 0 0
ibb IBb 0 0
bic IBc 0 i={0.10u*(temper+273.15)/300.15}
* a, b, e: no bias (IN 0 and VDD, OK low and high): RST
* c: 0.10 uA PTAT, released: idle current; d: 0.06 uA: still released
voklo oklo 0 0
vokhi okhi 0 {vdd}
xa VDDa VDDL ina oklo IBa OUTa nleg
xb VDDb VDDL inb okhi IBb OUTb nleg
xc VDDc VDDL inc okhi IBc OUTc nleg
ibd IBd 0 0.06u
xd VDDd VDDL ind okhi IBd OUTd nleg
ibe IBe 0 0
xe VDDL VDDL ina okhi IBe OUTe nleg

.save v(OUTe) v(OUTa) v(OUTb) v(OUTc) v(OUTd) i(vddc) v(VDDc)
.control
set num_threads=1
tran 1n 2u
meas tran vv find v(VDDc) at=1u
meas tran outa min v(OUTa) from=0.5u to=2u
meas tran outb min v(OUTb) from=0.5u to=2u
meas tran oute min v(OUTe) from=0.5u to=2u
meas tran outc max v(OUTc) from=0.5u to=2u
meas tran outd max v(OUTd) from=0.5u to=2u
meas tran iidle avg i(vddc) from=1u to=2u
let iidle_ua = -iidle*1e6
let fa = outa/vv
let fb = outb/vv
let fe = oute/vv
let fc = outc/vv
let fd = outd/vv
echo "nobias_in0_out_min_frac_vdd = $&fa"
echo "nobias_in1_out_min_frac_vdd = $&fb"
echo "nobias_in0_okhigh_out_min_frac_vdd = $&fe"
echo "biased_in0_out_max_frac_vdd = $&fc"
echo "biased_x0p6_in0_out_max_frac_vdd = $&fd"
echo "idle_current_ua = $&iidle_ua"
.endc
