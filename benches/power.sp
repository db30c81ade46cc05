eldlogratio power at 1.2 V with test mode off
.include $ROOT/spice/gainstage.spice
.include $ROOT/spice/frontend.spice

* the photodiode cathodes have a supply of their own, so that only the
* front end and its 1 uA reference count
vdd vdd 0 pwl(0 0 100u {vdd})
vcathode cathode 0 pwl(0 0 100u {vdd})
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
save i(vdd) v(vdd)
tran 1u 1.5m 0 10u
meas tran supply_current avg i(vdd) from=1m to=1.5m
meas tran supply_voltage avg v(vdd) from=1m to=1.5m
let power_uw = -1e6 * supply_current * supply_voltage
echo power_uw = $&power_uw
.endc
.end
