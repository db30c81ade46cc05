eldlogratio gain stage alone from a supply ramp, inputs held low and then released
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.option method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.include cells.spice

* supply ramp and bias input, test mode off
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
iiref vdd iref 1u
vtest test 0 0
xbias iref ilog igain itest test vdd vcm vcm ref_gate ref_gate vdd 0 bias
vilog vdd ilog 0
vitest vdd itest 0

* log-stage outputs held at 0.15 V, one level that they pass through while
* the log ota slews its 10 pF loads after power-up (with the bandgap's vcm
* they start lower), then released to 0.484 V, near vcm, with 20 mV between
* them
vlogp logp_source 0 dc 0.15 pwl(0 0 100u 0.15 1m 0.15 1.05m 0.494)
vlogn logn_source 0 dc 0.15 pwl(0 0 100u 0.15 1m 0.15 1.05m 0.474)
rlogp logp_source logp 100k
rlogn logn_source logn 100k
clogp logp 0 10p
clogn logn 0 10p

* gain stage, with a loop break between the amplifier and the divider
xamp logp logn fbp fbn mid outp outn vcm igain vdd 0 gainamp
vinj_p outp_load outp dc 0 ac 0
vinj_n outn_load outn dc 0 ac 0
iinj_p 0 outp dc 0 ac 0
iinj_n 0 outn dc 0 ac 0
xdivider outp_load fbp mid fbn outn_load 0 gaindivider
cadcp outp_load 0 2p
cadcn outn_load 0 2p

.control
set wr_singlescale
set wr_vecnames

save v(outp) v(outn) v(vcm) v(xamp.cmfb) v(xamp.tail_mid) i(vinj_p) i(vinj_n)
tran 0.2u 2m 0 1u uic
let outcm = (v(outp) + v(outn)) / 2
let outdiff = v(outp) - v(outn)
let vcm = v(vcm)
let cmfb = v(xamp.cmfb)
let tail_mid = v(xamp.tail_mid)
wrdata gainstart.txt outcm outdiff vcm cmfb tail_mid

* common-mode loop gain at the held and the released inputs
foreach case 1 2
  set state = held
  if $case = 2
    set state = released
    let high = $vcm_level + 0.01
    let low = $vcm_level - 0.01
    alter vlogp dc = $&high
    alter vlogn dc = $&low
  end
  op
  let vcm_op = v(vcm)
  set vcm_level = $&vcm_op
  let tail_vds = @n.xamp.xmt5.nsg13_lv_nmos[vds]
  let tail_vdsat = @n.xamp.xmt5.nsg13_lv_nmos[vdss]
  let sense_ua = @n.xamp.xmc1.nsg13_lv_nmos[ids] * 1e6
  echo {$state}_vcm_v = $&vcm_op
  echo {$state}_mt5_vds_v = $&tail_vds
  echo {$state}_mt5_vdsat_v = $&tail_vdsat
  echo {$state}_mc1_ua = $&sense_ua
  alter vinj_p acmag = 1
  alter vinj_n acmag = 1
  ac dec 40 1 100meg
  let vxp = v(outp)
  let vxn = v(outn)
  wrdata cm_{$state}_v.txt vxp vxn
  alter vinj_p acmag = 0
  alter vinj_n acmag = 0
  alter iinj_p acmag = 1
  alter iinj_n acmag = 1
  ac dec 40 1 100meg
  let ivp = i(vinj_p)
  let ivn = i(vinj_n)
  wrdata cm_{$state}_i.txt ivp ivn
  alter iinj_p acmag = 0
  alter iinj_n acmag = 0
end
.endc
.end
