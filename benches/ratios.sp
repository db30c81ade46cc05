test path ratios at the log-stage input level

vdd vdd 0 {vdd}

* bias and its loads
iiref vdd iref 1u
xbias iref ilog igain itest test test_b vcm vdd 0 bias
vilog vdd ilog 0.5
vigain vdd igain 0.5

* controls through kit standard cells
vtest test_in 0 {vdd}
vquarter quarter_in 0 {vdd}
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

* photodiodes, dumped in test mode
ipdx vdd pdx 125n
cpdx pdx 0 10p
ipdy vdd pdy 125n
cpdy pdy 0 10p

* inputs held at the level of a transdiode replica at 125 nA with its gate on vcm
ilevel vdd level 125n
xlevel 0 vcm level level sg13_lv_pmos w=300u l=1u ng=30
einx drive 0 level 0 1
vinx inx drive 0
viny iny drive 0

xtestpath pdx pdy inx iny test test_b enable_quarter enable_quarter_b enable_unity enable_unity_b
+ enable_double enable_double_b itest vcm vdd 0 testpath

.control
op
let supply = v(vdd)
let level = v(level)
let level_shift = 0.45*supply + 0.29 - level
set supply = $&supply
set level_shift = $&level_shift
echo level_v = $&level
let quarter_error_pct = 100*((i(viny)/i(vinx))/0.25 - 1)
let ix_na = 1e9*i(vinx)
let dump_offset_mv = 1000*(v(pdx) - v(inx))
let vcm_ratio = v(vcm)/v(vdd)
let ilog_na = 1e9*i(vilog)
let igain_na = 1e9*i(vigain)
echo quarter_error_pct = $&quarter_error_pct
echo ix_na = $&ix_na
echo dump_offset_mv = $&dump_offset_mv
echo vcm_ratio = $&vcm_ratio
echo ilog_na = $&ilog_na
echo igain_na = $&igain_na

alter vquarter dc = 0
alter vunity dc = $supply
op
let unity_error_pct = 100*(i(viny)/i(vinx) - 1)
echo unity_error_pct = $&unity_error_pct

alter vunity dc = 0
alter vdouble dc = $supply
op
let double_error_pct = 100*((i(viny)/i(vinx))/2 - 1)
let ix_level = i(vinx)
set ix_level = $&ix_level
echo double_error_pct = $&double_error_pct

* top of the input range, where the array has the least headroom
alter vinx dc = $level_shift
alter viny dc = $level_shift
op
let double_error_top_pct = 100*((i(viny)/i(vinx))/2 - 1)
let ix_droop_pct = 100*(1 - i(vinx)/$ix_level)
echo double_error_top_pct = $&double_error_top_pct
echo ix_droop_pct = $&ix_droop_pct
.endc
.end
