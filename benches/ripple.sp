eldlogratio supply rejection, VDD to outp - outn at Iy = 20 nA and Ix = 125 nA
.include $ROOT/spice/gainstage.spice
.include $ROOT/spice/frontend.spice

vdd vdd 0 dc {vdd} ac 0
vcathode cathode 0 dc {vdd} ac 0

* reference current from a pmos mirror on vdd, as a real source has, so that
* its output conductance lets the ripple into iref
iset reference_gate 0 1u
xmpset reference_gate reference_gate vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1
xmpref iref_source reference_gate vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1
viref iref_source iref 0

ipdx cathode pdx 125n
cpdx pdx cathode 10p
ipdy cathode pdy dc 20n ac 0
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
set wr_singlescale
set wr_vecnames

* dc current of the reference source
op
let iref_source_na = 1e9 * i(viref)
echo iref_source_na = $&iref_source_na

* slope per neper from the low-frequency transresistance
alter ipdy acmag = 1
ac lin 1 1 1
let slope = abs(v(outp) - v(outn)) * 20e-9
echo slope $&slope > slope.txt
echo slope_v = $&slope
alter ipdy acmag = 0

* vdd alone, the photodiode cathodes on their quiet supply
alter vdd acmag = 1
ac dec 20 100 100k
let supply = v(outp) - v(outn)
let vcm_ripple = v(xfront.vcm)
let inx_ripple = v(xfront.inx)
wrdata ripple.txt supply vcm_ripple inx_ripple

* the cathodes moving with vdd, as with photodiodes returned to vdd
alter vcathode acmag = 1
ac dec 20 100 100k
let supply = v(outp) - v(outn)
wrdata ripple_cathode.txt supply
.endc
.end
