* holdoff measures: t_ok_us, t_rel_us, held_ratio
* t_ok_us, t_rel_us: REF_OK's first rise through VDD/2 and RST_N's last
* release through VDD/2, from the start.
* held_ratio, with an event before the deck's end: the largest RST_N/VDD
* from the event to twin, printed only when RST_N is below VDD/2 0.1 us
* before the event (the event falls inside the hold-off).
.control
let t_ev = @vtev[dc]
let t_win = @vtwin[dc]
let t_stop = @vtend[dc]
meas tran t_ok when v(rok)=0 rise=1
let t_ok_us = t_ok*1e6
print t_ok_us
if t_ev < t_stop
  let t_pre = t_ev - 1e-7
  meas tran rst_pre find v(rh) at=$&t_pre
  let ratio = v(rst_n)/(abs(v(vdd)) + 1e-9)
  meas tran held max ratio from=$&t_ev to=$&t_win
  if rst_pre < 0
    let held_ratio = held
    print held_ratio
  else
    echo "holdoff: RST_N is released before the event; no figure"
  end
else
  meas tran t_rel when v(rh)=0 rise=last
  let t_rel_us = t_rel*1e6
  print t_rel_us
end
.endc
