* step: the whole monitor, VDD 3.3 -> 2.3 V with a 10 ns edge at 100 us, after
* start-up at 3.3 V. assert_ns: from the start of the edge to RST_N below
* 0.1 x VDD. RST_N not released before the step gives no figure, and RST_N
* never low after it is a failed measure: either way the run has no value.
.param code=16
.include $ROOT/benches/harness.spi
vsup sup 0 pwl(0 0 20u {3.3 + 0} 100u {3.3 + 0} 100.01u 2.3)
.control
save v(rh) v(rt)
tran 1n 102u 0 20n
meas tran rst_pre find v(rh) at=99.9u
meas tran t_assert when v(rt)=0 fall=1 from=100u
if rst_pre > 0
  let assert_ns = (t_assert - 100u)*1e9
  print assert_ns
else
  echo "step: RST_N is not released before the step; no figure"
end
.endc
.end
