* kudmon: trimmed power-on reset and brown-out monitor, top level (hand-written).
* Ports: VDD (monitored rail, only supply), VSS, RST_N (open drain, active low),
* TRIM4..TRIM0 (static CMOS, VDD domain). The pins carry the trim code with bit
* 4 inverted inside the divider: all-zero pins select code 16, the nominal tap
* (see cells/divider.py). From VDD = 1.0 V the trim source must present either
* all zeros or its final code, and must not need RST_N released to load.
* Blocks, one a file under cells/: ref_core (VREF, bias sinks IBC and IBD),
* divider (TAP, hysteresis switch on BAD), comparator (BAD = TAP < VREF),
* deglitch (slow set, fast clear: RST), rst_out (open drain, native hold).
.subckt kudmon VDD VSS RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xref  VDD VSS vref ibc ibd ref_core
xdiv  VDD VSS tap bad TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 divider
xcmp  VDD VSS vref tap ibc bad comparator
xdgl  VDD VSS bad ibd rst deglitch
xout  VDD VSS rst RST_N rst_out
* estimated wire loads (metal 2 at ~0.1 fF/um, with the routing between blocks):
* VREF ~150 um from the reference core to the comparator's pair
cw_vref vref VSS 15f
* TAP ~100 um from the mux tree's root to the comparator's pair
cw_tap  tap  VSS 10f
* BAD ~250 um to the deglitch and back to the divider's hysteresis switch
cw_bad  bad  VSS 25f
* RST ~50 um to the output stage; IBC, IBD ~150 um bias lines
cw_rst  rst  VSS 5f
cw_ibc  ibc  VSS 15f
cw_ibd  ibd  VSS 15f
.ends kudmon
