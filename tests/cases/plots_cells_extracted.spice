* The cells of bench trim
* ref_core, extracted by Magic
.subckt ref_core VDD VSS VREF IBC IBD REF_OK
X1 pc VREF d1 VSS sky130_fd_pr__nfet_05v0_nvt ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=1.2
.ends
* divider
.subckt divider VDD VSS TAP HYS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
.ends divider
