* function run: ended once decided
* The run stops at rh's first rise after its first fall after t_from, the
* events that the measures read: with an inverted hysteresis the comparator
* chatters from there on, in ns steps. A stop and its resume leave the time
* points as in one uninterrupted run. Where the operating point needed gmin
* stepping, the first stop prints its stale "Too many iterations without
* convergence": it is no error.
.control
let tstop = @vtstop[dc]
let t_from = @vtfrom[dc]
* released after t_from
stop when time > $&t_from when v(rh) > 0
tran 100n $&tstop 0 500n
* then the falling crossing
delete all
stop when v(rh) < 0
let t_last = time[length(time) - 1]
if t_last < tstop - 1e-9
  resume
end
* then the rising crossing
delete all
stop when v(rh) > 0
let t_last = time[length(time) - 1]
if t_last < tstop - 1e-9
  resume
end
delete all
.endc
