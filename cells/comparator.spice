* comparator VDD VSS INP INM IB OUT
* Hand-written. Two-stage comparator for the supply monitor, used open loop:
* PMOS input pair (pfet_g5v0d10v5) with its n-well on the common source,
* NMOS mirror load, common-source NMOS second stage, CMOS output inverter.
*   INP = VREF (~1.2 V), INM = TAP, IB = bias current sunk by ref_core
*   (~0.25 uA at tt 27 C, PTAT), OUT = BAD: high when INM < INP.
* Currents at tt 27 C (IB = 0.25 uA): IB diode 0.25, tail 6 x IB = 1.5,
* second stage 2 x IB = 0.5 (drawn only while Y is low, i.e. BAD): 1.8 uA
* with OUT low, 2.4 uA with OUT high (comparator_idd).
* The output inverter is a buffer after the two gain stages: Y swings rail to
* rail, so it draws no static current, and it drives OUT's ~60 fF fast.
* Bias-free default: node PD is pulled up by two natives at VGS = 0 and held
* near VSS by MKD (gate on the mirror diode M3) as long as the first stage
* carries current. With no current in IB, PD rises, MDEF pulls Y to VSS and
* OUT is high (BAD).
* Junctions: ad = as = W*0.29 um, pd = ps = 2*(W+0.29) um (single stripe),
* except the pair, drawn as 10 fingers of 8 um with shared drains (5 drain
* and 6 source strips). Not in the netlist: the pair's n-well to substrate
* capacitance on CS (CS moves by under 0.15 V in a decision).

.subckt comparator VDD VSS INP INM IB OUT

* --- bias: diode on IB and its mirror (unit W=4 L=1, moderate inversion at
* 0.25 uA, so the tail stays saturated with 0.14 V across it at ss -40 C,
* VDD = 2.45 V, INP = 1.25 V)
xmb0 IB IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* keeps the mirror gate line on VDD through supply steps (about 98 fF, well
* above the line's capacitance to VSS)
xcb IB VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* --- tail: six repeated units of the diode, 6 x IB = 1.5 uA at tt 27 C;
* the first stage's slew into X sets most of the delay
xmt1 CS IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 CS IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 CS IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 CS IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5 CS IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6 CS IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- input pair, n-well on CS: W/L = 100 keeps it in weak inversion
* (|VGS| 1.06 V at ss -40 C, 0.53 uA each); W*L = 64 um^2 gives 12/8 =
* 1.5 mV of Vth sigma each, 2.1 mV for the pair
xm1 D INP CS CS sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.8 ad=11.6 as=13.9 pd=47 ps=56
xm2 X INM CS CS sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.8 ad=11.6 as=13.9 pd=47 ps=56

* --- NMOS mirror load, long and narrow: strong inversion (D at 1.3 V) makes
* its gm 0.19..0.21 of the pair's, so its Vth sigma (8.2/2.8 = 2.9 mV each,
* 4.2 mV for the two) adds 0.8 mV at the input. Small area keeps X light
* (M4 in triode sits on X while the supply is good).
xm3 D D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=11 ad=0.2 as=0.2 pd=1.98 ps=1.98
xm4 X D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=11 ad=0.2 as=0.2 pd=1.98 ps=1.98

* --- second stage: common source M5, load 2 x IB (two repeated units); M5
* at the mirror's current density (W/L 0.042 at 0.5 uA against 0.064 at
* 0.75 uA) so X trips at the level of D: with the pair's short L a 0.1 V
* difference would be about 4 mV of systematic offset
xm5 Y X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm6a Y IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6b Y IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- output inverter: drives the ~60 fF of OUT (hysteresis switch gate,
* deglitch input, wire) in a few ns; the strong NMOS puts its threshold low
* (about 0.9 V), so Y has less to climb on the slow (release) edge
xmpo OUT Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmno OUT Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- bias-free default to BAD
* MKD: at M3's current density; it could sink the INP branch's current
* (0.5..1 uA near the trip) and holds PD near VSS (2 mV at tt)
xmkd PD D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-up needing no bias: two natives in series at VGS = 0 (6 nA at tt,
* 0.08 nA at ss -40 C, 0.1 uA at ff 105 C with PD low), below what MKD
* sinks at every corner, above the leakage of an MKD whose gate D is at VSS
xmn1 VDD PD PN VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 PN PD PD VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
* capacitive divider on PD, k = 34/(34+30+4) ~ 0.5: on power-up without
* bias PD starts at half of VDD (MDEF on from VDD ~ 2 V at ss -40 C); a 1 V
* step of a biased VDD moves PD by 0.5 V, under MDEF's threshold (0.6 V at
* ff 105 C), and MKD brings it back
xcpu PD VDD sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xcpd PD VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
* MDEF: with PD high it holds Y at VSS (OUT high) against an unbiased M6
xmdef Y PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire load: OUT runs to the deglitch and the divider's switch
cw_out OUT VSS 10f

.ends comparator
