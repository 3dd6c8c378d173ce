* divider_noise: TAP noise density
.param hys=0
.include ../trim_pins.spi
.include ../../cells/divider.spice

vsup vsrc 0 dc {vdd} ac 1
rsup vsrc vdd 1
rp4 t4 0 {pin4 > 0.5 ? 1e12 : 10k}
rp4h t4 vdd {pin4 > 0.5 ? 10k : 1e12}
rp3 t3 0 {pin3 > 0.5 ? 1e12 : 10k}
rp3h t3 vdd {pin3 > 0.5 ? 10k : 1e12}
rp2 t2 0 {pin2 > 0.5 ? 1e12 : 10k}
rp2h t2 vdd {pin2 > 0.5 ? 10k : 1e12}
rp1 t1 0 {pin1 > 0.5 ? 1e12 : 10k}
rp1h t1 vdd {pin1 > 0.5 ? 10k : 1e12}
rp0 t0 0 {pin0 > 0.5 ? 1e12 : 10k}
rp0h t0 vdd {pin0 > 0.5 ? 10k : 1e12}
* HYS low, as at 2.7 V
* (BAD = 0: the hysteresis switch is off, out of the path)
rhys hys 0 10k
xdut vdd 0 tap hys t4 t3 t2 t1 t0 divider
* comparator input
cload tap 0 0.15p

* KLU breaks .noise
.options sparse

.control
set num_threads=1
op
let r_tap = v(tap)/v(vdd)
echo "r_tap = $&r_tap"
* pin inverters' pull-downs
* The mux is native (nfet_05v0_nvt), so no nfet_g5v0d10v5 is in TAP's
* series path. But a pull-down that sits fully on (pt4 at code 16, ntK for
* a pin at 1) couples to TAP through its code MIM, and this kit gives it
* negative thermal noise: it reads nan. Its g_ds lets the model bound it.
foreach d xin0 xin1 xin2 xin3 xin4 xinb4 xinh
  let g = @m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[gds]
  echo "gds_$d = $&g"
end
* mux pass devices
* At ss -40 C a fully-on native in the path reads nan as well: its g_ds
* lets the model put 4kT R_on in its place.
foreach d xm0_0 xm0_1 xm0_2 xm0_3 xm0_4 xm0_5 xm0_6 xm0_7 xm0_8 xm0_9 xm0_10 xm0_11 xm0_12 xm0_13 xm0_14 xm0_15 xm0_16 xm0_17 xm0_18 xm0_19 xm0_20 xm0_21 xm0_22 xm0_23 xm0_24 xm0_25 xm0_26 xm0_27 xm0_28 xm0_29 xm0_30 xm0_31 xm1_0 xm1_1 xm1_2 xm1_3 xm1_4 xm1_5 xm1_6 xm1_7 xm1_8 xm1_9 xm1_10 xm1_11 xm1_12 xm1_13 xm1_14 xm1_15 xm2_0 xm2_1 xm2_2 xm2_3 xm2_4 xm2_5 xm2_6 xm2_7 xm3_0 xm3_1 xm3_2 xm3_3 xm4_0 xm4_1
  let g = @m.xdut.{$d}.msky130_fd_pr__nfet_05v0_nvt[gds]
  echo "gds_$d = $&g"
end
* spectrum and contributors
* The string's res_high_po units make noise: 68 nV/rtHz below 1 kHz at
* code 16, tt, = 4kT (R_eq 275 kohm + mux 15 kohm). Above 100 kHz the
* MIMs short the string and the five native pass devices dominate.
noise v(tap) vsup dec 10 1m 10g 1
setplot noise1
wrdata tap_noise.txt onoise_spectrum
setplot noise2
print all > tap_contrib.txt
let tap_noise_uv = onoise_total*1e6
echo "tap_noise_uv = $&tap_noise_uv"
.endc
