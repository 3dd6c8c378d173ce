* ref_core: native-NMOS bandgap reference
.subckt ref_core VDD VSS VREF IBC IBD REF_OK

* PMOS mirror, each unit stacked on its own cascode
* Unit W/L 1.5/20 (30 um^2): the mirror's mismatch is nearly all of VREF's
* spread. Long and narrow, the unit runs at gm/I of about 5.5 /V against 13
* at 4/8, so the same gate area and gate-line charge match twice as well in
* current; it costs about 0.2 V more VSG (doc/failures.md 61, 62). Its
* cascode W/L 1.5/1 shares the unit's diffusion, so the node between them
* has no wire: a wired node to VSS lagged a supply step and cut the mirror off.
* Units are repeated instances so that each draws its own mismatch.
* M3 diode, 1 unit
xm3 x3 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk3 pg pc x3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
* M6, K1 = 3 units into R_A
xm6a x6a pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk6a s1 pc x6a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xm6b x6b pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk6b s1 pc x6b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xm6c x6c pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk6c s1 pc x6c vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
* M4, K2 = 12 units into VREF
xm4a x4a pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk4a vref pc x4a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xm4b x4b pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk4b vref pc x4b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xm4c x4c pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk4c vref pc x4c vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xm4d x4d pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk4d vref pc x4d vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xm4e x4e pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk4e vref pc x4e vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xm4f x4f pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk4f vref pc x4f vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xm4g x4g pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk4g vref pc x4g vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xm4h x4h pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk4h vref pc x4h vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xm4i x4i pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk4i vref pc x4i vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xm4j x4j pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk4j vref pc x4j vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xm4k x4k pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk4k vref pc x4k vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xm4l x4l pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk4l vref pc x4l vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
* M7, M = 2 units into M5
xm7a x7a pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk7a vg pc x7a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xm7b x7b pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk7b vg pc x7b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
* M8, 1 unit into the bias diode
xm8 x8 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xk8 nb pc x8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
* MO, 2 units into the REF_OK load R_OK
xmoa xoa pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xkoa ok1 pc xoa vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xmob xob pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xkob ok1 pc xob vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
* MO2, 2 units into the REF_OK reference load
xmoc xoc pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xkoc ok2 pc xoc vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8
xmod xod pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.23 as=0.44 pd=1.8 ps=3.58
xkod ok2 pc xod vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.23 pd=3.58 ps=1.8

