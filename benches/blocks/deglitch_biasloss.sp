* deglitch_biasloss: RST when IB collapses
.include ../../cells/deglitch.spice
.include ../../cells/rst_out.spice
vdd  vdda 0 {vdd}
rvdd vdda VDD 1
vddl vddla 0 {vdd}
rvddl vddla VDDL 1
vin  ina 0 0
rin  ina IN 10k
* the bias sink, cut at 1 us in 10 ns: a B source so that it follows the corner's temperature
vsw  sw 0 pwl(0 1 1u 1 1.01u 0)
bib  IB 0 i={0.10u*(temper+273.15)/300.15}*v(sw)
vok  oka 0 {vdd}
rok  oka OK 100k
xd   VDD 0 IN IB OK OUT deglitch
xo   VDDL 0 OUT RN rst_out
rpu  VDDL RN 100k
cpu  RN 0 1p
.save v(OUT) v(VDD)
.control
set num_threads=1
tran 5n 10u
meas tran vv find v(VDD) at=0.9u
meas tran out0 find v(OUT) at=0.9u
meas tran tr when v(OUT)={vdd/2} rise=1
let dt_us = -1
if ( tr > 1u )
  let dt_us = (tr - 1u)*1e6
end
let f0 = out0/vv
echo "biased_out_frac_vdd = $&f0"
echo "bias_loss_to_rst_us = $&dt_us"
.endc
