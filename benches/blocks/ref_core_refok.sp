* ref_core: REF_OK's trip
vdd vdd 0 {vdd}
* R_OK's current steered
* The runner's copy of the cell has ok1 on a port and the meter vrok in
* series with R_OK; isteer takes current from ok1 while the core stays
* settled.
isteer ok1 0 dc 0
xref vdd 0 vref ibc ibd refok ok1 ref_core_steer
* next stages
xlc ibc ibc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld ibd ibd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlop okb refok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlon okb refok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.control
* settled
op
let i_set_na = i(v.xref.vrok)*1e9
let ok1_set_v = v(ok1)
let vref_set_v = v(vref)
print i_set_na ok1_set_v vref_set_v
let imax = 0.99*i(v.xref.vrok)
let istep = -i(v.xref.vrok)/500
* R_OK's current rising
dc isteer $&imax 0 $&istep
let irok = i(v.xref.vrok)*1e9
let okm = v(refok) - 0.5*v(vdd)
meas dc i_trip_na find irok when okm=0 rise=1
meas dc ok1_trip_v find v(ok1) when okm=0 rise=1
* slow supply sweep from 1.0 V
dc vdd 1.0 3.6 0.002
let okv = v(refok) - 0.5*v(vdd)
meas dc vdd_ok_v find v(vdd) when okv=0 rise=1
meas dc vref_at_ok_v find v(vref) when okv=0 rise=1
meas dc ok1_at_ok_v find v(ok1) when okv=0 rise=1
meas dc ok1_33_v find v(ok1) at=3.3
.endc
