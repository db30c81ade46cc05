eldlogratio loop gains by tian injection, log stage and gain stage
.param iph=100n

vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
iiref vdd iref 1u

ipdx cathode pdx {iph}
cpdx pdx cathode 10p
ipdy cathode pdy {iph}
cpdy pdy cathode 10p

* test mode off through the switch drivers
vcontrol control_low 0 0
rcontrol control_low control 1k
xtest_true test_true control vdd 0 sg13g2_buf_1
xtest_comp test_b control vdd 0 sg13g2_inv_1
xenable_true enable_true control vdd 0 sg13g2_buf_1
xenable_comp enable_b control vdd 0 sg13g2_inv_1

* bias block, the vcm follower broken at its feedback input and the
* reference broken between its amplifier and the gates of its sources
xbias iref ilog igain itest test_true test_b vcm vcm_sense ref_drive ref_gate vdd 0 bias
vinj_vcm vcm_sense vcm dc 0 ac 0
iinj_vcm 0 vcm dc 0 ac 0
vinj_ref ref_gate ref_drive dc 0 ac 0
iinj_ref 0 ref_drive dc 0 ac 0
xtestpath pdx pdy inx iny test_true test_b enable_true enable_b enable_true enable_b enable_true enable_b
+ itest vcm vdd 0 testpath

* log stage, broken at the ota outputs
xota inx iny logp logn cmfb ilog vdd 0 logota
vinj_log_p logp_load logp dc 0 ac 0
vinj_log_n logn_load logn dc 0 ac 0
iinj_log_p 0 logp dc 0 ac 0
iinj_log_n 0 logn dc 0 ac 0
xcmfb logp_load logn_load vcm ilog cmfb vdd 0 logcmfb
xdiodes inx iny logp_load logn_load 0 transdiodes

* well junctions of MX and MY as in the front end
xwell_x1 inx 0 ddnwpsub l=14.6u w=7.46u
xwell_x2 inx 0 ddnwpsub l=14.6u w=7.46u
xwell_y1 iny 0 ddnwpsub l=14.6u w=7.46u
xwell_y2 iny 0 ddnwpsub l=14.6u w=7.46u

* gain stage, broken between the amplifier and the divider with the adc load
xamp logp_load logn_load fbp fbn mid outp outn vcm igain vdd 0 gainamp
vinj_gain_p outp_load outp dc 0 ac 0
vinj_gain_n outn_load outn dc 0 ac 0
iinj_gain_p 0 outp dc 0 ac 0
iinj_gain_n 0 outn dc 0 ac 0
xdivider outp_load fbp mid fbn outn_load 0 gaindivider
cadcp outp_load 0 2p
cadcn outn_load 0 2p

* wire loads as in the front end
cwire_inx inx 0 60f
cwire_iny iny 0 60f
cwire_logp logp_load 0 30f
cwire_logn logn_load 0 30f

.control
set wr_singlescale
set wr_vecnames

