* deglitch_supplystep: no RST from supply steps alone
.include ../../cells/deglitch.spice
.include ../../cells/rst_out.spice

* droop 3.3 -> 2.3 -> 3.3 V (10 ns edges, 50 ns flat) at 2 us; in-range
* step 3.6 -> 2.7 V at 2 us, back at 6 us; BAD low; OK dips for 1 us and
* IB sags to 50 % for 1 us at each edge
vdda vda 0 pwl(0 3.3 2u 3.3 2.01u 2.3 2.06u 2.3 2.07u 3.3)
rvdda vda VDDa 1
vddb vdb 0 pwl(0 3.6 2u 3.6 2.01u 2.7 6u 2.7 6.01u 3.6)
rvddb vdb VDDb 1
vsw sw 0 pwl(0 0 2u 0 2.01u 1 3u 1 3.5u 0 6u 0 6.01u 1 7u 1 7.5u 0)

* one leg: sagging NMOS sink, deglitch, rst_out, RST_N load
.subckt leg VDD SW OUT
rin 0 IN 10k
bok OKS 0 v = v(VDD)*(1 - v(SW))
rok OKS OK 100k
bref 0 nb i = 0.10u*(temper+273.15)/300.15*(1 - 0.5*v(SW))
xmd nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo IB nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IBD's wire from the reference
cw  IB 0 15f
xd  VDD 0 IN IB OK OUT deglitch
xo  VDD 0 OUT RN rst_out
rpu VDD RN 100k
cpu RN 0 1p
.ends leg

xa VDDa sw OUTa leg
xb VDDb sw OUTb leg

.control
set num_threads=1
save v(VDDa) v(VDDb) v(OUTa) v(OUTb)
tran 0.5n 10u
meas tran oa0 find v(OUTa) at=1.9u
meas tran ob0 find v(OUTb) at=1.9u
meas tran amax max v(OUTa) from=1.9u to=10u
meas tran bmax max v(OUTb) from=1.9u to=10u
* only from a released start
if ( oa0 < 0.1 & ob0 < 0.1 )
  echo "droop_rst_max_v = $&amax"
  echo "inrange_rst_max_v = $&bmax"
end
.endc
