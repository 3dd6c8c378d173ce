* deglitch VDD VSS IN IB OUT -- asymmetric reset filter of kudmon (hand-written).
* IN = BAD (full-swing CMOS from the comparator), IB = IBD (ref_core sinks
* ~0.10 uA PTAT from this pin), OUT = RST (high = reset) into rst_out.
*
* BAD = 1: node X (MIM CX) charges from two paths in parallel:
*   - a starved PMOS mirror, 9 units from the IB diode: 0.9 uA at tt, PTAT;
*   - a switched 0.69 Mohm res_high_po from VDD: (VDD - X)/R, a current that
*     rises with VDD, so that it cancels the Schmitt trip's VDD tracking.
*   At tt the mirror gives about a quarter of the charge, the resistor the
*   rest: IB x0.6 .. x1.5 moves the delay only +13 % .. -12 %.
*   The Schmitt's rising trip is pulled up towards VDD - |Vtp| (wide PMOS
*   stack, long NMOS stack), which rises in ff/hot where the PTAT current and
*   the low cap corner shorten the ramp.  Delay 162 ns at tt; 112..229 ns
*   over tt, ss_cold, ff_hot, their supply crossings and IB x0.6..x1.5.
* BAD = 0: a 2 um NMOS pair empties CX in about 2 ns (fast clear), so a train
*   of droops does not add up and release is not delayed.
* No bias: a detect leg (wide PMOS against a long NMOS stack) drops BOK;
*   BOK low turns on a PMOS that pulls X to VDD and cuts the discharge path,
*   so OUT = RST whatever IN is.  Idle (BAD = 0): the diode's IB and the
*   detect stack's ~0.33 uA flow (~0.43 uA in all at tt, budget 1 uA).
.subckt deglitch VDD VSS IN IB OUT

* --- bias: diode on IB, long L for mirror matching at 0.1 uA (weak inversion)
xmpd  IB  IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- starved charge source: 9 unit copies of the diode = 9 x IB (0.9 uA tt);
* units repeated (not m=) so that each carries its own mismatch draw
xmpc1 nc IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc2 nc IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc3 nc IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc4 nc IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc5 nc IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc6 nc IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc7 nc IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc8 nc IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc9 nc IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch: on while BAD = 1; 1 um keeps its drop small against 0.9 uA (nc ~1.4 V)
xmps  X   INB nc  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- VDD-tracking charge path: switch + 4 x 182 um of 0.35 um res_high_po
* (~0.69 Mohm in all at tt); off while BAD = 0, so it costs no idle current
xmpr  nr0 INB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1   nr0 nr1 VSS sky130_fd_pr__res_high_po w=0.35 l=182
xr2   nr1 nr2 VSS sky130_fd_pr__res_high_po w=0.35 l=182
xr3   nr2 nr3 VSS sky130_fd_pr__res_high_po w=0.35 l=182
xr4   nr3 X   VSS sky130_fd_pr__res_high_po w=0.35 l=182

* --- timing capacitor: 10 x 10 um MIM, ~0.2 pF (dominates X's ~30 fF parasitics)
xcx   X VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_x  X VSS 3f
* estimated wire load: X runs from the MIM and the resistor to the Schmitt

* --- fast clear: 2 um devices, ~5 kohm in series: CX empties in ~2 ns;
* xmne (gate BOK) opens the clear path when the bias is gone
xmnd  X   INB ns  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmne  ns  BOK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset default: with BOK low this pulls X to VDD (trips in a few ns)
xmpf  X   BOK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- input inverter (IN is full swing); PMOS 2x for a balanced edge
xmpi  INB IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmni  INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- bias detect: a wide PMOS on the diode's gate line (W/L 20 = 80 x the
* diode: >= 4 uA available with a live bias, IB >= 0.06 uA) against a long
* NMOS stack (15 x 0.42/20, gates on VDD) that sinks 0.2..0.65 uA: bd = VDD
* with bias, bd = VSS without, by a real current, not by leakage (threshold
* ~4..31 nA of IB).  The stack's gates sit on VDD, not on the gate line, so
* the line's capacitance is to VDD: on a supply ramp with no bias it follows
* VDD and the detect PMOS stays off.  bd starts at VSS: RST at power-up.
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
* bd holds ~0.13 pF to VSS (8 x 8 um MIM): the detect PMOS's drain junction
* (~20 fF to VDD) would otherwise lift bd with a fast supply ramp while the
* stack is still weak (VDD < ~1.5 V) and fake a live bias
xcbd   bd  VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* two inverters square bd up; the first is long so a slow bd draws little
xmpb1  bdb bd  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb1  bdb bd  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpb2  BOK bdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb2  BOK bdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- Schmitt trigger on X (output S, inverting).  Wide PMOS stack (4 um) and
* long NMOS stack (0.42/2) put the rising trip at ~0.74 VDD, nearer
* VDD - |Vtp| than a balanced gate, so the trip rises where the ramp is fast
xms1  p1  X  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2  S   X  p1  VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3  p1  S  VSS VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4  n1  X  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms5  S   X  n1  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NMOS feedback (0.42/1) sets the hysteresis on the rising side
xms6  n1  S  VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- output inverter: drives rst_out's 4 um gate and its inverter (~30 fF) in a few ns
xmpo  OUT S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmno  OUT S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends deglitch
