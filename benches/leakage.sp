test path leakage into the inputs in normal mode
vdd vdd 0 {vdd}

* bias and its loads
iiref vdd iref 1u
xbias iref ilog igain itest test test_b vcm vdd 0 bias
vilog vdd ilog 0.5
vigain vdd igain 0.5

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

* dark photodiodes
ipdx vdd pdx 0
cpdx pdx 0 10p
ipdy vdd pdy 0
cpdy pdy 0 10p

* inputs held at the level of a transdiode replica at 20 nA with its gate on vcm
ilevel vdd level 20n
xlevel 0 vcm level level sg13_lv_pmos w=300u l=1u ng=30
einx drive 0 level 0 1
vinx inx drive 0
viny iny drive 0

xtestpath pdx pdy inx iny test test_b enable_quarter enable_quarter_b enable_unity enable_unity_b
+ enable_double enable_double_b itest vcm vdd 0 testpath

.control
op
let leak_x = abs(i(vinx))
let leak_y = abs(i(viny))
let leak_na = 1e9*leak_x
if leak_y > leak_x
  let leak_na = 1e9*leak_y
end
let level_v = v(level)
echo level_v = $&level_v
echo leak_na = $&leak_na
.endc
.end
