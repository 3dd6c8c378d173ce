* Measures of the idd deck. Needs i(vam) (the current into the monitor's VDD
* pin), v(rh) = RST_N - VDD/2 and a source vtend whose value is the end of the
* run. idd_ua: the mean of i(vam) over the last 10 us, in uA; printed only
* when RST_N is above VDD/2 at the end.
.control
let t_end = @vtend[dc] - 1e-8
let t_start = t_end - 1e-5
meas tran i_mean avg i(vam) from=$&t_start to=$&t_end
meas tran rst_end find v(rh) at=$&t_end
if rst_end > 0
  let idd_ua = i_mean*1e6
  print idd_ua
else
  echo "idd: RST_N is not released at the end; no figure"
end
.endc
