* Measures of the inrange deck. Needs v(rh) = RST_N - VDD/2, v(rst_n), a
* source vtev whose value is the start of the supply edge and a source vtend
* whose value is the end of the run. rst_min_v: the lowest RST_N from the
* edge to the end; printed only when RST_N is above VDD/2 0.1 us before the
* edge.
.control
let t_ev = @vtev[dc]
let t_end = @vtend[dc]
let t_pre = t_ev - 1e-7
meas tran rst_pre find v(rh) at=$&t_pre
meas tran rst_low min v(rst_n) from=$&t_ev to=$&t_end
if rst_pre > 0
  let rst_min_v = rst_low
  print rst_min_v
else
  echo "inrange: RST_N is not released before the edge; no figure"
end
.endc
