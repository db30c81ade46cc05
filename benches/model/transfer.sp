eldlogratio model reference, log transfer of the front end at the log-stage output, Ix = 125 nA
.include $ROOT/spice/gainstage.spice
.include $ROOT/spice/frontend.spice

.param iy=125n

vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
iiref vdd iref 1u

ipdx cathode pdx 125n
cpdx pdx cathode 10p
ipdy cathode pdy {iy}
cpdy pdy cathode 10p

vcontrol control_low 0 0
rtest control_low test 1k
rquarter control_low enable_quarter 1k
runity control_low enable_unity 1k
rdouble control_low enable_double 1k

xfront pdx pdy logp logn outp outn iref test enable_quarter enable_unity enable_double vdd 0 frontend
cadcp outp 0 2p
cadcn outn 0 2p

.control
set numdgt=9
echo iy_a v_log > transfer.txt
foreach current 20e-9 25e-9 32e-9 40e-9 50e-9 63e-9 80e-9 100e-9 125e-9 160e-9 200e-9 250e-9 320e-9 400e-9
alterparam iy=$current
reset
op
let reading = v(logp) - v(logn)
echo $current $&reading >> transfer.txt
end
.endc
.end
