eldlogratio response to Iy at Iy = Ix = 20 nA
.include $ROOT/spice/gainstage.spice
.include $ROOT/spice/frontend.spice

vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
iiref vdd iref 1u

ipdx cathode pdx 20n
cpdx pdx cathode 10p
ipdy cathode pdy dc 20n ac 1n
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
ac dec 20 10 1meg
let out = v(logp) - v(logn)
let out_gain = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata response.txt out out_gain
.endc
.end
