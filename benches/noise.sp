eldlogratio noise at the gain-stage output, Iy = Ix = 20 nA, an estimate from .noise
.include $ROOT/spice/gainstage.spice
.include $ROOT/spice/frontend.spice

* klu gives wrong .noise results
.options sparse

vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
iiref vdd iref 1u

* photocurrent shot noise belongs to the source and is left out
ipdx cathode pdx 20n
cpdx pdx cathode 10p
ipdy cathode pdy dc 20n ac 1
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
set numdgt=9

* slope per neper from the low-frequency transresistance
ac lin 1 1 1
let slope = abs(v(outp) - v(outn)) * 20e-9
echo slope $&slope > slope.txt
echo slope_v = $&slope

noise v(outp, outn) ipdy dec 20 5 2k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
