eldlogratio model block, transdiode channel current against source-gate voltage
* source and well at the log stage's input level, drain at ground
vsource inx 0 {level}
vgate logp inx 0
vsource_y iny 0 {level}
vgate_y logn 0 {level}
xdiodes inx iny logp logn 0 transdiodes

.control
set numdgt=9
save v(inx) v(logp) @n.xdiodes.xmx1.nsg13_lv_pmos[ids] @n.xdiodes.xmx2.nsg13_lv_pmos[ids]
dc vgate 0.15 -0.65 -0.002
let vsg = v(inx) - v(logp)
let channel = abs(@n.xdiodes.xmx1.nsg13_lv_pmos[ids]) + abs(@n.xdiodes.xmx2.nsg13_lv_pmos[ids])
set wr_singlescale
set wr_vecnames
wrdata diode.txt vsg channel
.endc
.end
