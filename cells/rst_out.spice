* kudmon rst_out

.subckt rst_out VDD VSS IN RST_N

* open drain, driven by RST
* (4/0.5 sinks ~1 mA at 3.3 V: RST_N falls in a few ns into 1 pF; it
* holds the reset from about 1.5 V up)
xmnod  RST_N IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* native hold below 1.5 V
* (W/L = 2 sinks >= 14 uA at VGS = 1.0 V, VDS = 0.1 V at every corner;
* L = 4 (not 0.9) cuts the drain-induced leakage at VGS = 0 to ~0.14 uA
* at ff 105 C 3.6 V (W/L = 11 at L = 0.9 leaks 8 uA there))
xmnat  RST_N G  VSS VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate pull-up, ~4.3 Mohm
* (4 x 1080 um of 0.35 um res_high_po: 0.77 uA at 3.3 V, the only static
* current when released besides the native's leakage; ~0.3 pF on G gives
* ~1 us, only at power-up)
xrg1   VDD g1 VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xrg2   g1  g2 VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xrg3   g2  g3 VSS sky130_fd_pr__res_high_po w=0.35 l=1080
xrg4   g3  G  VSS sky130_fd_pr__res_high_po w=0.35 l=1080

* native off while released
* (1/1 holds G within 5 mV of VSS against 0.8 uA; long so that its
* sub-threshold current at a low INB stays small against the pull-up)
xmnrel G  INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release gate driver, INB = not RST
* The diode-connected PMOS keeps INB below VDD - |Vtp|, so below |Vtp| + Vtn
* the native holds RST_N low whatever RST is. With RST forced low that lasts
* up to 1.26 V at tt and 1.67 V at ss -40 C but only 0.92 V at ff 105 C, so
* at 1.0 V and hot the hold needs RST high, which the deglitch's reset
* default gives. From 2.7 V up INB reaches 1.5..2.6 V.
xmpi   ni  IN  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpid  INB INB ni  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni   INB IN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rst_out
