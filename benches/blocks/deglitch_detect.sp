* deglitch_detect: the bias detect's threshold.  IN = 0 (through 10 kohm), IB
* swept 0 -> 100 nA by the bench's ideal sink (DC); prints the IB at which OUT
* leaves reset (falls through VDD/2).  It must sit well below the weakest live
* bias, 0.06 uA (IBD x0.6), and well above zero.
.include ../../cells/deglitch.spice
vdd  vdda 0 {vdd}
rvdd vdda VDD 1
vin  ina 0 0
rin  ina IN 10k
ib   IB 0 0
xd   VDD 0 IN IB OUT deglitch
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
