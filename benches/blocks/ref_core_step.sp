* ref_core on the 3.3 -> 2.3 V step
* VREF must be within 1 % of its DC value before the edge (dc_err_pct) and
* within 20 mV of it from the edge to 30 us after (sag_mv, rise_mv).
.include ../../cells/ref_core.spice
vsup sup 0 dc 3.3 pwl(0 0 5u 3.3 600u 3.3 600.01u 2.3)
rsup sup vdd 1
.include ref_core_loads.spi
* the DC check starts near the operating point: at ss -40 C the solver
* otherwise stops near the zero state, where the push is only nanoamperes
.nodeset v(vref)=1.15
.control
save v(vdd) v(vref) v(xref.pg) v(xref.pc) v(refok) i(vsup)
tran 2n 630u 0 10n
meas tran v_pre find v(vref) at=599.99u
meas tran v_min min v(vref) from=600u to=630u
meas tran v_max max v(vref) from=600u to=630u
meas tran ok_min min v(refok) from=600u to=630u
let sag_mv = (v_pre - v_min)*1000
let rise_mv = (v_max - v_pre)*1000
print sag_mv rise_mv
* DC value at 3.3 V
op
let dc_err_pct = 100*abs(tran1.v_pre - v(vref))/v(vref)
print dc_err_pct
.endc
