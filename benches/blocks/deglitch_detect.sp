* deglitch_detect: bias-detect threshold
.include ../../cells/deglitch.spice
vdd  vdda 0 {vdd}
rvdd vdda VDD 1
vin  ina 0 0
rin  ina IN 10k
* IB swept 0 -> 100 nA in DC; threshold where OUT leaves reset
ib   IB 0 0
vok  oka 0 {vdd}
rok  oka OK 100k
xd   VDD 0 IN IB OK OUT deglitch
cl   OUT 0 30f
.save v(OUT) v(VDD)
.control
set num_threads=1
dc ib 0 100n 0.5n
meas dc ithr when v(OUT)={vdd/2} fall=1
let ithr_na = -1
if ( ithr > 0 )
  let ithr_na = ithr*1e9
end
echo "bias_detect_threshold_na = $&ithr_na"
.endc
