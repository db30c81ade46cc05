eldlogratio current lost from the input nodes at Iy = Ix = 20 nA
.param iph=20n

vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
iiref vdd iref 1u

* photodiodes, read on ammeters at the test path's inputs and outputs
ipdx cathode pdx_source {iph}
ipdy cathode pdy_source {iph}
vpdx pdx_source pdx 0
vpdy pdy_source pdy 0
cpdx pdx cathode 10p
cpdy pdy cathode 10p

* test mode off through the switch drivers
vcontrol control_low 0 0
rcontrol control_low control 1k
xtest_true test_true control vdd 0 sg13g2_buf_1
xtest_comp test_b control vdd 0 sg13g2_inv_1
xenable_true enable_true control vdd 0 sg13g2_buf_1
xenable_comp enable_b control vdd 0 sg13g2_inv_1

xbias iref ilog igain itest test_true test_b vcm vcm ref_gate ref_gate vdd 0 bias
xtestpath pdx pdy path_x path_y test_true test_b enable_true enable_b enable_true enable_b enable_true enable_b
+ itest vcm vdd 0 testpath
vpath_x path_x inx 0
vpath_y path_y iny 0

* log stage from its schematic leaves, so that MX and MY can be probed
xota inx iny logp logn cmfb ilog vdd 0 logota
xcmfb logp logn vcm ilog cmfb vdd 0 logcmfb
xdiodes inx iny logp logn 0 transdiodes

* well junctions of MX and MY as in the front end
vwell_x inx well_x 0
vwell_y iny well_y 0
xwell_x1 well_x 0 ddnwpsub l=14.6u w=7.46u
xwell_x2 well_x 0 ddnwpsub l=14.6u w=7.46u
xwell_y1 well_y 0 ddnwpsub l=14.6u w=7.46u
xwell_y2 well_y 0 ddnwpsub l=14.6u w=7.46u

* gain-stage input pair as the load of logp and logn
xamp logp logn fbp fbn mid outp outn vcm igain vdd 0 gainamp
xdivider outp fbp mid fbn outn 0 gaindivider
cadcp outp 0 2p
cadcn outn 0 2p

.control
op
foreach number 1 2
  if $number = 1
    set side = x
    set half1 = xdiodes.xmx1
    set half2 = xdiodes.xmx2
    set pair = xota.xm1
  else
    set side = y
    set half1 = xdiodes.xmy1
    set half2 = xdiodes.xmy2
    set pair = xota.xm2
  end
  let channel = abs(@n.{$half1}.nsg13_lv_pmos[ids]) + abs(@n.{$half2}.nsg13_lv_pmos[ids])
  let drain = abs(@n.{$half1}.nsg13_lv_pmos[ijd]) + abs(@n.{$half2}.nsg13_lv_pmos[ijd])
  let gate = @n.{$half1}.nsg13_lv_pmos[igs] + @n.{$half1}.nsg13_lv_pmos[igb] + @n.{$half2}.nsg13_lv_pmos[igs] + @n.{$half2}.nsg13_lv_pmos[igb]
  let ota = @n.{$pair}.nsg13_lv_nmos[ige]
  let well = i(vwell_{$side})
  let path = i(vpd{$side}) - i(vpath_{$side})
  let lost = 1e9 * (i(vpd{$side}) - channel)
  echo lost_{$side}_na = $&lost
  let value = 1e9 * drain
  echo drain_{$side}_na = $&value
  let value = 1e9 * abs(gate)
  echo gate_{$side}_na = $&value
  let value = 1e9 * abs(ota)
  echo ota_{$side}_na = $&value
  let value = 1e9 * well
  echo well_{$side}_na = $&value
  let value = 1e9 * path
  echo path_{$side}_na = $&value
  let value = v(in{$side})
  echo level_{$side}_v = $&value
  let lost_{$side} = lost
end
let lost_na = lost_x
if lost_y > lost_x
  let lost_na = lost_y
end
echo lost_na = $&lost_na
.endc
.end
