* brownout measures: brownout_release_us, ref_ok_fell
* brownout_release_us: from VDD back at 3.3 V (the end of the rising edge,
* vtback) to RST_N's release through VDD/2; negative if it comes on the
* edge. Printed only when RST_N is released 0.1 us before the fall (vtdn),
* falls below VDD/10 before VDD rises again (vtup), is released after that
* and stays released to the end (vtend).
* ref_ok_fell: 1 if REF_OK (rok = REF_OK - VDD/2) goes negative between
* vtdn and vtup, else 0.
.control
let t_dn = @vtdn[dc]
let t_up = @vtup[dc]
let t_back = @vtback[dc]
let t_end = @vtend[dc]
let t_pre = t_dn - 1e-7
meas tran rst_pre find v(rh) at=$&t_pre
meas tran t_as when v(rt)=0 fall=1 from=$&t_dn
meas tran t_rel when v(rh)=0 rise=1 from=$&t_as
* released again: RST_N below VDD/2 after the release has settled
let t_settled = t_rel + 1e-6
meas tran rh_after min v(rh) from=$&t_settled to=$&t_end
meas tran rok_min min v(rok) from=$&t_dn to=$&t_up
let ref_ok_fell = 0
if rok_min < 0
  let ref_ok_fell = 1
end
if rst_pre > 0
  if t_as < t_up
    if rh_after > 0
      let brownout_release_us = (t_rel - t_back)*1e6
      print brownout_release_us ref_ok_fell
    else
      echo "brownout: RST_N is not released after the brown-out, or falls again; no figure"
    end
  else
    echo "brownout: RST_N is not pulled low before VDD rises again; no figure"
  end
else
  echo "brownout: RST_N is not released before the brown-out; no figure"
end
.endc
