* eldlogratio front end, top level of the analog blocks

.subckt frontend pdx pdy logp logn outp outn iref test enable_quarter enable_unity enable_double vdd vss

* switch drivers, true and complement of each control
xtest_true test_true test vdd vss sg13g2_buf_1
xtest_comp test_b test vdd vss sg13g2_inv_1
xquarter_true quarter_true enable_quarter vdd vss sg13g2_buf_1
xquarter_comp quarter_b enable_quarter vdd vss sg13g2_inv_1
xunity_true unity_true enable_unity vdd vss sg13g2_buf_1
xunity_comp unity_b enable_unity vdd vss sg13g2_inv_1
xdouble_true double_true enable_double vdd vss sg13g2_buf_1
xdouble_comp double_b enable_double vdd vss sg13g2_inv_1

xbias iref ilog igain itest test_true test_b vcm vcm ref_gate ref_gate vdd vss bias
xtestpath pdx pdy inx iny test_true test_b quarter_true quarter_b unity_true unity_b double_true double_b
+ itest vcm vdd vss testpath
xlog inx iny logp logn vcm ilog vdd vss logstage
xgain logp logn outp outn vcm igain vdd vss gainstage

* well junctions of MX and MY to the substrate, one 14.6 um by 7.46 um island
* to each half as drawn; the kit has no plain n-well diode, so its isolation-box
* outer junction stands in
xwell_x1 inx vss ddnwpsub l=14.6u w=7.46u
xwell_x2 inx vss ddnwpsub l=14.6u w=7.46u
xwell_y1 iny vss ddnwpsub l=14.6u w=7.46u
xwell_y2 iny vss ddnwpsub l=14.6u w=7.46u

* estimated wire loads between the blocks
cwire_inx inx vss 60f
cwire_iny iny vss 60f
cwire_logp logp vss 30f
cwire_logn logn vss 30f
cwire_vcm vcm vss 40f
cwire_test test_true vss 20f
cwire_test_b test_b vss 20f

.ends frontend
