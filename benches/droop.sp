* droop: VDD 3.3 -> 2.3 V (10 ns), 50 ns flat, back to 3.3 V (10 ns) at 100 us,
* after start-up at 3.3 V. rst_min_v: the lowest RST_N over the next 5 us
* (100 kohm to VDD and 1 pF follow VDD down; a reset pulls RST_N to VSS).
* RST_N not released before the droop gives no figure.
.param code=16
.include $ROOT/benches/harness.spi
vsup sup 0 pwl(0 0 20u {3.3 + 0} 100u {3.3 + 0} 100.01u 2.3 100.06u 2.3 100.07u {3.3 + 0})
.control
save v(rh) v(rst_n)
tran 1n 105u 0 20n
meas tran rst_pre find v(rh) at=99.9u
meas tran rst_low min v(rst_n) from=100u to=105u
if rst_pre > 0
  let rst_min_v = rst_low
  print rst_min_v
else
  echo "droop: RST_N is not released before the droop; no figure"
end
.endc
.end
