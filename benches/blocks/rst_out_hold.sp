* rst_out_hold: the low-supply hold.  VDD forced to 1.0 V (through 1 ohm) at the
* corner's process and temperature; IN tied to VDD through 10 kohm (reset
* held); RST_N held at 0.1 V by a source: prints the current that RST_N sinks
* (limit >= 9 uA) and the native's share.  Taken from a 20 us transient (the
* native's gate charges through ~4 Mohm) averaged over 15..20 us.
.include ../../cells/rst_out.spice
vdd  vdda 0 {1.0 + 0}
rvdd vdda VDD 1
rin  VDD IN 10k
vrn  RST_N 0 0.1
xo   VDD 0 IN RST_N rst_out
.save i(vrn) v(xo.G) @m.xo.xmnat.msky130_fd_pr__nfet_05v0_nvt[id]
.control
set num_threads=1
tran 20n 20u
meas tran isink avg i(vrn) from=15u to=20u
meas tran inat avg @m.xo.xmnat.msky130_fd_pr__nfet_05v0_nvt[id] from=15u to=20u
meas tran vg find v(xo.G) at=20u
let isink_ua = -isink*1e6
let inat_ua = inat*1e6
echo "hold_sink_ua_at_0p1v_vdd1v = $&isink_ua"
echo "hold_native_ua = $&inat_ua"
echo "hold_native_gate_v = $&vg"
.endc
