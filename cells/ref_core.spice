* ref_core: native-NMOS bandgap reference
.subckt ref_core VDD VSS VREF IBC IBD REF_OK

* PMOS mirror, each unit stacked on its own cascode
* Unit W/L 4/8 (32 um^2): the mirror's mismatch dominates VREF's spread,
* 8.4 % sigma at 2/4, 4.2 % at 4/8 (40 samples, tt); the ss -40 C start
* goes from 400 to 620 us. Its cascode W/L 4/1 shares the unit's diffusion,
* so the node between them has no wire: a wired node to VSS lagged a supply
* step and cut the mirror off.
* Units are repeated instances so that each draws its own mismatch.
* M3 diode, 1 unit
xm3 x3 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk3 pg pc x3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
* M6, K1 = 3 units into R_A
xm6a x6a pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk6a s1 pc x6a vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xm6b x6b pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk6b s1 pc x6b vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xm6c x6c pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk6c s1 pc x6c vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
* M4, K2 = 12 units into VREF
xm4a x4a pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk4a vref pc x4a vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xm4b x4b pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk4b vref pc x4b vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xm4c x4c pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk4c vref pc x4c vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xm4d x4d pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk4d vref pc x4d vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xm4e x4e pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk4e vref pc x4e vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xm4f x4f pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk4f vref pc x4f vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xm4g x4g pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk4g vref pc x4g vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xm4h x4h pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk4h vref pc x4h vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xm4i x4i pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk4i vref pc x4i vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xm4j x4j pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk4j vref pc x4j vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xm4k x4k pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk4k vref pc x4k vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xm4l x4l pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk4l vref pc x4l vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
* M7, M = 2 units into M5
xm7a x7a pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk7a vg pc x7a vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xm7b x7b pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk7b vg pc x7b vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
* M8, 1 unit into the bias diode
xm8 x8 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xk8 nb pc x8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
* MO, 2 units into the REF_OK load R_OK
xmoa xoa pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xkoa ok1 pc xoa vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xmob xob pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xkob ok1 pc xob vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
* MO2, 2 units into the REF_OK reference load
xmoc xoc pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xkoc ok2 pc xoc vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3
xmod xod pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=0.6 as=1.16 pd=4.3 ps=8.58
xkod ok2 pc xod vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=0.6 pd=8.58 ps=4.3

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
* start the core on the 1 ms ramp about 390 us sooner. Each more adds about 20 mV
* of VREF sag on the 3.3 -> 2.3 V step, where M_C is in triode and its gate
* couples the fall of D1 into VREF.
* (L = 1.2, not 1.0: the card fails its parameter check at ff 105 C)
xmc1 pc vref d1 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmc2 pc vref d1 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmc3 pc vref d1 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmc4 pc vref d1 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
* M_C2, 8 units of 50/1.2 on M2's drain
* The kit's native has a positive Vth; M_C2 keeps M2's drain up at low
* VREF so that the loop has a single crossing. At 12 units (K2) 4 of 40
* mismatch samples still had a low stable point at -40 C; at 8, none.
xmcb1 vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb2 vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb3 vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb4 vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb5 vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb6 vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb7 vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb8 vref vref d2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1.2 ad=14.5 as=14.5 pd=100.6 ps=100.6
* M1, M2: native pair, W/L 40/2
xm1 d1 vg s1 vss sky130_fd_pr__nfet_05v0_nvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm2 d2 vg s2 vss sky130_fd_pr__nfet_05v0_nvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
* M5: native diode at 2 I_N1, W/L 0.42/20 (above threshold)
xm5 vg vg vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* R_A = 24, R_B = 8 segments (N = 3), 1.41 um wide
xra1 s1 a1 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra2 a1 a2 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra3 a2 a3 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra4 a3 a4 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra5 a4 a5 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra6 a5 a6 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra7 a6 a7 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra8 a7 a8 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra9 a8 a9 vss sky130_fd_pr__res_high_po w=1.41 l=172
xra10 a9 a10 vss sky130_fd_pr__res_high_po w=1.41 l=172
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
xrb1 s2 b1 vss sky130_fd_pr__res_high_po w=1.41 l=172
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=1.41 l=172
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=1.41 l=172
xrb4 b3 b4 vss sky130_fd_pr__res_high_po w=1.41 l=172
xrb5 b4 b5 vss sky130_fd_pr__res_high_po w=1.41 l=172
xrb6 b5 b6 vss sky130_fd_pr__res_high_po w=1.41 l=172
xrb7 b6 b7 vss sky130_fd_pr__res_high_po w=1.41 l=172
xrb8 b7 vss vss sky130_fd_pr__res_high_po w=1.41 l=172

* output leg: R_G, 13 segments of 0.35 x 200 um and one of 50 um, and Q1
* A segment more or less moves VREF by 44 mV.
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
xrg13 g12 g13 vss sky130_fd_pr__res_high_po w=0.35 l=200
* quarter segment: a little more PTAT
* VREF's drift from 25 C then spans -8.8..-0.1 mV over the corners at -40
* and 105 C, against -11.7..+2.3 mV without it (schematic core alone).
xrg14 g13 e vss sky130_fd_pr__res_high_po w=0.35 l=50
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
