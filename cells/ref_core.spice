* ref_core: start-up-free native-NMOS bandgap reference (hand-written).
* Topology: the threshold-compensated native-NMOS bandgap of "A low-power native
* NMOS-based bandgap reference operating from -55 C to 125 C with Li-Ion battery
* compatibility" (Caselli et al., 2021), Section 2.4, Figure 3, with its M6:
* N = R_A/R_B = 3, K1 = 3, K2 = N(1+K1) = 12, M = 2 (its Table 2), no start-up
* circuit. One addition: M_C2, a native cascode on M2's drain matched 12:1 to M_C
* (gate on VREF like M_C). The kit's native has a positive Vth (card: about
* +0.15 V at tt, +0.3 V at ss -40 C), so without M_C2 the loop has a second,
* stable point near VREF = 0.03..0.3 V at ss -40 C, where M_C chokes M1 while M2
* sinks 12x its current in triode (forced-VREF sweep, doc/failures.md). With
* M_C2 both pair devices see the same cascode at 1:12 density, so below the
* PNP's turn-on the mirror always pushes current into VREF: one crossing.
* Ports: VDD VSS VOUT (VREF after its filter, ~1.2 V), IBC, IBD (bias currents SUNK by this block,
* roughly PTAT: IBC ~0.27 uA, IBD ~0.10 uA at tt 27 C).
* Design equations: the paper's (26) to (33) and its Appendix 3:
*   I_BG = N n vt ln(N(1+K1)) / R_A (31);  V_S1 = (1+K1) I_N1 R_A;
*   I_DD(core) = I_N1 ((1+K1)(N+1) + M) = 18 I_N1.
.subckt ref_core VDD VSS VOUT IBC IBD

