* step: 3.3 -> 2.3 V supply step
* Edge at 1 ms, after start-up (about 0.6 ms at ss -40 C); 2.3 V held 30 us.
.param code=16
.include $ROOT/benches/harness.spi
vsup sup 0 pwl(0 0 20u {3.3 + 0} 1000u {3.3 + 0} 1000.01u 2.3 1030u 2.3)
vtev tev 0 1000u
vtend tend 0 1030u
* time points only
vbp bp 0 pwl(0 0 1u 0)
.control
save v(rh) v(rt)
* a corner every 0.5 ns, 0.1 us before to 1 us after the edge
* The 20 ns step alone reads the deglitch's set about 90 ns short at ss_cold.
let tbp = 0.5n
let nbp = floor(1.1u/tbp)
let bp = vector(2*nbp)
let k = 0
while k < nbp
  let bp[2*k] = 999.9u + k*tbp
  let bp[2*k+1] = 0
  let k = k + 1
end
alter @vbp[pwl] = bp
tran 1n 1030u 0 20n
.endc
.include $ROOT/benches/measure_step.spi
.end
