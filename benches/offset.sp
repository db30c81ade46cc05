eldlogratio offset at the log-stage output, Iy = Ix = 125 nA
.include $ROOT/spice/gainstage.spice
.include $ROOT/spice/frontend.spice

vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
iiref vdd iref 1u

ipdx cathode pdx 125n
cpdx pdx cathode 10p
ipdy cathode pdy 125n
cpdy pdy cathode 10p

vtest control_low 0 0
rtest control_low test 1k
rquarter control_low enable_quarter 1k
runity control_low enable_unity 1k
rdouble control_low enable_double 1k

xfront pdx pdy logp logn outp outn iref test enable_quarter enable_unity enable_double vdd 0 frontend
cadcp outp 0 2p
cadcn outn 0 2p

.control
op
let offset_mv = 1e3 * (v(logp) - v(logn))
echo offset_mv = $&offset_mv
.endc
.end
