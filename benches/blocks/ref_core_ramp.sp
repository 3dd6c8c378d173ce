* ref_core alone on a supply ramp 0 -> 3.6 V in {tramp} (default 10 us), through
* 1 ohm, then held to 60 us. Figures: vref_err_pct, VREF (the filtered output)
* when VDD first reaches 2.45 V against its value at the end, in percent;
* t_core_us, when the core's own VREF first reaches 1.1 V, in us.
.param tramp=10u
.include ../../cells/ref_core.spice
vsup sup 0 pwl(0 0 {tramp} 3.6 60u 3.6)
rsup sup vdd 1
vbc ibc_n 0 1.8
vbd ibd_n 0 1.8
xref vdd 0 vref ibc_n ibd_n ref_core
.control
save v(vdd) v(vref) v(xref.vref)
tran 5n 60u 0 50n
meas tran vref_at find v(vref) when v(vdd)=2.45 rise=1
meas tran vref_end find v(vref) at=59.9u
meas tran t_core when v(xref.vref)=1.1 rise=1
let vref_err_pct = 100*abs(vref_at - vref_end)/vref_end
let t_core_us = t_core*1e6
print vref_err_pct t_core_us
.endc
