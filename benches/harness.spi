* Harness of the whole-monitor decks (each deck includes it and sets .param code).
* VDD from node sup through 1 ohm; the monitor's own supply current through the
* 0 V source vam; TRIM pins carry the code with bit 4 inverted (pins = code XOR
* 16), each driven at VDD level through 10 kohm; RST_N loaded with 100 kohm to
* VDD and 1 pF. Nodes for measures: rh = RST_N - VDD/2, rt = RST_N - VDD/10.
.include $ROOT/cells/kudmon.spice
.include $ROOT/benches/trim_pins.spi
rsup sup vdd 1
vam vdd vddi 0
xdut vddi 0 rst_n t4 t3 t2 t1 t0 kudmon
bp4 dp4 0 v='{pin4}*v(vdd)'
bp3 dp3 0 v='{pin3}*v(vdd)'
bp2 dp2 0 v='{pin2}*v(vdd)'
bp1 dp1 0 v='{pin1}*v(vdd)'
bp0 dp0 0 v='{pin0}*v(vdd)'
rt4 dp4 t4 10k
rt3 dp3 t3 10k
rt2 dp2 t2 10k
rt1 dp1 t1 10k
rt0 dp0 t0 10k
rpu vdd rst_n 100k
cl rst_n 0 1p
brh rh 0 v='v(rst_n) - 0.5*v(vdd)'
brt rt 0 v='v(rst_n) - 0.1*v(vdd)'