* ---- PMOS mirror, one unit = I_N1 (~0.13 uA at tt 27 C). Unit W/L = 2/4:
* the gate line's charge must come from M_C's zero-VGS current at start-up, so
* the 20 units are kept small (8 um^2 each, ~0.5 pF in all); moderate inversion
* (VSG ~1.1 V tt, 1.23 V ss -40 C). Matching is traded for start-up here.
* Units are repeated instances (no m=) so each draws its own mismatch.
* M3: the diode, 1 unit.
xm3   x3  pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M6: K1 = 3 units into R_A's top, so R_A carries (1+K1) I_N1 (area option of Fig. 3).
xm6a  x6  pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6b  x6  pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6c  x6  pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M4: K2 = N(1+K1) = 12 units into VREF (eq. 27).
xm4a  x4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4b  x4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4c  x4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4d  x4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4e  x4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4f  x4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4g  x4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4h  x4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4i  x4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4j  x4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4k  x4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4l  x4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M7: M = 2 units feed the threshold-compensating diode M5.
xm7a  x7  pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7b  x7  pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M8: 1 unit feeds the bias diode MB0 (the IBC/IBD mirror).
xm8   x8  pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- PMOS cascodes, one a leg, gates on PC (DR: line regulation). Without them
* M3 (a diode, VSD = VSG) and M4 (VSD = VDD - VREF) differ in VSD, and the
* mirror error reaches I_BG amplified 7x (I_BG = I_P4 - I_N2): 43 mV of VREF
* from 2.4 to 3.55 V. Cascode W/L = 4/2 a unit (4x the mirror's density) so
* each mirror device keeps VSD ~ VSG3 - VSG_C + I_N1 R_C ~ 0.2..0.3 V.
* diode leg: M3's gate line PG at its drain
xk3 pg pc x3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3 units
xk6 s1 pc x6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.6 ps=24.6
* 12 units
xk4 vref pc x4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.9 as=13.9 pd=96.6 ps=96.6
* 2 units
xk7 vg pc x7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* 1 unit
xk8 nb pc x8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R_C: sets the cascode gate line PC = PG - I_N1 R_C, R_C ~ 1.3 Mohm (7 segments
* of the R_G unit, ~0.17 V at tt). M_C pulls PC; the mirror follows through R_C.
xrc1 pg  c1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc2 c1  c2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc3 c2  c3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc4 c3  c4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc5 c4  c5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc6 c5  c6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc7 c6  pc vss sky130_fd_pr__res_high_po w=0.35 l=200
xcbc vdd pc sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_pc pc vss 5f
* estimated wire load: the cascode gate line (~150 um); 50 fF of MIM to VDD above it (DR7)
* Gate-line bootstrap (DR7): PG's capacitance to VSS is M_C's drain junction and
* wiring (~10 fF); 0.2 pF of MIM to VDD (10 x 10 um) besides the PMOS gates
* keeps PG with VDD on a 1 V / 10 ns step so every leg stays biased. Larger
* slows start-up: every pF here is charged by M_C's zero-VGS current.
xcb   vdd pg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_pg pg vss 5f
* estimated wire load: the gate line crosses the mirror array (~150 um of metal)

* ---- native core. M_C: cascode, gate on VREF, W/L = 50/1.2 so that its
* zero-VGS current (~0.35 uA tt, ~3 nA ss -40 C) charges the gate lines at
* start-up: this current is the only start-up mechanism (no start-up circuit).
xmc   pc   vref d1 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
* (L = 1.2, not 1.0: at L = 1.0 the card fails its pdits check at ff 105 C.)
* M_C2: 12 units of M_C (1:12 like I_N1 : I_P4), gate and drain on VREF: keeps
* M2's drain at M1's drain voltage at every current, removing the low state.
xmcb1  vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb2  vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb3  vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb4  vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb5  vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb6  vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb7  vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb8  vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb9  vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb10 vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb11 vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb12 vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
* M1, M2: the native pair, equal W/L = 40/2 (80 um^2 each for Vth matching),
* weak inversion at VGS = V_G - V_S ~ -0.1..-0.2 V under the card's Vth.
xm1   d1 vg s1 vss sky130_fd_pr__nfet_05v0_nvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm2   d2 vg s2 vss sky130_fd_pr__nfet_05v0_nvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
* M5: native diode at 2 I_N1, long and narrow (W/L = 0.42/20) so it works above
* threshold: V_G = Vth + V_OV5 tracks the pair's Vth (eqs. 30, 33).
xm5   vg vg vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- R_A = 24, R_B = 8 unit segments (N = 3 by count), res_high_po 1.41 um wide
* (DR9: wide for R_A/R_B matching), unit 172 um (~39.6 kohm); interleaved in the
* layout. R_A ~ 950 kohm sets V_S1 ~ 0.5 V at 4 I_N1.
xra1  s1  a1  vss sky130_fd_pr__res_high_po w=1.41 l=172
xra2  a1  a2  vss sky130_fd_pr__res_high_po w=1.41 l=172
xra3  a2  a3  vss sky130_fd_pr__res_high_po w=1.41 l=172
xra4  a3  a4  vss sky130_fd_pr__res_high_po w=1.41 l=172
xra5  a4  a5  vss sky130_fd_pr__res_high_po w=1.41 l=172
xra6  a5  a6  vss sky130_fd_pr__res_high_po w=1.41 l=172
xra7  a6  a7  vss sky130_fd_pr__res_high_po w=1.41 l=172
xra8  a7  a8  vss sky130_fd_pr__res_high_po w=1.41 l=172
xra9  a8  a9  vss sky130_fd_pr__res_high_po w=1.41 l=172
xra10 a9  a10 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra11 a10 a11 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra12 a11 a12 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra13 a12 a13 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra14 a13 a14 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra15 a14 a15 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra16 a15 a16 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra17 a16 a17 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra18 a17 a18 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra19 a18 a19 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra20 a19 a20 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra21 a20 a21 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra22 a21 a22 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra23 a22 a23 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra24 a23 vss vss sky130_fd_pr__res_high_po w=1.41 l=172
xrb1  s2  b1  vss sky130_fd_pr__res_high_po w=1.41 l=172
xrb2  b1  b2  vss sky130_fd_pr__res_high_po w=1.41 l=172
xrb3  b2  b3  vss sky130_fd_pr__res_high_po w=1.41 l=172
xrb4  b3  b4  vss sky130_fd_pr__res_high_po w=1.41 l=172
xrb5  b4  b5  vss sky130_fd_pr__res_high_po w=1.41 l=172
xrb6  b5  b6  vss sky130_fd_pr__res_high_po w=1.41 l=172
xrb7  b6  b7  vss sky130_fd_pr__res_high_po w=1.41 l=172
xrb8  b7  vss vss sky130_fd_pr__res_high_po w=1.41 l=172

* ---- output leg: R_G + substrate PNP Q1. R_G at minimum width (DR2: least
* distributed capacitance), 13 segments of 200 um (~186 kohm each, ~2.42 Mohm):
* cancels the PNP's TC with I_BG R_G (eq. 13): flat near VREF ~1.21 V at tt
* (peak near 0 C; a segment more or less moves VREF by 44 mV).
xrg1 vref g1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg2 g1 g2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg3 g2 g3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg4 g3 g4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg5 g4 g5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg6 g5 g6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg7 g6 g7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg8 g7 g8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg9 g8 g9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg10 g9 g10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg11 g10 g11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg12 g11 g12 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg13 g12 e vss sky130_fd_pr__res_high_po w=0.35 l=200
* Q1: the kit's substrate PNP, collector and base on VSS.
xq1   vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---- bias outputs: M8's unit current (I_N1) into the NMOS diode MB0 of 4 units
* of W/L = 2/8 (strong inversion and long L for matching and output resistance);
* IBC = 8 units (2 I_N1, ~0.27 uA tt) for the comparator, IBD = 3 units
* (0.75 I_N1, ~0.10 uA tt) for the deglitch. Both roughly PTAT, as I_N1.
xmb0a nb  nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb0b nb  nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb0c nb  nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb0d nb  nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc1 ibc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc2 ibc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc3 ibc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc4 ibc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc5 ibc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc6 ibc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc7 ibc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc8 ibc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbd1 ibd nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbd2 ibd nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbd3 ibd nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- output filter (DR7): the core's VREF sags for ~1..2 us after a 1 V / 10 ns
* VDD step (PMOS drain junctions couple the step into VREF, VG and S1, and the
* sub-uA loop recovers slowly). R_F = 11 segments of the R_G unit (~2.05 Mohm)
* and C_F = 1.8 pF (MIM 30 x 30 um) hold the comparator's input for tau ~3.7 us.
xrf1  vref f1  vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf2  f1   f2  vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf3  f2   f3  vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf4  f3   f4  vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf5  f4   f5  vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf6  f5   f6  vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf7  f6   f7  vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf8  f7   f8  vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf9  f8   f9  vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf10 f9   f10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf11 f10  vout vss sky130_fd_pr__res_high_po w=0.35 l=200
xcf   vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends ref_core
