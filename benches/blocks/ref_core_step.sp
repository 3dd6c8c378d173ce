* ref_core alone on the supply step 3.3 -> 2.3 V (10 ns edge, through 1 ohm) at
* 20 us (design review DR7): VREF, the gate lines and the bias currents.
* IBC and IBD sink from 2.0 V and 1.8 V (PMOS diodes' gates in the blocks).
.include ../../cells/ref_core.spice
vsup sup 0 pwl(0 0 5u 3.3 60u 3.3 60.01u 2.3)
rsup sup vdd 1
vbc ibc_n 0 1.8
vbd ibd_n 0 1.8
xref vdd 0 vref ibc_n ibd_n ref_core
.control
save v(vdd) v(vref) v(xref.pg) v(xref.pc) i(vbc) v(xref.d1) v(xref.vg) v(xref.s1)
tran 1n 64u 0 10n
meas tran vref_pre find v(vref) at=59.99u
meas tran vref_min min v(vref) from=60u to=64u
meas tran ibc_pre find i(vbc) at=59.99u
meas tran ibc_min min i(vbc) from=60u to=64u
let sag_mv = (vref_pre - vref_min)*1000
print sag_mv
linearize
wrdata /tmp/kx/refstep.txt v(vdd) v(vref) v(xref.pg) v(xref.pc) i(vbc) v(xref.d1) v(xref.vg) v(xref.s1)
.endc
