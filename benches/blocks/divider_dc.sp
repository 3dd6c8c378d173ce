* divider_dc: TAP against the ratio table at one code and one HYS level.
* Supply {vdd} through 1 ohm; trim pins and HYS through 10 kohm from the supply
* (1) or VSS (0); TAP loaded by 0.15 pF (comparator input). The transient runs
* 20 us from the operating point; figures are means over the last 2 us.
* Parameters (required, from the command line): code (0..31, tap index), hys (0 or 1).
*   python3 tools/blocksim.py benches/blocks/divider_dc.sp --corner tt --param code=0 --param hys=1
* r_expect is the table's ratio (kudmon/divider_ratios.csv), typed here from the
* generator's counts: 1325 units, R_HYS 28, code 16 at 636, 4 units a step.
.param below={636 + 4*(16 - code)}
.param r_expect={hys > 0.5 ? (below-28)/(1325-28) : below/1325}
.include ../trim_pins.spi

.include ../../cells/divider.spice

vsup vsrc 0 dc {vdd}
rsup vsrc vdd 1
rp4 t4 0 {pin4 > 0.5 ? 1e12 : 10k}
rp4h t4 vdd {pin4 > 0.5 ? 10k : 1e12}
rp3 t3 0 {pin3 > 0.5 ? 1e12 : 10k}
rp3h t3 vdd {pin3 > 0.5 ? 10k : 1e12}
rp2 t2 0 {pin2 > 0.5 ? 1e12 : 10k}
rp2h t2 vdd {pin2 > 0.5 ? 10k : 1e12}
rp1 t1 0 {pin1 > 0.5 ? 1e12 : 10k}
rp1h t1 vdd {pin1 > 0.5 ? 10k : 1e12}
rp0 t0 0 {pin0 > 0.5 ? 1e12 : 10k}
rp0h t0 vdd {pin0 > 0.5 ? 10k : 1e12}
rhys hys 0 {hys > 0.5 ? 1e12 : 10k}
rhysh hys vdd {hys > 0.5 ? 10k : 1e12}
xdut vdd 0 tap hys t4 t3 t2 t1 t0 divider
cload tap 0 0.15p

.csparam code={code} hys={hys} r_expect={r_expect} below={below}
.options noinit
.save v(tap) v(vdd) i(vsup)
.tran 10n 20u
.control
set num_threads=1
run
meas tran vtap avg v(tap) from=18u to=20u
meas tran vd avg v(vdd) from=18u to=20u
meas tran isup avg i(vsup) from=18u to=20u
let r_tap = vtap/vd
let r_err_ppm = (r_tap/r_expect - 1)*1e6
let idd_ua = -isup*1e6
echo "code = $&code"
echo "hys = $&hys"
echo "r_tap = $&r_tap"
echo "r_expect = $&r_expect"
echo "r_err_ppm = $&r_err_ppm"
echo "idd_ua = $&idd_ua"
* with HYS = 1: the switch's R_on in units from the ratio's excess over the table,
* r = (b - h + x)/(N - h + x), reported as a percentage of R_HYS (28 units)
if hys > 0.5
  let x_units = (r_tap*(1325-28) - (below-28))/(1 - r_tap)
  let ron_pct_rhys = 100*x_units/28
  echo "ron_pct_rhys = $&ron_pct_rhys"
end
.endc
