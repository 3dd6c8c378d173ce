* Measures of the threshold deck. Needs v(vdd), v(rh) = RST_N - VDD/2 and a
* source vtfrom. vth_fall_v: VDD at the first falling crossing of rh after it.
.control
let t_from = @vtfrom[dc]
meas tran vth_fall_v find v(vdd) when v(rh)=0 fall=1 from=$&t_from
.endc
