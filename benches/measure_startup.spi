* Measures of the startup deck. Needs v(vdd), v(xdut.vref) and a source vtend
* whose value is the end of the run. vref_err_pct: VREF when VDD first rises
* through 2.45 V against VREF 1 us before the end, in percent of the latter.
.control
let t_end = @vtend[dc] - 1e-6
meas tran vref_ramp find v(xdut.vref) when v(vdd)=2.45 rise=1
meas tran vref_settled find v(xdut.vref) at=$&t_end
let vref_err_pct = abs(vref_ramp - vref_settled)/vref_settled*100
print vref_err_pct
.endc
