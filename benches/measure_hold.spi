* Measures of the reference-dead run (tools/ref_dead.py). Needs v(vdd),
* v(rst_n), v(xdut.vref) and a source vtend whose value is the end of the run.
* held_ratio_dead: the largest RST_N/VDD from VDD = 1.0 V (first rising) to
* the end; vref_max_dead: the largest VREF over the same window.
.control
let t_end = @vtend[dc]
* (1 nV added: VDD is exactly 0 at the start, outside the window)
let ratio = v(rst_n)/(abs(v(vdd)) + 1e-9)
meas tran t1v when v(vdd)=1.0 rise=1
meas tran held_ratio_dead max ratio from=$&t1v to=$&t_end
meas tran vref_max_dead max v(xdut.vref) from=$&t1v to=$&t_end
.endc
