* ref_core alone: operating point, VREF over temperature and supply, bias currents.
* IBC and IBD sink from 2.0 V (a PMOS diode's gate in the blocks that take them).
.include ../../cells/ref_core.spice
vdd vdd 0 {vdd}
vbc ibc_n 0 2.0
vbd ibd_n 0 2.0
xref vdd 0 vref ibc_n ibd_n ref_core
.control
set num_threads=1
op
print v(vref) i(vdd) i(vbc) i(vbd)
print v(xref.pg) v(xref.d1) v(xref.d2) v(xref.s1) v(xref.s2) v(xref.vg) v(xref.e)
dc temp -40 105 5
meas dc vref_min min v(vref)
meas dc vref_max max v(vref)
let tc_ppm = (vref_max - vref_min)/1.2/145*1e6
print tc_ppm
dc vdd 2.2 3.6 0.05
meas dc vref_24 find v(vref) at=2.4
meas dc vref_355 find v(vref) at=3.55
let line_mv = (vref_355 - vref_24)*1000
print line_mv
.endc
