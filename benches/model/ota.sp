eldlogratio model block, log-stage ota gain and input noise with its cmfb and loads
.include $ROOT/spice/gainstage.spice
* klu gives wrong .noise results. the bandgap's second operating point, for the
* small-signal runs, needs more gmin and source steps than the default at typical
.options sparse itl1=500 gminsteps=50 srcsteps=50

vdd vdd 0 {vdd}
iiref vdd iref 1u
vtest test 0 0
vtest_b test_b 0 {vdd}
xbias iref ilog igain itest test test_b vcm vcm ref_gate ref_gate vdd 0 bias

* both inputs at the log stage's input level, the differential source in one
vlevel iny 0 {level}
vdiff inx iny dc 0 ac 1
xota inx iny logp logn cmfb ilog vdd 0 logota
xcmfb logp logn vcm ilog cmfb vdd 0 logcmfb

* loads as in the log stage, the transdiode gates and the gain stage, whose
* gate currents set the gain at these output resistances
xdiodes inx iny logp logn 0 transdiodes
xgain logp logn outp outn vcm igain vdd 0 gainstage
cadcp outp 0 2p
cadcn outn 0 2p

.control
op
let balance = v(logp) - v(logn)
let common = (v(logp) + v(logn))/2 - v(vcm)
echo ota_balance_v = $&balance
echo ota_common_v = $&common

* open-loop gain at balance, from a small-signal run well below the ota's first pole
set numdgt=9
ac lin 1 0.01 0.01
let gain = -real(v(logp) - v(logn))
echo ota_gain = $&gain

* a summary point at every frequency keeps each device's share
noise v(logp, logn) vdiff dec 20 5 2k 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata ota_noise.txt inoise_spectrum
set filetype=ascii
write ota_devices.raw
.endc
.end
