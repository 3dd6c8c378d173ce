* inrange measures: rst_min_v
* Lowest RST_N from the edge to the end, printed only when RST_N was
* released 0.1 us before the edge.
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
