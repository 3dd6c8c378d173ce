* rst_out VDD VSS IN RST_N -- open-drain reset output of kudmon (hand-written).
* IN = RST (high = reset).  RST_N is open drain (load: 100 kohm to VDD, 1 pF).
* Two pull-downs in parallel:
*   - xmnod, driven by IN: the working reset from about 1.5 V up;
*   - xmnat, a native NMOS whose gate G a ~4 Mohm res_high_po pulls to VDD;
*     xmnrel pulls G to VSS only while RST is low (from the inverter of IN,
*     whose high level is VDD - |Vtp|).
*     Below |Vtp| + Vtn xmnrel cannot turn on, whatever IN is, and the
*     native, with its near-zero threshold, holds RST_N low: with IN forced
*     low that lasts up to VDD = 1.26 V at tt, 1.67 V at ss -40 C, but only
*     0.92 V at ff 105 C, so at 1.0 V and hot the hold needs IN high (the
*     deglitch's reset default gives it).
* Released (RST = 0): the only static current is VDD / 4 Mohm (0.8 uA at 3.3 V)
* and the native's leakage at VGS ~ 0 through the pull-up.
.subckt rst_out VDD VSS IN RST_N

* open drain: 4/0.5 sinks ~1 mA at 3.3 V: RST_N falls in a few ns into 1 pF
xmnod  RST_N IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* native hold: W/L = 2 sinks >= 14 uA at VGS = 1.0 V, VDS = 0.1 V at every
* corner; L = 4 (not 0.9) cuts the drain-induced leakage at VGS = 0 to
* ~0.14 uA at ff 105 C 3.6 V (W/L = 11 at L = 0.9 leaks 8 uA there)
xmnat  RST_N G  VSS VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate pull-up: 4 x 1080 um of 0.35 um res_high_po, ~4.3 Mohm: 0.77 uA at
* 3.3 V released (budget 1 uA); ~0.3 pF on G gives ~1 us, only at power-up
xrg1   VDD g1 VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xrg2   g1  g2 VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xrg3   g2  g3 VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xrg4   g3  G  VSS sky130_fd_pr__res_high_po w=0.35 l=1080

* release: 1/1 holds G within 5 mV of VSS against 0.8 uA; long so that its
* sub-threshold current at a low INB stays small against the pull-up
xmnrel G  INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverter of IN for the release gate, with a diode-connected PMOS in its
* pull-up: INB rises no higher than VDD - |Vtp|, so xmnrel (VGS = INB) needs
* VDD > |Vtp| + Vtn to pull G down (see the header).  From 2.7 V up INB
* reaches 1.5..2.6 V, enough for xmnrel to hold G within 5 mV of VSS.
xmpi   ni  IN  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpid  INB INB ni  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni   INB IN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rst_out
