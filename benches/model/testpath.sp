eldlogratio model block, test currents into the log stage
.include $ROOT/spice/gainstage.spice

vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
iiref vdd iref 1u

vtest test_in 0 {vdd}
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

xbias iref ilog igain itest test test_b vcm vcm ref_gate ref_gate vdd 0 bias

ipdx cathode pdx 125n
cpdx pdx cathode 10p
ipdy cathode pdy 125n
cpdy pdy cathode 10p

xtestpath pdx pdy array_x array_y test test_b enable_quarter enable_quarter_b enable_unity enable_unity_b
+ enable_double enable_double_b itest vcm vdd 0 testpath

* test currents read between the array and the log stage
vinx array_x inx 0
viny array_y iny 0

xlog inx iny logp logn vcm ilog vdd 0 logstage
xgain logp logn outp outn vcm igain vdd 0 gainstage
cadcp outp 0 2p
cadcn outn 0 2p

.control
set numdgt=9
op
let supply = v(vdd)
set supply = $&supply
foreach state quarter unity double
alter v{$state} dc = $supply
op
let ix = i(vinx)
let iy = i(viny)
echo {$state}_ix_a = $&ix
echo {$state}_iy_a = $&iy
alter v{$state} dc = 0
end
.endc
.end
