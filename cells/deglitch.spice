* kudmon deglitch

.subckt deglitch VDD VSS IN IB OK OUT

* bias diode
* (long L for mirror matching at 0.1 uA, weak inversion)
xmpd  IB  IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the gate line to VDD on a supply step
* (0.29 pF against the line's 20 fF of wire and sink junctions to VSS)
xcb   IB  VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* starved charge source, 4 x IB
* (a tenth of X's charge at tt; the resistor below gives the rest, so IB at
* 50 % adds only 7..12 % to the set time)
xmpc1 nc IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc2 nc IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc3 nc IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc4 nc IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps  X   INB nc  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VDD-tracking charge path
* (0.63 Mohm at tt: (VDD - X)/R grows with VDD as the Schmitt's trip does;
* off while BAD = 0, so no idle current)
xmpr  nr0 INB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1   nr0 nr1 VSS sky130_fd_pr__res_high_po w=0.35 l=165
xr2   nr1 nr2 VSS sky130_fd_pr__res_high_po w=0.35 l=165
xr3   nr2 nr3 VSS sky130_fd_pr__res_high_po w=0.35 l=165
xr4   nr3 X   VSS sky130_fd_pr__res_high_po w=0.35 l=165

* timing capacitor
* (0.16 pF, five times the 30 fF of X's parasitics)
xcx   X VSS sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
cw_x  X VSS 3f

* fast clear, open whatever OK is
* (5 kohm in all: CX empties in about 2 ns; MNE opens it without bias)
xmnd  X   INB ns  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmne  ns  BOK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset default: X to VDD without bias
xmpf  X   BOK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input inverter
xmpi  INB IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmni  INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias detect
* A wide PMOS on the gate line (80 x the diode) against a long NMOS stack
* (0.2..0.65 uA): bd = VDD with bias, VSS without (threshold 4..31 nA of
* IB). The stack's gates sit on VDD, so on an unbiased ramp the gate line
* follows VDD and the PMOS stays off.
xmpdet bd  IB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnk1  bd  VDD k1  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk2  k1  VDD k2  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk3  k2  VDD k3  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk4  k3  VDD k4  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk5  k4  VDD k5  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk6  k5  VDD k6  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk7  k6  VDD k7  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk8  k7  VDD k8  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk9  k8  VDD k9  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk10 k9  VDD k10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk11 k10 VDD k11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk12 k11 VDD k12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk13 k12 VDD k13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk14 k13 VDD k14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk15 k14 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds bd at VSS on a fast unbiased ramp
* (the PMOS's 20 fF drain junction would lift it while the stack is weak)
xcbd   bd  VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* squaring inverters, the first long
xmpb1  bdb bd  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb1  bdb bd  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpb2  BOK bdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb2  BOK bdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Schmitt trigger on X, output S
* (wide PMOS stack, long NMOS stack: the rising trip sits near
* VDD - |Vtp|, which rises at ff/hot where the ramp is fast)
xms1  p1  X  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2  S   X  p1  VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3  p1  S  VSS VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4  n1  X  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms5  S   X  n1  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms6  n1  S  VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* TRIP = not S
* (long: TRIP falls over a few ns, which keeps a 2 ns transient step from
* flipping the latch below)
xmpt  TRIP S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnt  TRIP S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OK input inverter
* (long: OK may rise slowly and sit mid-rail for a while)
xmpk  OKB OK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk  OKB OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold-off: CH charged by about IB / 10
* T_hold = C_CH x V_trip / I_CH: 72, 103 and 47 us at tt, ss_cold and
* ff_hot, 59 us at tt 105 C (block bench deglitch_ok). It outlasts VREF's
* last 1 % after REF_OK rises on a 10 us ramp (24..52 us, longest when hot).
* On the 1 ms ramp REF_OK rises by about 2.1 V at every corner (1.96..2.13 V
* at 105 C, make ref-refok), so the hold-off ends before the rising threshold.
* (MPH 0.42/17: about IB / 10; CH 23 x 23 um, about 1.1 pF, sets the length)
xmph  CH  IB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
xch   CH  VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* restart: OK low empties CH
xmnh  CH  OKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold-off detector: CH against an NMOS threshold
* The trip is a gate voltage to VSS, so a fall of VDD neither moves it nor
* ends the hold-off, which alone holds a set reset until TRIP follows.
* (pull-up about 0.4 IB: 58 nA more idle current at tt once the hold-off
* has ended, block bench deglitch_nobias)
xmph1 HB1 IB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnh1 HB1 CH  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* without bias HB1 high, so HOLD high
xmpz  HB1 BOK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long: HB1 crosses its trip slowly
xmph2 HB2 HB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnh2 HB2 HB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* HOLD high while the hold-off runs
xmph3 HOLD HB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnh3 HOLD HB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset latch: RSTB = not (TRIP or (OUT and HOLD))
* TRIP sets; OUT holds itself while HOLD is high; OK never sets
xmla  RSTB TRIP VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb  RSTB OUT  la   VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlc  la   HOLD VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* (TRIP's PMOS at VDD: the node between the stacks charges from VDD, never
* from RSTB, so TRIP's fall cannot dump charge into a held RSTB)
xmlf  lp   TRIP VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmld  RSTB OUT  lp   VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmle  RSTB HOLD lp   VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power-up in RST
* (with TRIP low both states hold; the weak pull-up above and this MIM
* make RSTB rise far slower than OUT, so the latch wakes up set even when
* the bias is there before the logic works)
xcr   RSTB VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* output inverter
* (drives rst_out's 4 um gate and its inverter, about 30 fF)
xmpo  OUT RSTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmno  OUT RSTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends deglitch