* case 1: Iy = Ix = iph for every loop. cases 2 and 3: the gain stage with
* signal at Ix = 125 nA, where its outputs swing furthest from vcm
foreach case 1 2 3
  if $case = 1
    set name = iph
    set loops = ( 1 2 )
  end
  if $case = 2
    set name = low
    set loops = ( 2 )
    alter ipdx dc = 125e-9
    alter ipdy dc = 20e-9
  end
  if $case = 3
    set name = high
    set loops = ( 2 )
    alter ipdx dc = 125e-9
    alter ipdy dc = 400e-9
  end
  op
  let output = v(outp) - v(outn)
  echo output_{$name}_v = $&output
  if $case = 1
    * levels and the saturation margin of the log ota's signal devices
    let vcm_v = v(vcm)
    let inx_v = v(inx)
    let iref_v = v(iref)
    let pair_margin_mv = 1e3 * min(abs(@n.xota.xm1.nsg13_lv_nmos[vds]) - abs(@n.xota.xm1.nsg13_lv_nmos[vdss]), abs(@n.xota.xm2.nsg13_lv_nmos[vds]) - abs(@n.xota.xm2.nsg13_lv_nmos[vdss]))
    let tail_margin_mv = 1e3 * min(abs(@n.xota.xmtc.nsg13_lv_nmos[vds]) - abs(@n.xota.xmtc.nsg13_lv_nmos[vdss]), abs(@n.xota.xmt.nsg13_lv_nmos[vds]) - abs(@n.xota.xmt.nsg13_lv_nmos[vdss]))
    let source_margin_mv = 1e3 * min(abs(@n.xota.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xota.xmp1.nsg13_lv_pmos[vdss]), abs(@n.xota.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xota.xmp2.nsg13_lv_pmos[vdss]))
    let sink_margin_mv = 1e3 * min(abs(@n.xota.xms1.nsg13_lv_nmos[vds]) - abs(@n.xota.xms1.nsg13_lv_nmos[vdss]), abs(@n.xota.xms2.nsg13_lv_nmos[vds]) - abs(@n.xota.xms2.nsg13_lv_nmos[vdss]))
    echo vcm_v = $&vcm_v
    echo inx_v = $&inx_v
    echo iref_v = $&iref_v
    echo pair_margin_mv = $&pair_margin_mv
    echo tail_margin_mv = $&tail_margin_mv
    echo source_margin_mv = $&source_margin_mv
    echo sink_margin_mv = $&sink_margin_mv

    * the gain stage's common-mode sense pair, its tails and its output sinks
    let sense_margin_mv = 1e3 * min(abs(@n.xamp.xmc1.nsg13_lv_nmos[vds]) - abs(@n.xamp.xmc1.nsg13_lv_nmos[vdss]), abs(@n.xamp.xmc2.nsg13_lv_nmos[vds]) - abs(@n.xamp.xmc2.nsg13_lv_nmos[vdss]))
    let sense_tail_margin_mv = 1e3 * min(abs(@n.xamp.xmt5.nsg13_lv_nmos[vds]) - abs(@n.xamp.xmt5.nsg13_lv_nmos[vdss]), abs(@n.xamp.xmt6.nsg13_lv_nmos[vds]) - abs(@n.xamp.xmt6.nsg13_lv_nmos[vdss]))
    let out_sink_margin_mv = 1e3 * min(abs(@n.xamp.xms1.nsg13_lv_nmos[vds]) - abs(@n.xamp.xms1.nsg13_lv_nmos[vdss]), abs(@n.xamp.xms2.nsg13_lv_nmos[vds]) - abs(@n.xamp.xms2.nsg13_lv_nmos[vdss]))
    echo sense_margin_mv = $&sense_margin_mv
    echo sense_tail_margin_mv = $&sense_tail_margin_mv
    echo out_sink_margin_mv = $&out_sink_margin_mv
    let margin_mv = min(min(min(pair_margin_mv, tail_margin_mv), min(source_margin_mv, sink_margin_mv)), min(min(sense_margin_mv, sense_tail_margin_mv), out_sink_margin_mv))
    echo margin_mv = $&margin_mv
    let out_cm_v = (v(outp) + v(outn)) / 2
    echo out_cm_v = $&out_cm_v
    let branch_na = 1e9 * abs(@n.xota.xms1.nsg13_lv_nmos[ids])
    echo branch_na = $&branch_na

    * the vcm follower's loop
    alter vinj_vcm acmag = 1
    ac dec 40 1 100meg
    let vxp = v(vcm)
    wrdata vcm_se_{$name}_v.txt vxp
    alter vinj_vcm acmag = 0
    alter iinj_vcm acmag = 1
    ac dec 40 1 100meg
    let ivp = i(vinj_vcm)
    wrdata vcm_se_{$name}_i.txt ivp
    alter iinj_vcm acmag = 0

    * the reference's loop
    alter vinj_ref acmag = 1
    ac dec 40 1 100meg
    let vxp = v(ref_drive)
    wrdata ref_se_{$name}_v.txt vxp
    alter vinj_ref acmag = 0
    alter iinj_ref acmag = 1
    ac dec 40 1 100meg
    let ivp = i(vinj_ref)
    wrdata ref_se_{$name}_i.txt ivp
    alter iinj_ref acmag = 0
  end
  foreach number $loops
    if $number = 1
      set loop = log
      set xp = logp
      set xn = logn
    else
      set loop = gain
      set xp = outp
      set xn = outn
    end
    foreach phase 180 0
      if $phase = 180
        set kind = dm
      else
        set kind = cm
      end
      alter vinj_{$loop}_p acmag = 1
      alter vinj_{$loop}_n acmag = 1
      alter vinj_{$loop}_n acphase = $phase
      ac dec 40 1 100meg
      let vxp = v($xp)
      let vxn = v($xn)
      wrdata {$loop}_{$kind}_{$name}_v.txt vxp vxn
      alter vinj_{$loop}_p acmag = 0
      alter vinj_{$loop}_n acmag = 0
      alter iinj_{$loop}_p acmag = 1
      alter iinj_{$loop}_n acmag = 1
      alter iinj_{$loop}_n acphase = $phase
      ac dec 40 1 100meg
      let ivp = i(vinj_{$loop}_p)
      let ivn = i(vinj_{$loop}_n)
      wrdata {$loop}_{$kind}_{$name}_i.txt ivp ivn
      alter iinj_{$loop}_p acmag = 0
      alter iinj_{$loop}_n acmag = 0
    end
  end
end
.endc
.end
