eldlogratio model block, transdiode noise at 20 nA
* the channel carries the forced current, so the source node moves by the
* channel noise over gm, as the gate does in the log loop
vdd vdd 0 {vdd}
iforce vdd inx dc 20n ac 1
vgate logp 0 {gate}
vsource_y iny 0 {level}
vgate_y logn 0 {gate}
xdiodes inx iny logp logn 0 transdiodes

.control
op
let level_v = v(inx)
echo diode_level_v = $&level_v
noise v(inx) iforce dec 20 5 2k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata diode_noise.txt onoise_spectrum
.endc
.end
