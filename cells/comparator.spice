* kudmon comparator

.subckt comparator VDD VSS INP INM IB OUT

* bias diode
xmb0 IB IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the gate line to VDD on a supply step
* (0.5 pF, some 15 times the line's wire and sink junctions to VSS: with
* 0.1 pF the line lost 0.2 V of VSG on the 1 V step)
xcb IB VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* tail, 8 x IB
* (2.2 uA at tt: most of it recharges CS after TAP's fall drags it down
* through M2's gate)
xmt1 CS IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 CS IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 CS IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 CS IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5 CS IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6 CS IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt7 CS IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt8 CS IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, n-well on CS
* (W/L 100, weak inversion: |VGS| 1.06 V at ss -40 C; 64 um^2 each,
* 2.1 mV of offset sigma for the pair; 10 fingers of 8 um)
xm1 D INP CS CS sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.8 ad=11.6 as=13.9 pd=47 ps=56
xm2 X INM CS CS sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.8 ad=11.6 as=13.9 pd=47 ps=56

* mirror load: natives, degenerated
* (native Vth keeps D and X's trip near 0.5 V, half a 5 V NMOS's, so X
* has less to climb; I R of 0.2..0.34 V over corners gives gm R ~ 8, which
* cuts the load's offset and settles D in about R C_D)
xm3 D D SD VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=1.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 X D SX VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=1.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr3 SD VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250
xr4 SX VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250

* second stage, replica of M4
* (M5 + R5 at M4's current, 4 x IB from M6: X trips at D's level, so no
* systematic offset; M6 draws only while BAD)
xm5 Y X SY VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=1.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr5 SY VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250
xm6a Y IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6b Y IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6c Y IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6d Y IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output inverter
* (strong NMOS: threshold near 0.9 V, drives OUT's 60 fF in a few ns)
xmpo OUT Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmno OUT Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* default to BAD without bias
* MKD holds PD low while the first stage carries current; with none, the
* natives lift PD and MDEF pulls Y low (OUT high). The natives at VGS = 0
* pass 6 nA at tt, 0.08 nA at ss -40 C, 0.1 uA at ff 105 C.
xmkd PD D VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn1 VDD PD PN VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 PN PD PD VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PD divider, k ~ 0.5
* (an unbiased power-up starts PD at VDD/2; a 1 V step of a biased VDD
* moves PD 0.5 V, under MDEF's threshold)
xcpu PD VDD sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xcpd PD VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
* bias detect: Q high while IB lives
* (one IB unit against two natives at VGS = 0: it costs only their
* 6 nA at tt, 0.1 uA at ff 105 C; with no bias they pull Q low, and MQ
* lifts PD far faster than the natives above at ss -40 C)
xmq0 Q IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq1 Q VSS QN VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmq2 QN VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmq PD Q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdef Y PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire to the deglitch and the hysteresis switch
cw_out OUT VSS 10f

.ends comparator
