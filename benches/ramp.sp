* ramp: VDD 0 -> 3.6 V in {tramp}, held 100 us, 3.6 -> 0 V in {tramp}; then, for
* the static rising threshold in the same deck, 0 -> 2.2 V, 100 us of start-up
* and 2.2 -> 2.9 V at 1 mV/us.
* held_ratio: the largest RST_N/VDD from VDD = 1.0 V on the way up until the
* reset decision falls (internal RST through VDD/2, the last time before the
* hold ends), and from the assertion (RST_N below VDD/10) on the way down to
* VDD = 1.0 V. release_mv: VDD where RST_N rises through VDD/2 on the fast ramp
* (the last time before the hold ends) minus the same on the slow ramp.
.param code=16
.param tramp=10u
.include $ROOT/benches/harness.spi
.param t2={tramp + 100u}
.param t3={t2 + tramp}
.param t5={t3 + 40u}
.param t6={t5 + 100u}
.param t7={t6 + 700u}
vsup sup 0 pwl(0 0 {tramp} 3.6 {t2} 3.6 {t3} 0 {t3 + 20u} 0 {t5} 2.2 {t6} 2.2 {t7} 2.9)
brr rr 0 v='v(xdut.rst) - 0.5*v(vdd)'
vthold thold 0 {t2}
vtslow tslow 0 {t6}
vtstop tstop 0 {t7}
vtmax tmax 0 {min(tramp/200, 1u)}
.control
save v(vdd) v(rst_n) v(rh) v(rt) v(rr)
let t_hold = @vthold[dc]
let t_slow = @vtslow[dc]
let tstop = @vtstop[dc]
let tmax = @vtmax[dc]
tran 10n $&tstop 0 $&tmax
let ratio = v(rst_n)/v(vdd)
meas tran t1v_up when v(vdd)=1.0 rise=1
meas tran t_dec when v(rr)=0 fall=last to=$&t_hold
meas tran held_up max ratio from=$&t1v_up to=$&t_dec
meas tran t_as when v(rt)=0 fall=1 from=$&t_hold
meas tran t1v_dn when v(vdd)=1.0 fall=1 from=$&t_hold
meas tran held_dn max ratio from=$&t_as to=$&t1v_dn
meas tran v_rel find v(vdd) when v(rh)=0 rise=last to=$&t_hold
meas tran v_static find v(vdd) when v(rh)=0 rise=last from=$&t_slow
let held_ratio = held_up
if held_dn > held_up
  let held_ratio = held_dn
end
let release_mv = (v_rel - v_static)*1000
print held_ratio release_mv
.endc
.end
