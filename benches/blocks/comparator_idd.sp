* comparator_idd: supply current
.include ../../cells/comparator.spice

vdd vdd_s 0 {vdd}
rdd vdd_s vdd 1
bib ib 0 i = 0.27e-6*(temper+273.15)/300.15
vinp inp_s 0 1.2
rinp inp_s inp 10k
* INM: INP + 70 mV (good) to 20 us, then INP - 70 mV (BAD)
vinm inm_s 0 pwl(0 1.27 20u 1.27 20.01u 1.13)
rinm inm_s inm 10k

* ammeter in the comparator's own supply (the bench load's current is apart)
vmdut vdd vdut 0
xdut vdut 0 inp inm ib out comparator
* next stage: divider hysteresis switch (nfet W=10 L=1) and deglitch input
xhys hs out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rhs vdd hs 1meg
cdg out 0 10f

.control
set num_threads=1
save v(out) v(vdd) i(vmdut)
tran 10n 40u 0 20n
* mean over the last 5 us of each state
meas tran ig avg i(vmdut) from=15u to=20u
meas tran ib avg i(vmdut) from=35u to=40u
meas tran og find v(out) at=20u
meas tran ob find v(out) at=40u
let idd_good_ua = 1e6*ig
let idd_bad_ua = 1e6*ib
print idd_good_ua idd_bad_ua og ob
.endc
