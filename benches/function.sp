eldlogratio function, whole front end with its sequencer from a supply ramp
.include $ROOT/spice/gainstage.spice
.include $ROOT/spice/frontend.spice

* supply ramp and bias input
vdd vdd 0 pwl(0 0 100u {vdd})
vcathode cathode 0 pwl(0 0 100u {vdd})
iiref vdd iref 1u

* photodiodes: Ix fixed, Iy at 20 nA through the test sequence, then stepped
ipdx cathode pdx 125n
cpdx pdx cathode 10p
ipdy cathode pdy pwl(0 20n 6.2m 20n 6.21m 50n 7.2m 50n 7.21m 125n 8.2m 125n 8.21m 250n 9.2m 250n 9.21m 400n)
cpdy pdy cathode 10p
vix_mon ix_mon 0 125
viy_mon iy_mon 0 pwl(0 20 6.2m 20 6.21m 50 7.2m 50 7.21m 125 8.2m 125 8.21m 250 9.2m 250 9.21m 400)

* tester: 32.768 kHz clock, reset after the ramp, a start pulse of two cycles
* once the front end has come up, since the log ota slews its 10 pF loads
* from a few nanoamperes and reaches its common mode about 1 ms after the ramp
vclk clk_source 0 pulse(0 {vdd} 10u 100n 100n 15.159u 30.518u)
vrst rst_source 0 pwl(0 0 200u 0 201u {vdd})
vten test_en_source 0 pwl(0 0 1.4m 0 1.4001m {vdd} 1.46m {vdd} 1.4601m 0)
rclk clk_source clk 1k
rrst rst_source rst_n 1k
rten test_en_source test_en 1k
cclk clk 0 20f
crst rst_n 0 20f
cten test_en 0 20f

* sequencer under icarus; the bridge threshold has no unknown band, since
* an unknown between two levels reads as a second rising clock edge
aadc [clk rst_n test_en] [clk_d rst_n_d test_en_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
aseq [clk_d rst_n_d test_en_d] [test_d quarter_d unity_d double_d ready_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
adac [test_d quarter_d unity_d double_d ready_d] [test_out quarter_out unity_out double_out ready] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=5n t_fall=5n)

* sequencer output wiring
rtest test_out test 1k
rquarter quarter_out enable_quarter 1k
runity unity_out enable_unity 1k
rdouble double_out enable_double 1k

xfront pdx pdy logp logn outp outn iref test enable_quarter enable_unity enable_double vdd 0 frontend

* adc load
cadcp outp 0 2p
cadcn outn 0 2p

.control
save v(outp) v(outn) v(test) v(enable_quarter) v(enable_unity) v(enable_double) v(ready) v(ix_mon) v(iy_mon)
tran 2u 10.2m 0 10u uic
let out = v(outp) - v(outn)
let out_p = v(outp)
let out_n = v(outn)
let test = v(test)
let quarter = v(enable_quarter)
let unity = v(enable_unity)
let double = v(enable_double)
let ix_na = v(ix_mon)
let iy_na = v(iy_mon)
set wr_singlescale
set wr_vecnames
wrdata function.txt out out_p out_n test quarter unity double ix_na iy_na
meas tran ready_time when v(ready)=0.5 rise=1 td=1.5m
let ready_ms = ready_time * 1e3
echo ready_ms = $&ready_ms
.endc
.end
