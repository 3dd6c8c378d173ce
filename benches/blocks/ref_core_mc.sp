* ref_core: VREF at three temperatures
vdd vdd 0 {vdd}
* VREF forced
* A plain operating point may land on the low or the unstable state of a
* sample that has three. Where i(vf), the current that the core pushes into
* VREF, changes sign, the source carries nothing: that point is an
* operating point of the free core, and the highest one is the started state.
vf vref 0 dc 1.8
xref vdd 0 vref ibc ibd refok ref_core
* next stages
xlc ibc ibc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld ibd ibd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlop okb refok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlon okb refok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.control
* -40 C
option temp=-40
dc vf 1.8 0 -0.025
wrdata push_m40.txt i(vf)
* 27 C
option temp=27
dc vf 1.8 0 -0.025
wrdata push_27.txt i(vf)
* 105 C
option temp=105
dc vf 1.8 0 -0.025
wrdata push_105.txt i(vf)
let sweeps_done = 3
print sweeps_done
.endc
