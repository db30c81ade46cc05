eldlogratio test path leakage into the inputs in normal mode
.include $ROOT/spice/gainstage.spice

vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
iiref vdd iref 1u
xbias iref ilog igain itest test test_b vcm vcm ref_gate ref_gate vdd 0 bias

* controls through kit standard cells, test mode off
vtest test_in 0 0
vquarter quarter_in 0 0
vunity unity_in 0 0
vdouble double_in 0 0
xtest test test_in vdd 0 sg13g2_buf_1
xtest_b test_b test_in vdd 0 sg13g2_inv_1
xquarter enable_quarter quarter_in vdd 0 sg13g2_buf_1
xquarter_b enable_quarter_b quarter_in vdd 0 sg13g2_inv_1
xunity enable_unity unity_in vdd 0 sg13g2_buf_1
xunity_b enable_unity_b unity_in vdd 0 sg13g2_inv_1
xdouble enable_double double_in vdd 0 sg13g2_buf_1
xdouble_b enable_double_b double_in vdd 0 sg13g2_inv_1

* photodiodes at 20 nA, so that the log stage holds its input level. with
* dark photodiodes the inputs fall until the ota pair cuts off
ipdx cathode diode_x 20n
cpdx diode_x cathode 10p
ipdy cathode diode_y 20n
cpdy diode_y cathode 10p

* the test path's own branch, between ammeters
vpdx diode_x pdx 0
vpdy diode_y pdy 0
xtestpath pdx pdy array_x array_y test test_b enable_quarter enable_quarter_b enable_unity enable_unity_b
+ enable_double enable_double_b itest vcm vdd 0 testpath
vinx array_x inx 0
viny array_y iny 0

xlog inx iny logp logn vcm ilog vdd 0 logstage
xgain logp logn outp outn vcm igain vdd 0 gainstage
cadcp outp 0 2p
cadcn outn 0 2p

.control
* the leak is a thousandth of the branch current. tighter tolerances
* (reltol 1e-6, abstol 1e-15) gave the same difference to seven digits
op
let leak_x = abs(i(vinx) - i(vpdx))
let leak_y = abs(i(viny) - i(vpdy))
let leak_x_na = 1e9*leak_x
let leak_y_na = 1e9*leak_y
let leak_na = leak_x_na
if leak_y > leak_x
  let leak_na = leak_y_na
end
let level_v = v(inx)
echo level_v = $&level_v
echo leak_x_na = $&leak_x_na
echo leak_y_na = $&leak_y_na
echo leak_na = $&leak_na
.endc
.end
