* The cells of bench trim
* ref_core: native-NMOS bandgap
.subckt ref_core VDD VSS VREF IBC IBD REF_OK
xm1 d1 pc s1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1.2
.ends ref_core
