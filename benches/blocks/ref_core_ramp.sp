* ref_core on a supply ramp 0 -> 3.6 V
* vref_err_pct: VREF when VDD first reaches 2.45 V against its final value;
* t99_us: VREF within 1 %; t_ok_us: REF_OK rises.
.param tramp=10u
.param tend=100u
.include ../../cells/ref_core.spice
vsup sup 0 pwl(0 0 {tramp} 3.6 {tend} 3.6)
rsup sup vdd 1
.include ref_core_loads.spi
vte te 0 {tend}
vtr tr 0 {tramp}
.control
save v(vdd) v(vref) v(refok)
let tend = @vte[dc]
let tmax = @vtr[dc]/500
tran $&tmax $&tend 0 $&tmax
let t_fin = tend*0.999
meas tran vref_end find v(vref) at=$&t_fin
let v_lo = 0.99*vref_end
meas tran vref_at find v(vref) when v(vdd)=2.45 rise=1
meas tran t99 when v(vref)=v_lo rise=1
meas tran t_ok when v(refok)=1.0 rise=1
let vref_err_pct = 100*abs(vref_at - vref_end)/vref_end
let t99_us = t99*1e6
let t_ok_us = t_ok*1e6
print vref_err_pct t99_us t_ok_us
.endc
