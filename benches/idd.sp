* idd: supply current of the monitor at 3.3 V with reset released: VDD 0 -> 3.3 V
* in 10 us; the mean current into the VDD pin (the pull-up's current excluded)
* over 190..200 us. Printed only when RST_N is released (high) at 200 us.
.param code=16
.include $ROOT/benches/harness.spi
vsup sup 0 pwl(0 0 10u {3.3 + 0} 200u {3.3 + 0})
.control
save i(vam) v(rh)
tran 50n 200u 0 200n
meas tran i_mean avg i(vam) from=190u to=200u
meas tran rst_end find v(rh) at=200u
if rst_end > 0
  let idd_ua = i_mean*1e6
  print idd_ua
else
  echo "idd: RST_N is not released at 200 us; no figure"
end
.endc
.end
