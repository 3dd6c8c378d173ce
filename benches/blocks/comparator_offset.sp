* comparator_offset: input offset over mismatch
.include ../../cells/comparator.spice

* mismatch on, after the header's default; fixed seed
.param MC_MM_SWITCH=1
.options seed=4242

* 24 copies, DC sweep of INM
vdd vdd 0 {vdd}
vinp inp 0 1.2
vinm inm 0 1.2

* one copy: PTAT sink, comparator, next-stage gate
.subckt cpy vdd inp inm out
bib ib 0 i = 0.27u*(temper+273.15)/300.15
xdut vdd 0 inp inm ib out comparator
xhys hs out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rhs vdd hs 1meg
.ends cpy

x0 vdd inp inm o0 cpy
x1 vdd inp inm o1 cpy
x2 vdd inp inm o2 cpy
x3 vdd inp inm o3 cpy
x4 vdd inp inm o4 cpy
x5 vdd inp inm o5 cpy
x6 vdd inp inm o6 cpy
x7 vdd inp inm o7 cpy
x8 vdd inp inm o8 cpy
x9 vdd inp inm o9 cpy
x10 vdd inp inm o10 cpy
x11 vdd inp inm o11 cpy
x12 vdd inp inm o12 cpy
x13 vdd inp inm o13 cpy
x14 vdd inp inm o14 cpy
x15 vdd inp inm o15 cpy
x16 vdd inp inm o16 cpy
x17 vdd inp inm o17 cpy
x18 vdd inp inm o18 cpy
x19 vdd inp inm o19 cpy
x20 vdd inp inm o20 cpy
x21 vdd inp inm o21 cpy
x22 vdd inp inm o22 cpy
x23 vdd inp inm o23 cpy

.control
set num_threads=1
dc vinm 1.17 1.23 0.0002
let thr = 0.5*v(vdd)[0]
let trips = vector(24)
let k = 0
let nf = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let vt = 0
  meas dc vt when v(o$i)=thr fall=1
  if ( vt > 1 )
    let trips[k] = 1000*(vt - 1.2)
    let nf = nf + 1
  end
  let k = k + 1
end
if ( nf = 24 )
  let mu = mean(trips)
  let sd = sqrt(mean((trips - mu)^2))
  let lo = minimum(trips)
  let hi = maximum(trips)
  echo "offset_mean_mv = $&mu"
  echo "offset_sigma_mv = $&sd"
  echo "offset_min_mv = $&lo"
  echo "offset_max_mv = $&hi"
end
.endc