* R_C, 4 segments of the R_G unit
* Sets PC = PG - I_N1 R_C. Its body is an n-well on VDD, so that its
* distributed capacitance moves with VDD on a supply step. At 7 segments
* the mirror had VSD to spare and the core needed about 15 us more of the
* 1 ms ramp at ss -40 C before it could start.
xrc1 pg c1 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrc2 c1 c2 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrc3 c2 c3 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrc4 c3 pc vdd sky130_fd_pr__res_high_po w=0.35 l=200
* PC bootstrap to VDD, 50 fF
* A larger one holds PC better on a supply step but is charged by M_C's
* zero-VGS current at start-up: 0.6 pF took the ss -40 C start to 630 us.
xcbc vdd pc sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* native core
* M_C, 4 x 50/1.2: its zero-VGS current starts the core
* The gate lines slew on this current alone until the mirror conducts: 1 nA
* at ss -40 C for one 50 um device, two thirds of an 840 us start. Four
* start the core on the 1 ms ramp about 390 us sooner.
* Gate on G4, 4 segments of R_G below VREF (about 0.3 V): D1 sits that much
* lower, so M_C stays saturated at 2.3 V, where with its gate on VREF it was
* in triode and coupled PC's fall on the step into VREF. In the zero state
* G4 is at VREF, so the start is unchanged.
* (L = 1.2, not 1.0: the card fails its parameter check at ff 105 C)
xmc1 pc g4 d1 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmc2 pc g4 d1 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmc3 pc g4 d1 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmc4 pc g4 d1 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
* M_C2, 8 units of 50/1.2 on M2's drain, gate on G4 as M_C's
* The kit's native has a positive Vth; M_C2 keeps M2's drain up at low
* VREF so that the loop has a single crossing. At 12 units (K2) 4 of 40
* mismatch samples still had a low stable point at -40 C; at 8, none.
xmcb1 vref g4 d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb2 vref g4 d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb3 vref g4 d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb4 vref g4 d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb5 vref g4 d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb6 vref g4 d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb7 vref g4 d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb8 vref g4 d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
* M1, M2: native pair, W/L 40/2
xm1 d1 vg s1 vss sky130_fd_pr__nfet_05v0_nvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm2 d2 vg s2 vss sky130_fd_pr__nfet_05v0_nvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
* M5: native diode at 2 I_N1, W/L 0.42/2.8 (above threshold)
* Sets V_S1 = V_GS5 - V_GS1 to about 0.22 V at tt (0.50 V at 0.42/20): the
* loop amplifies each mirror error by V_S1 / (V_S1 - V_S2), 3.4 against 7.1.
xm5 vg vg vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* R_A = 12, R_B = 4 segments (N = 3), 1.41 x 151 um
* Half of V_S1 at the same I_N1 (132 nA at tt), so the bias lines and
* REF_OK's loads keep their currents.
xra1 s1 a1 vss sky130_fd_pr__res_high_po w=1.41 l=151
xra2 a1 a2 vss sky130_fd_pr__res_high_po w=1.41 l=151
xra3 a2 a3 vss sky130_fd_pr__res_high_po w=1.41 l=151
xra4 a3 a4 vss sky130_fd_pr__res_high_po w=1.41 l=151
xra5 a4 a5 vss sky130_fd_pr__res_high_po w=1.41 l=151
xra6 a5 a6 vss sky130_fd_pr__res_high_po w=1.41 l=151
xra7 a6 a7 vss sky130_fd_pr__res_high_po w=1.41 l=151
xra8 a7 a8 vss sky130_fd_pr__res_high_po w=1.41 l=151
xra9 a8 a9 vss sky130_fd_pr__res_high_po w=1.41 l=151
xra10 a9 a10 vss sky130_fd_pr__res_high_po w=1.41 l=151
xra11 a10 a11 vss sky130_fd_pr__res_high_po w=1.41 l=151
xra12 a11 vss vss sky130_fd_pr__res_high_po w=1.41 l=151
xrb1 s2 b1 vss sky130_fd_pr__res_high_po w=1.41 l=151
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=1.41 l=151
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=1.41 l=151
xrb4 b3 vss vss sky130_fd_pr__res_high_po w=1.41 l=151

