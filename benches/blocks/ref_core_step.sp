* ref_core alone on the supply step 3.3 -> 2.3 V (10 ns edge, through 1 ohm) at
* 400 us, after start-up (design review DR7): the filtered output VREF, the
* core's own VREF, the gate lines and the bias current IBC. IBC and IBD sink
* from 1.8 V (the PMOS diodes' gates in the blocks that take them).
* Figures: sag_mv (output), core_sag_mv (core), ibc_left_pct (lowest IBC
* over the 4 us after the step, in percent of IBC before it).
.include ../../cells/ref_core.spice
vsup sup 0 pwl(0 0 5u 3.3 400u 3.3 400.01u 2.3)
rsup sup vdd 1
vbc ibc_n 0 1.8
vbd ibd_n 0 1.8
xref vdd 0 vref ibc_n ibd_n ref_core
.control
save v(vdd) v(vref) v(xref.vref) v(xref.pg) v(xref.pc) i(vbc) v(xref.d1) v(xref.vg) v(xref.s1)
tran 1n 404u 0 10n
meas tran vcore_pre find v(xref.vref) at=399.99u
meas tran vcore_min min v(xref.vref) from=400u to=404u
meas tran vref_pre find v(vref) at=399.99u
meas tran vref_min min v(vref) from=400u to=404u
meas tran ibc_pre find i(vbc) at=399.99u
meas tran ibc_min max i(vbc) from=400u to=404u
let ibc_left_pct = ibc_min/ibc_pre*100
print ibc_left_pct
let sag_mv = (vref_pre - vref_min)*1000
let core_sag_mv = (vcore_pre - vcore_min)*1000

print sag_mv core_sag_mv
.endc
