* Measures of the function deck (a control block run after its analysis).
* Needs v(vdd), v(rh) = RST_N - VDD/2, and a source vtfrom whose value is the
* time from which the falling crossing is sought. vfall_v: VDD at the first
* falling crossing of rh after it; vrise_v: VDD at the first rising crossing
* after that; hyst_mv = vrise_v - vfall_v (negative if the rise comes lower).
.control
let t_from = @vtfrom[dc]
meas tran t_fall when v(rh)=0 fall=1 from=$&t_from
meas tran vfall_v find v(vdd) when v(rh)=0 fall=1 from=$&t_from
meas tran vrise_v find v(vdd) when v(rh)=0 rise=1 from=$&t_fall
let hyst_mv = (vrise_v - vfall_v)*1000
print hyst_mv
.endc
