* divider_mc: TAP ratio over mismatch at one code
.param code=16
.include ../trim_pins.spi
.include ../../cells/divider.spice

* mismatch on, after the header's default; fixed seed
.param MC_MM_SWITCH=1
.options seed=5151

vsup vsrc 0 dc {vdd}
rsup vsrc vdd 1

* one copy: pins through 10 kohm, HYS low, comparator input
.subckt cpy vdd tap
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
rhys hys 0 10k
xdut vdd 0 tap hys t4 t3 t2 t1 t0 divider
cload tap 0 0.15p
.ends cpy

x0 vdd tap0 cpy
x1 vdd tap1 cpy
x2 vdd tap2 cpy
x3 vdd tap3 cpy
x4 vdd tap4 cpy
x5 vdd tap5 cpy
x6 vdd tap6 cpy
x7 vdd tap7 cpy
x8 vdd tap8 cpy
x9 vdd tap9 cpy
x10 vdd tap10 cpy
x11 vdd tap11 cpy
x12 vdd tap12 cpy
x13 vdd tap13 cpy
x14 vdd tap14 cpy
x15 vdd tap15 cpy

.control
set num_threads=1
op
let r = vector(16)
let k = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let r[k] = v(tap$i)/v(vdd)
  let rk = r[k]
  echo "r_$i = $&rk"
  let k = k + 1
end
let mu = mean(r)
let sd = sqrt(mean((r - mu)^2))
let sd_ppm = 1e6*sd/mu
echo "r_mean = $&mu"
echo "r_sigma_ppm = $&sd_ppm"
.endc
