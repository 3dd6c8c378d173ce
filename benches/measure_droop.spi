* Measures of the droop deck. Needs v(rh) = RST_N - VDD/2, v(rst_n) and a
* source vtev whose value is the start of the droop. rst_min_v: the lowest
* RST_N from the droop to 5 us after it; printed only when RST_N is above
* VDD/2 0.1 us before the droop.
.control
let t_ev = @vtev[dc]
let t_pre = t_ev - 1e-7
let t_end = t_ev + 5e-6
meas tran rst_pre find v(rh) at=$&t_pre
meas tran rst_low min v(rst_n) from=$&t_ev to=$&t_end
if rst_pre > 0
  let rst_min_v = rst_low
  print rst_min_v
else
  echo "droop: RST_N is not released before the droop; no figure"
end
.endc
