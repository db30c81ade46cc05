eldlogratio wide range, dc transfer at the log-stage output after the tester fit
.include $ROOT/spice/gainstage.spice
.include $ROOT/spice/frontend.spice

.param test_on=0 quarter_on=0 unity_on=0 double_on=0 iy=125n

vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
iiref vdd iref 1u

ipdx cathode pdx 125n
cpdx pdx cathode 10p
ipdy cathode pdy {iy}
cpdy pdy cathode 10p

vtest test_source 0 {vdd*test_on}
vquarter quarter_source 0 {vdd*quarter_on}
vunity unity_source 0 {vdd*unity_on}
vdouble double_source 0 {vdd*double_on}
rtest test_source test 1k
rquarter quarter_source enable_quarter 1k
runity unity_source enable_unity 1k
rdouble double_source enable_double 1k

xfront pdx pdy logp logn outp outn iref test enable_quarter enable_unity enable_double vdd 0 frontend
cadcp outp 0 2p
cadcn outn 0 2p

.control
set numdgt=9

* read at the log stage, because the gain of eight clips the ends of this range
alterparam test_on=1
alterparam quarter_on=1
reset
op
let reading = v(logp) - v(logn)
echo quarter $&reading > wide.txt
alterparam quarter_on=0
alterparam unity_on=1
reset
op
let reading = v(logp) - v(logn)
echo unity $&reading >> wide.txt
alterparam unity_on=0
alterparam double_on=1
reset
op
let reading = v(logp) - v(logn)
echo double $&reading >> wide.txt

alterparam double_on=0
alterparam test_on=0
foreach current 2e-9 3.2e-9 5e-9 8e-9 12.5e-9 20e-9 32e-9 50e-9 80e-9 125e-9 200e-9 320e-9 500e-9 800e-9 1.25e-6 2e-6
alterparam iy=$current
reset
op
let reading = v(logp) - v(logn)
let ratio = $current / 125e-9
echo $&ratio $&reading >> wide.txt
end
.endc
.end
