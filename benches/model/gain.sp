eldlogratio model block, gain stage transfer and input noise
.include $ROOT/spice/gainstage.spice
* klu gives wrong .noise results
.options sparse

vdd vdd 0 {vdd}
iiref vdd iref 1u
vtest test 0 0
vtest_b test_b 0 {vdd}
xbias iref ilog igain itest test test_b vcm vcm ref_gate ref_gate vdd 0 bias

* inputs around vcm, where the log stage's cmfb holds them
vcommon logn vcm 0
vdiff logp logn dc 0 ac 1
xgain logp logn outp outn vcm igain vdd 0 gainstage
cadcp outp 0 2p
cadcn outn 0 2p

.control
set numdgt=9
dc vdiff -0.08 0.08 0.002
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata gain.txt out
noise v(outp, outn) vdiff dec 20 5 2k
setplot noise1
wrdata gain_noise.txt inoise_spectrum
.endc
.end
