* ref_core: current into a forced VREF
vdd vdd 0 {vdd}
* VREF forced
* i(vf) is the net current that the core pushes into VREF. Swept to 1.8 V,
* past the 1.4 V asked, so that a sample set high still shows its crossing.
vf vref 0 dc 0
xref vdd 0 vref ibc ibd refok ref_core
* next stages
xlc ibc ibc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld ibd ibd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlop okb refok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlon okb refok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.control
* sweep up
dc vf 0 1.8 0.005
wrdata push_up.txt i(vf)
* sweep down
dc vf 1.8 0 -0.005
wrdata push_down.txt i(vf)
let vf_end = v(vref)[length(v(vref)) - 1]
print vf_end
.endc
