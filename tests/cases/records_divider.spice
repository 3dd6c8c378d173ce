* divider excerpt: the lines that the model records read
.subckt divider VDD VSS TAP HYS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xin0 nt0 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static inverter pull-down
xinb4 pt4 nt4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static inverter pull-down
xsw hb HYS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; hysteresis switch
xch16s0 tap16 VSS sky130_fd_pr__cap_mim_m3_1 w=19.595 l=19.595 ; tap 16 to VSS (1.559 pF in 2)
xch16s1 tap16 VSS sky130_fd_pr__cap_mim_m3_1 w=19.595 l=19.595 ; tap 16 to VSS (1.559 pF in 2)
xcav0 VDD TAP sky130_fd_pr__cap_mim_m3_1 w=7.27 l=7.27 ; TAP to VDD (0.110 pF in 1)
xcak00 nt0 TAP sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; TAP to the complement of code bit 0 (0.003 pF in 1)
xcak40 pt4 TAP sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715 ; TAP to the complement of code bit 4 (0.030 pF in 1)
xcak41 pt4 TAP sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715 ; a second half (0.020 pF in 2)
.ends divider
