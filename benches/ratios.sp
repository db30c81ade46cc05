eldlogratio test path ratios, loaded by the log stage
.include $ROOT/spice/gainstage.spice

vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
iiref vdd iref 1u

* bias, with ammeters on its outputs
xbias iref ilog_out igain_out itest test test_b vcm vcm ref_gate ref_gate vdd 0 bias
vilog ilog ilog_out 0
vigain igain igain_out 0
vitest ratio_ref itest 0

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
ipdx cathode pdx 125n
cpdx pdx cathode 10p
ipdy cathode pdy 125n
cpdy pdy cathode 10p

xtestpath pdx pdy array_x array_y test test_b enable_quarter enable_quarter_b enable_unity enable_unity_b
+ enable_double enable_double_b ratio_ref vcm vdd 0 testpath

* test currents read between the array and the log stage
vinx array_x inx 0
viny array_y iny 0

xlog inx iny logp logn vcm ilog vdd 0 logstage
xgain logp logn outp outn vcm igain vdd 0 gainstage
cadcp outp 0 2p
cadcn outn 0 2p

.control
op
let supply = v(vdd)
set supply = $&supply
let level_v = v(inx)
let quarter_error_pct = 100*((i(viny)/i(vinx))/0.25 - 1)
let ix_na = 1e9*i(vinx)
let iref_na = 1e9*i(vitest)
let dump_offset_mv = 1000*(v(pdx) - v(inx))
let vcm_v = v(vcm)
let ilog_na = 1e9*i(vilog)
let igain_na = 1e9*i(vigain)
echo level_v = $&level_v
echo quarter_error_pct = $&quarter_error_pct
echo ix_na = $&ix_na
echo iref_na = $&iref_na
echo dump_offset_mv = $&dump_offset_mv
echo vcm_v = $&vcm_v
echo ilog_na = $&ilog_na
echo igain_na = $&igain_na

alter vquarter dc = 0
alter vunity dc = $supply
op
let unity_error_pct = 100*(i(viny)/i(vinx) - 1)
echo unity_error_pct = $&unity_error_pct

* the double state sets the highest input level of test mode, so the
* array's headroom is read there. gate tunnelling of the units draws a few
* nanoamperes through the gate lines, so the droop compares channel currents
* of an ix unit and a reference unit rather than the terminal currents
alter vunity dc = 0
alter vdouble dc = $supply
op
let double_error_pct = 100*((i(viny)/i(vinx))/2 - 1)
let level_top_v = v(inx)
let headroom_v = v(vdd) - v(inx)
let ix_droop_pct = 100*(1 - @n.xtestpath.xmax1.nsg13_lv_pmos[ids]/@n.xtestpath.xmr1.nsg13_lv_pmos[ids])
echo double_error_pct = $&double_error_pct
echo level_top_v = $&level_top_v
echo headroom_v = $&headroom_v
echo ix_droop_pct = $&ix_droop_pct
.endc
.end
