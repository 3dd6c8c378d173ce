* step measures: assert_ns
* From the edge to RST_N < VDD/10. Printed only when RST_N was released
* 0.1 us before the edge and stays below VDD/10 to the end.
.control
let t_ev = @vtev[dc]
let t_end = @vtend[dc]
let t_pre = t_ev - 1e-7
meas tran rst_pre find v(rh) at=$&t_pre
* from the edge: meas keeps 7 digits, an absolute time at 1 ms to 1 ns only
meas tran d_assert trig at=$&t_ev targ v(rt) val=0 fall=1 td=$&t_ev
let t_assert = t_ev + d_assert
* released again: RST_N above VDD/10 at any point after the assertion
* (meas max with from= also took in the point before from, above VDD/10
* when the step spans the crossing; the points up to it are masked here)
let rt_after = vecmax(v(rt) - 10*(time le t_assert))
if rst_pre > 0
  if rt_after < 0
    let assert_ns = d_assert*1e9
    print assert_ns
  else
    echo "step: RST_N rises above VDD/10 again after the assertion; no figure"
  end
else
  echo "step: RST_N is not released before the step; no figure"
end
.endc
