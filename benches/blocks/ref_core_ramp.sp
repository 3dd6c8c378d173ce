* ref_core alone on a supply ramp 0 -> 3.6 V in {tramp} (default 10 us), through 1 ohm.
* VREF when VDD first reaches 2.45 V against VREF static at 2.45 V (an .op first).
.param tramp=10u
.include ../../cells/ref_core.spice
vsup sup 0 dc 2.45 pwl(0 0 {tramp} 3.6 {3*tramp} 3.6)
rsup sup vdd 1
vbc ibc_n 0 1.8
vbd ibd_n 0 1.8
xref vdd 0 vref ibc_n ibd_n ref_core
.control
set num_threads=1
op
let vref_static = v(vref)
print vref_static
tran 5n 20u
meas tran t245 when v(vdd)=2.45 rise=1
meas tran vref_at find v(vref) when v(vdd)=2.45 rise=1
meas tran t_half when v(vref)=0.6 rise=1
let vref_err_pct = 100*abs(vref_at - vref_static)/vref_static
print vref_err_pct
.endc
