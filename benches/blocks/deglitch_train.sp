* deglitch_train: droop train
.include ../../cells/deglitch.spice
.include ../../cells/rst_out.spice

vdd  vdda 0 {vdd}
rvdd vdda VDD 1
vddl vddla 0 {vdd}
rvddl vddla VDDL 1
* ten 50 ns pulses every 200 ns
vin  ina 0 pulse(0 {vdd} 100n 10n 10n 40n 200n 10)

.subckt tleg VDD VDDL INA OUT ibk=1
rin INA IN 10k
bib IB 0 i={0.10u*ibk*(temper+273.15)/300.15}
rok VDD OK 100k
xd  VDD 0 IN IB OK OUT deglitch
xo  VDDL 0 OUT RN rst_out
rpu VDDL RN 100k
cpu RN 0 1p
.ends tleg

xf VDD VDDL ina OUTf tleg ibk=1.2
xn VDD VDDL ina OUTn tleg ibk=1

.save v(VDD) v(xf.IN) v(OUTf) v(OUTn) v(xf.xd.X) v(xn.xd.X)
.control
set num_threads=1
tran 0.2n 2.2u
meas tran vv find v(VDD) at=50n
meas tran npulse when v(xf.IN)={vdd/2} rise=10
meas tran w1a when v(xf.IN)={vdd/2} rise=1
meas tran w1b when v(xf.IN)={vdd/2} fall=1
let wid = (w1b - w1a)*1e9
meas tran outf max v(OUTf) from=0 to=2.2u
meas tran outn max v(OUTn) from=0 to=2.2u
meas tran xpkf max v(xf.xd.X) from=0 to=2.2u
meas tran xrestf find v(xf.xd.X) at=1.9u
let ok = 0
if ( npulse > 1.9u & outf < vv/2 & outn < vv/2 )
  let ok = 1
end
echo "train_pulse_width_ns = $&wid"
echo "train_out_max_v_ptat_x1p2 = $&outf"
echo "train_out_max_v_ptat_x1 = $&outn"
echo "train_x_peak_v_ptat_x1p2 = $&xpkf"
echo "train_x_rest_before_last_v = $&xrestf"
echo "train_no_out = $&ok"
.endc
