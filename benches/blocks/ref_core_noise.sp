* ref_core_noise: VREF noise density
.include ../../cells/ref_core.spice
vdd vdd 0 {vdd} ac 1
.include ref_core_loads.spi

* probe at XLON's drain
* XLON, the REF_OK load's pull-down, sits fully on; this kit gives a fully-on
* nfet_g5v0d10v5 negative thermal noise, so its contribution reads nan.
* No such device is in the core's own path to VREF.
iprb okb 0 dc 0 ac 0

* KLU breaks .noise
.options sparse

.control
set num_threads=1
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
let gds_xlon = @m.xlon.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "gds_xlon = $&gds_xlon"
* spectrum and contributors
* Devices are silent in transient and there is no periodic noise: this
* .noise is the whole record. Below 1 mHz noise counts as drift.
noise v(vref) vdd dec 10 1m 10g 1
setplot noise1
wrdata vref_noise.txt onoise_spectrum
setplot noise2
print all > vref_contrib.txt
let vref_noise_uv = onoise_total*1e6
echo "vref_noise_uv = $&vref_noise_uv"
* transfer from the probe
* (under 0.03 ohm up to 1 GHz at tt: the model's 4kT g_ds |Z|^2 for XLON)
alter @vdd[acmag] = 0
alter @iprb[acmag] = 1
ac dec 10 1m 10g
let z_xlon = mag(v(vref))
wrdata vref_z_xlon.txt z_xlon
.endc
