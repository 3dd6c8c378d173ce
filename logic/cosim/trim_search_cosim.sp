* trim_search_cosim: the trim search on the transistor monitor
* tester's level, half a code step below the trim's aim (2.51 V)
.param vtest=2.502156
.include $ROOT/cells/kudmon.spice
.include $ROOT/cells/ref_core.spice
.include $ROOT/cells/divider.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/deglitch.spice
.include $ROOT/cells/rst_out.spice

* supply and monitor, loads as in the whole-monitor harness
* 3.1 V to 1 ms for start-up, then down to the test level while start holds code 0
vsup sup 0 pwl(0 0 20u 3.1 1m 3.1 1.1m {vtest} 2m {vtest})
rsup sup vdd 1
xdut vdd 0 rst_n t4 t3 t2 t1 t0 kudmon
rpu vdd rst_n 100k
cl rst_n 0 1p

* tester: clock, reset, start
aclk 0 clk tclock
.model tclock d_osc cntl_array=[-1 1] freq_array=[1meg 1meg]
vrst rst_a 0 pwl(0 0 10u 0 10.1u 1)
vstart start_a 0 pwl(0 0 50u 0 50.1u 1 1.15m 1 1.1501m 0)
ain [rst_a start_a] [rst_d start_d] tin
.model tin adc_bridge in_low=0.5 in_high=0.5
* BAD swings to VDD; the bridge reads it at 1.2 V
abad [xdut.bad] [bad_d] tbad
.model tbad adc_bridge in_low=1.2 in_high=1.2

* logic, compiled by Icarus into the run folder
alogic [clk rst_d start_d bad_d] [p4 p3 p2 p1 p0 done] search
.model search d_cosim simulation="ivlng" sim_args=["trim_search_cosim.vvp"]

* TRIM pins at VDD level through 10 kohm, 10 ns edges
aout [p4 p3 p2 p1 p0 done] [p4_a p3_a p2_a p1_a p0_a done_a] tout
.model tout dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n
bp4 dp4 0 v='v(p4_a)*v(vdd)'
bp3 dp3 0 v='v(p3_a)*v(vdd)'
bp2 dp2 0 v='v(p2_a)*v(vdd)'
bp1 dp1 0 v='v(p1_a)*v(vdd)'
bp0 dp0 0 v='v(p0_a)*v(vdd)'
rt4 dp4 t4 10k
rt3 dp3 t3 10k
rt2 dp2 t2 10k
rt1 dp1 t1 10k
rt0 dp0 t0 10k

.control
set num_threads=1
save v(vdd) v(p4_a) v(p3_a) v(p2_a) v(p1_a) v(p0_a) v(done_a)
tran 200n 2m 0 500n
meas tran t_done when v(done_a)=0.5 rise=1
meas tran vdd_test find v(vdd) at=1.9m
meas tran pin4 find v(p4_a) at=1.95m
meas tran pin3 find v(p3_a) at=1.95m
meas tran pin2 find v(p2_a) at=1.95m
meas tran pin1 find v(p1_a) at=1.95m
meas tran pin0 find v(p0_a) at=1.95m
let code = (1 - pin4)*16 + pin3*8 + pin2*4 + pin1*2 + pin0
echo "search_code = $&code"
echo "done_s = $&t_done"
.endc
