eldlogratio adc sampling, a 2 pF capacitor reset to vss switched onto each output
.include $ROOT/spice/gainstage.spice
.include $ROOT/spice/frontend.spice
.param iy=20n

vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
iiref vdd iref 1u

ipdx cathode pdx 125n
cpdx pdx cathode 10p
ipdy cathode pdy dc {iy} ac 0
cpdy pdy cathode 10p

vtest control_low 0 0
rtest control_low test 1k
rquarter control_low enable_quarter 1k
runity control_low enable_unity 1k
rdouble control_low enable_double 1k

xfront pdx pdy logp logn outp outn iref test enable_quarter enable_unity enable_double vdd 0 frontend

* sampling capacitors, held at vss until 40 us and switched onto the outputs at 50 us
vreset reset_source 0 pwl(0 {vdd} 40u {vdd} 40.01u 0)
vsample sample_source 0 pwl(0 0 50u 0 50.01u {vdd})
vsample_b sample_b_source 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
rreset reset_source reset 1k
rsample sample_source sample 1k
rsample_b sample_b_source sample_b 1k
xreset_p sample_p reset 0 0 sg13_lv_nmos w=1u l=0.13u
xreset_n sample_n reset 0 0 sg13_lv_nmos w=1u l=0.13u
xpass_p_n outp sample sample_p 0 sg13_lv_nmos w=2u l=0.13u
xpass_p_p outp sample_b sample_p vdd sg13_lv_pmos w=4u l=0.13u
xpass_n_n outn sample sample_n 0 sg13_lv_nmos w=2u l=0.13u
xpass_n_p outn sample_b sample_n vdd sg13_lv_pmos w=4u l=0.13u
csample_p sample_p 0 2p
csample_n sample_n 0 2p

.control
set numdgt=9
set wr_singlescale
set wr_vecnames

* slope per neper from the low-frequency transresistance
alter ipdy acmag = 1
ac lin 1 1 1
let slope = abs(v(outp) - v(outn)) * @ipdy[dc]
echo slope $&slope > slope.txt
alter ipdy acmag = 0

save v(outp) v(outn) v(sample_p) v(sample_n)
tran 20n 150u
let out = v(outp) - v(outn)
let out_p = v(outp)
let out_n = v(outn)
wrdata sampling.txt out out_p out_n
.endc
.end
