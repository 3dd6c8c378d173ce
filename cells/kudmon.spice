* kudmon: power-on reset and brown-out monitor
* The pins carry the trim code with bit 4 inverted (in the divider): all-zero
* pins select the nominal code 16. From VDD = 1.0 V the trim source must give
* all zeros or its final code, and must not need RST_N released to load.
.subckt kudmon VDD VSS RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xref  VDD VSS vref ibc ibd refok ref_core
xdiv  VDD VSS tap bad TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 divider
xcmp  VDD VSS vref tap ibc bad comparator
xdgl  VDD VSS bad ibd refok rst deglitch
xout  VDD VSS rst RST_N rst_out
* estimated wire loads between blocks (metal 2, about 0.1 fF/um)
* VREF, 150 um to the comparator's pair
cw_vref vref VSS 15f
* TAP, 100 um from the mux tree's root
cw_tap  tap  VSS 10f
* BAD, 250 um to the deglitch and the hysteresis switch
cw_bad  bad  VSS 25f
* RST, 50 um to the output stage
cw_rst  rst  VSS 5f
* bias lines, 150 um each
cw_ibc  ibc  VSS 15f
cw_ibd  ibd  VSS 15f
cw_ok   refok VSS 15f
.ends kudmon
