* model: comparator offset against supply
.control
* offset at each supply
* The list spans the trim range's thresholds; benches/model.py reads the
* same supplies (OFFSET_SUPPLIES).
foreach cv 210 220 230 240 250 300
  let vs = $cv/100
  alter vsup dc=$&vs
  let thr = 0.5*vs
  * trip within 2 mV
  let lo = vref_in - 0.02
  let hi = vref_in + 0.02
  dc vinm $&lo $&hi 0.002
  meas dc trip when v(bad)=thr fall=1
  * trip in 0.1 mV steps
  * The 2 mV sweep places the trip within one step: one step either side.
  let lo = trip - 0.0021
  let hi = trip + 0.0021
  dc vinm $&lo $&hi 0.0001
  meas dc trip when v(bad)=thr fall=1
  let vos_mv = 1000*(trip - vref_in)
  echo "vos_mv_$cv = $&vos_mv"
end
.endc
