* ramp measures: held_ratio, release_mv, release_lag_us
* held_ratio: the largest RST_N/VDD from VDD = 1.0 V up to the last fall of
* RST before the hold ends, and from 50 ns after the assertion on the way
* down to VDD = 1.0 V (the crossing itself reads 0.1 by definition).
* release_mv: VDD at the last release before the hold ends minus VDD at the
* last release on the slow ramp (the static rising threshold).
* release_lag_us: that release's time minus the time at which the fast ramp
* first crosses the static rising threshold (negative if it comes early).
.control
let t_hold = @vthold[dc]
let t_slow = @vtslow[dc]
* (1 nV added: VDD is exactly 0 at the start, outside every window)
let ratio = v(rst_n)/(abs(v(vdd)) + 1e-9)
meas tran t1v_up when v(vdd)=1.0 rise=1
meas tran t_dec when v(rr)=0 fall=last to=$&t_hold
meas tran held_up max ratio from=$&t1v_up to=$&t_dec
meas tran t_as when v(rt)=0 fall=1 from=$&t_hold
let t_settled = t_as + 50e-9
meas tran t1v_dn when v(vdd)=1.0 fall=1 from=$&t_hold
meas tran held_dn max ratio from=$&t_settled to=$&t1v_dn
meas tran t_rel when v(rh)=0 rise=last to=$&t_hold
meas tran v_rel find v(vdd) when v(rh)=0 rise=last to=$&t_hold
meas tran v_static find v(vdd) when v(rh)=0 rise=last from=$&t_slow
meas tran t_static when v(vdd)=$&v_static rise=1 to=$&t_hold
let held_ratio = held_up
if held_dn > held_up
  let held_ratio = held_dn
end
let release_mv = (v_rel - v_static)*1000
let release_lag_us = (t_rel - t_static)*1e6
print held_ratio release_mv release_lag_us
.endc
