* model: VREF against supply
* DC for the sweep; the threshold deck's supply for the transient
vsup vdd 0 dc 3.2 pwl(0 0 20u 3.1 1m 3.1 1.7m 2.0)
xref vdd 0 vref ibc ibd refok ref_core
* next stages' input devices
* comparator's bias diode, current through vic
xlc ibcd ibcd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vic ibcd ibc 0
* deglitch's bias diode, current through vid
xld ibdd ibdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vid ibdd ibd 0
* deglitch's OK inverter
xlop okb refok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlon okb refok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.control
set wr_singlescale
set wr_vecnames
* supply sweep from above the trip
dc vsup 3.2 2.0 -0.01
wrdata vref_vdd.txt v(vref) i(vic) i(vid) v(refok)
* on the threshold deck's falling ramp
save v(vdd) v(vref)
tran 100n 1.7m 0 500n
meas tran vref_ramp_v find v(vref) when v(vdd)=2.5 fall=1 from=1m
meas tran vref_start_v find v(vref) at=0.99m
.endc
.end
