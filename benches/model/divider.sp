* model: divider ratio at one code
.param code=16
.param vdd_t=2.5
.include $ROOT/benches/trim_pins.spi
vsup vdd 0 dc {vdd_t}
* trim pins through 10 kohm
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
* HYS at VSS: falling ratio
vhys hys_s 0 dc 0
rhys hys_s hys 10k
xdiv vdd 0 tap hys t4 t3 t2 t1 t0 divider
* HYS's level for the rising ratio
.csparam vdd_t={vdd_t}
.control
op
let r_fall = v(tap)/v(vdd)
echo "r_fall = $&r_fall"
alter vhys dc=$&vdd_t
op
let r_rise = v(tap)/v(vdd)
echo "r_rise = $&r_rise"
.endc
.end
