* Measures of the ramp deck. Needs v(vdd), v(rst_n), v(rh) = RST_N - VDD/2,
* v(rt) = RST_N - VDD/10, v(rr) = RST - VDD/2 (the internal reset decision),
* and sources vthold (end of the hold at the top of the fast ramp) and vtslow
* (start of the slow ramp).
* held_ratio: the larger of held_up, the largest RST_N/VDD from VDD = 1.0 V on
* the way up until RST last falls through VDD/2 before the hold ends, and
* held_dn, the largest on the way down from the settled assertion to VDD =
* 1.0 V. The down window opens 50 ns after RST_N first falls through VDD/10
* after the hold: the crossing itself reads 0.1 by definition, and the open
* drain's edge into 1 pF takes a few ns. release_mv: VDD where RST_N last rises
* through VDD/2 before the hold ends, minus VDD where it last does so on the
* slow ramp, in mV.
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
meas tran v_rel find v(vdd) when v(rh)=0 rise=last to=$&t_hold
meas tran v_static find v(vdd) when v(rh)=0 rise=last from=$&t_slow
let held_ratio = held_up
if held_dn > held_up
  let held_ratio = held_dn
end
let release_mv = (v_rel - v_static)*1000
print held_ratio release_mv
.endc
