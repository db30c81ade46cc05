eldlogratio output room, outp and outn against either rail at the ends of the input range
.include $ROOT/spice/gainstage.spice
.include $ROOT/spice/frontend.spice

.param ix=20n iy=400n

vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
iiref vdd iref 1u

ipdx cathode pdx {ix}
cpdx pdx cathode 10p
ipdy cathode pdy {iy}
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

* iy 400 nA against ix 20 nA, then the reverse
op
let high_room_mv = 1e3 * min(min(v(outp), v(outn)), min(v(vdd) - v(outp), v(vdd) - v(outn)))
let high_outp_v = v(outp)
let high_outn_v = v(outn)
echo high_outp_v = $&high_outp_v
echo high_outn_v = $&high_outn_v
echo high_room_mv = $&high_room_mv
set high_room = $&high_room_mv

alterparam ix=400n
alterparam iy=20n
reset
op
let low_room_mv = 1e3 * min(min(v(outp), v(outn)), min(v(vdd) - v(outp), v(vdd) - v(outn)))
let low_outp_v = v(outp)
let low_outn_v = v(outn)
echo low_outp_v = $&low_outp_v
echo low_outn_v = $&low_outn_v
echo low_room_mv = $&low_room_mv

let room_mv = min($high_room, low_room_mv)
echo room_mv = $&room_mv
.endc
.end