* output leg: R_G, 6 segments of 0.35 x 200 um and one of 60 um, and Q1
* A segment more or less moves VREF by about 95 mV.
xrg1 vref g1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg2 g1 g2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg3 g2 g3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg4 g3 g4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg5 g4 g5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg6 g5 g6 vss sky130_fd_pr__res_high_po w=0.35 l=200
* short segment: the curvature's centre
* VREF's drift from 27 C then spans -8.5..+0.5 mV over the corners at -40
* and 105 C (schematic core alone).
xrg7 g6 e vss sky130_fd_pr__res_high_po w=0.35 l=60
xq1 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
* VREF hold, about 7 pF
* Holds VREF through the drain-junction kick, the mirror's sag and M_C's
* gate coupling on a supply step (extracted, tt: 132 mV at 3.5 pF with
* M_C at 4 x 50, 72 mV at 7 pF). Twelve units charge it once the loop has
* gained: about 50 us of the ss -40 C start.
xcv vref vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* bias sinks IBC (8 units) and IBD (3 units)
* NMOS W/L 2/8: long for matching and output resistance
xmb0a nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb0b nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb0c nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb0d nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* REF_OK: replica leg into R_OK
* R_OK, 39 segments of the R_G unit: OK1 settles near 1.9 V at tt, above
* VREF, so the replica needs more headroom than VREF's own leg.
xro1 ok1 o1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro2 o1 o2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro3 o2 o3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro4 o3 o4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro5 o4 o5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro6 o5 o6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro7 o6 o7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro8 o7 o8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro9 o8 o9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro10 o9 o10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro11 o10 o11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro12 o11 o12 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro13 o12 o13 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro14 o13 o14 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro15 o14 o15 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro16 o15 o16 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro17 o16 o17 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro18 o17 o18 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro19 o18 o19 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro20 o19 o20 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro21 o20 o21 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro22 o21 o22 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro23 o22 o23 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro24 o23 o24 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro25 o24 o25 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro26 o25 o26 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro27 o26 o27 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro28 o27 o28 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro29 o28 o29 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro30 o29 o30 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro31 o30 o31 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro32 o31 o32 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro33 o32 o33 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro34 o33 o34 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro35 o34 o35 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro36 o35 o36 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro37 o36 o37 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro38 o37 o38 vss sky130_fd_pr__res_high_po w=0.35 l=200
xro39 o38 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
* R_OK2, 23 segments (0.6 R_OK)
* With headroom OK1's tap at 26 of 39 segments sits 13 % above OK2; as VDD
* falls OK1, the higher node, clips first and OK2 overtakes the tap, at a
* supply that rises with temperature, as the core's own limit does.
xrq1 ok2 q1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq2 q1 q2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq3 q2 q3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq4 q3 q4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq5 q4 q5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq6 q5 q6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq7 q6 q7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq8 q7 q8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq9 q8 q9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq10 q9 q10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq11 q10 q11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq12 q11 q12 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq13 q12 q13 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq14 q13 q14 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq15 q14 q15 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq16 q15 q16 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq17 q16 q17 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq18 q17 q18 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq19 q18 q19 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq20 q19 q20 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq21 q20 q21 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq22 q21 q22 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrq23 q22 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
* OK2 clamp: two NMOS diodes, 4/1 each
* OK1 and OK2 are PTAT, so the test's supply rises with temperature faster
* than the core's own limit (VREF is within 1 % from 1.77 V at tt 105 C).
* The clamp's two thresholds fall as OK2 rises with temperature: it holds
* OK2 down when hot, where the test passes at 1.96..2.25 V; it moves the
* test by 0.02..0.04 V at 27 C and not at all at -40 C (DC sweeps of the
* schematic core).
xcla ok2 ok2 cm vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclb cm cm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tap of OK1 > OK2: NMOS pair, tail from the bias line (4 units, I_N1)
xmda na o13 nt vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdb ncp ok2 nt vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmct1 nt nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmct2 nt nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmct3 nt nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmct4 nt nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcl1 na na vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcl2 ncp na vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level detect: MN_OK (tap of OK1 > OK2) in series with MN_V
* At low VDD the mirror runs on M_C's zero-VGS current, more than its
* settled current at tt, while VREF's loop has not formed: the pair alone
* would pass. MN_V adds VREF above an NMOS threshold; MN_V is wide so that it
* passes R_PU's current with VREF at its ss -40 C value.
xmnok nd ncp ns vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnv ns vref nv vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* native diode: lifts the VREF level by a native threshold (to about 0.9 V)
xmnd nv nv vss vss sky130_fd_pr__nfet_05v0_nvt w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pull-up R_PU, 40 segments (about 8 Mohm), body on VDD
* A resistor, not a PMOS, so the level holds at VDD = 1 V: a weak PMOS
* pull-up fades there and lets a few nA trip the detector.
xrpu1 vdd u1 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu2 u1 u2 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu3 u2 u3 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu4 u3 u4 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu5 u4 u5 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu6 u5 u6 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu7 u6 u7 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu8 u7 u8 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu9 u8 u9 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu10 u9 u10 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu11 u10 u11 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu12 u11 u12 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu13 u12 u13 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu14 u13 u14 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu15 u14 u15 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu16 u15 u16 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu17 u16 u17 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu18 u17 u18 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu19 u18 u19 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu20 u19 u20 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu21 u20 u21 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu22 u21 u22 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu23 u22 u23 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu24 u23 u24 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu25 u24 u25 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu26 u25 u26 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu27 u26 u27 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu28 u27 u28 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu29 u28 u29 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu30 u29 u30 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu31 u30 u31 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu32 u31 u32 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu33 u32 u33 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu34 u33 u34 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu35 u34 u35 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu36 u35 u36 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu37 u36 u37 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu38 u37 u38 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu39 u38 u39 vdd sky130_fd_pr__res_high_po w=0.35 l=200
xrpu40 u39 nd vdd sky130_fd_pr__res_high_po w=0.35 l=200
* nd bootstrap to VDD, 50 fF
* With R_PU's body on VDD too, nd rises with a fast supply ramp, so REF_OK
* stays low while the core is still dead.
xcnd vdd nd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* output inverter: REF_OK low without bias
xmpok REF_OK nd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnok2 REF_OK nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ref_core
