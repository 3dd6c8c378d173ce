* ref_core: operating point, temperature, supply
.include ../../cells/ref_core.spice
vdd vdd 0 {vdd}
.include ref_core_loads.spi
.control
set num_threads=1
op
print v(vref) i(vdd) v(refok) v(xref.ok1) v(xref.pg) v(xref.pc) v(xref.s1) v(xref.vg)
* REF_OK on a slow supply sweep
dc vdd 1.0 3.6 0.01
meas dc vdd_ok when v(refok)=1.0 rise=1
meas dc vref_at_ok find v(vref) when v(refok)=1.0 rise=1
* VDD below which VREF is under TAP at code 16 (0.48 VDD): release unsafe
let tap16 = 0.48*v(vdd)
meas dc vdd_unsafe when v(vref)=tap16 rise=1
* REF_OK at the lowest supply where release may be due
meas dc ok_245 find v(refok) at=2.45
* line change from 2.3 to 3.59 V
meas dc vref_23 find v(vref) at=2.3
meas dc vref_36 find v(vref) at=3.59
let line_mv = (vref_36 - vref_23)*1000
print line_mv
* temperature
dc temp -40 105 5
meas dc vref_min min v(vref)
meas dc vref_max max v(vref)
let tc_ppm = (vref_max - vref_min)/1.2/145*1e6
print tc_ppm
.endc
