* model: comparator offset and detection delay
.param vref_in=1.2
.param ibc_a=0.27u
.param ibd_a=0.1u
.param slope=750
.param vdd_t=2.5
.param t_ramp=400u
.param span=0.04
vsup vdd 0 dc {vdd_t}
* INP at VREF, INM as TAP falling at the threshold deck's rate
vinp inp_s 0 dc {vref_in}
rinp inp_s inp 10k
vinm inm_s 0 dc {vref_in} pwl(0 {vref_in + span/2} {t_ramp} {vref_in + span/2} {t_ramp + span/slope} {vref_in - span/2})
rinm inm_s inm 10k
* bias sinks at the reference's currents
bic ibc 0 i={ibc_a}
bid ibd 0 i={ibd_a}
* REF_OK high
rok vdd ok 100k
xcmp vdd 0 inp inm ibc bad comparator
* BAD's load: the divider's hysteresis input, the deglitch
xdiv vdd 0 tapx bad 0 0 0 0 0 divider
xdgl vdd 0 bad ibd ok rst deglitch
xout vdd 0 rst rst_n rst_out
rpu vdd rst_n 100k
cl rst_n 0 1p
cw_inp inp 0 15f
cw_inm inm 0 10f
cw_bad bad 0 25f
cw_rst rst 0 5f
.csparam vref_in={vref_in} vdd_t={vdd_t} t_ramp={t_ramp} t_end={t_ramp + span/slope}
.include $ROOT/benches/model/measure_offset.spi
.control
* lag up to RST_N on the falling ramp
alter vsup dc=$&vdd_t
save v(inm) v(bad) v(rst_n)
tran 100n $&t_end 0 100n
let thr = 0.5*vdd_t
let t_before = t_ramp - 1u
meas tran rn_before find v(rst_n) at=$&t_before
meas tran inm_at_rst find v(inm) when v(rst_n)=thr fall=1 from=$&t_ramp
meas tran inm_at_bad find v(inm) when v(bad)=thr rise=1 from=$&t_ramp
let ramp_trip_mv = 1000*(inm_at_rst - vref_in)
let bad_trip_mv = 1000*(inm_at_bad - vref_in)
let released = rn_before/vdd_t
echo "released = $&released"
echo "ramp_trip_mv = $&ramp_trip_mv"
echo "bad_trip_mv = $&bad_trip_mv"
.endc
.end
