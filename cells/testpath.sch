v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input mux and dump} -20 -120 0 0 0.4 0.4 {}
T {reference diode} -20 280 0 0 0.4 0.4 {}
T {group gate lines} -20 680 0 0 0.4 0.4 {}
T {ratio units} -20 1080 0 0 0.4 0.4 {}
T {output switches} -20 1480 0 0 0.4 0.4 {}
T {group select logic} -20 1880 0 0 0.4 0.4 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=pdx}
C {ipin.sym} -400 -70 0 0 {name=p2 lab=pdy}
C {opin.sym} -400 -40 0 0 {name=p3 lab=inx}
C {opin.sym} -400 -10 0 0 {name=p4 lab=iny}
C {ipin.sym} -400 20 0 0 {name=p5 lab=test}
C {ipin.sym} -400 50 0 0 {name=p6 lab=test_b}
C {ipin.sym} -400 80 0 0 {name=p7 lab=enable_quarter}
C {ipin.sym} -400 110 0 0 {name=p8 lab=enable_quarter_b}
C {ipin.sym} -400 140 0 0 {name=p9 lab=enable_unity}
C {ipin.sym} -400 170 0 0 {name=p10 lab=enable_unity_b}
C {ipin.sym} -400 200 0 0 {name=p11 lab=enable_double}
C {ipin.sym} -400 230 0 0 {name=p12 lab=enable_double_b}
C {iopin.sym} -400 260 0 0 {name=p13 lab=iref}
C {ipin.sym} -400 290 0 0 {name=p14 lab=vcm}
C {iopin.sym} -400 320 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 350 0 0 {name=p16 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSX l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_msx_s lab=pdx}
C {lab_pin.sym} -20 0 0 0 {name=l_msx_g lab=test}
C {lab_pin.sym} 20 30 0 1 {name=l_msx_d lab=inx}
C {lab_pin.sym} 20 0 0 1 {name=l_msx_b lab=vdd}
T {mux, wide for a small drop, well on vdd} -20 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MSY l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l_msy_s lab=pdy}
C {lab_pin.sym} 280 0 0 0 {name=l_msy_g lab=test}
C {lab_pin.sym} 320 30 0 1 {name=l_msy_d lab=iny}
C {lab_pin.sym} 320 0 0 1 {name=l_msy_b lab=vdd}
T {mux, same as MSX} 280 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MDSX l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l_mdsx_s lab=pdx}
C {lab_pin.sym} 580 0 0 0 {name=l_mdsx_g lab=test_b}
C {lab_pin.sym} 620 30 0 1 {name=l_mdsx_d lab=dump_x}
C {lab_pin.sym} 620 0 0 1 {name=l_mdsx_b lab=vdd}
T {dump select, off with gate at vdd} 580 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MDSY l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l_mdsy_s lab=pdy}
C {lab_pin.sym} 880 0 0 0 {name=l_mdsy_g lab=test_b}
C {lab_pin.sym} 920 30 0 1 {name=l_mdsy_d lab=dump_y}
C {lab_pin.sym} 920 0 0 1 {name=l_mdsy_b lab=vdd}
T {dump select, same as MDSX} 880 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MDX l=1u w=100u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l_mdx_s lab=dump_x}
C {lab_pin.sym} 1180 0 0 0 {name=l_mdx_g lab=vcm}
C {lab_pin.sym} 1220 30 0 1 {name=l_mdx_d lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l_mdx_b lab=dump_x}
T {dump, w/l of the transdiode} 1180 50 0 0 0.15 0.15 {}
T {so pdx stays near the input level} 1180 70 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MDY l=1u w=100u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l_mdy_s lab=dump_y}
C {lab_pin.sym} 1480 0 0 0 {name=l_mdy_g lab=vcm}
C {lab_pin.sym} 1520 30 0 1 {name=l_mdy_d lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l_mdy_b lab=dump_y}
T {dump, same as MDX} 1480 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MR1 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_mr1_s lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l_mr1_g lab=iref}
C {lab_pin.sym} 20 430 0 1 {name=l_mr1_d lab=iref}
C {lab_pin.sym} 20 400 0 1 {name=l_mr1_b lab=vdd}
T {reference unit, four carry 125 nA} -20 450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MR2 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l_mr2_s lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l_mr2_g lab=iref}
C {lab_pin.sym} 320 430 0 1 {name=l_mr2_d lab=iref}
C {lab_pin.sym} 320 400 0 1 {name=l_mr2_b lab=vdd}
T {reference unit} 280 450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MR3 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l_mr3_s lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l_mr3_g lab=iref}
C {lab_pin.sym} 620 430 0 1 {name=l_mr3_d lab=iref}
C {lab_pin.sym} 620 400 0 1 {name=l_mr3_b lab=vdd}
T {reference unit} 580 450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MR4 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l_mr4_s lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l_mr4_g lab=iref}
C {lab_pin.sym} 920 430 0 1 {name=l_mr4_d lab=iref}
C {lab_pin.sym} 920 400 0 1 {name=l_mr4_b lab=vdd}
T {reference unit} 880 450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPR l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l_mpr_s lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l_mpr_g lab=test}
C {lab_pin.sym} 1220 430 0 1 {name=l_mpr_d lab=iref}
C {lab_pin.sym} 1220 400 0 1 {name=l_mpr_b lab=vdd}
T {parks the reference line at vdd, small} 1180 450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MTXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l_mtxp_s lab=iref}
C {lab_pin.sym} -20 800 0 0 {name=l_mtxp_g lab=test_b}
C {lab_pin.sym} 20 830 0 1 {name=l_mtxp_d lab=gate_x}
C {lab_pin.sym} 20 800 0 1 {name=l_mtxp_b lab=vdd}
T {gate line pass, carries no dc} -20 850 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MTXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l_mtxn_d lab=iref}
C {lab_pin.sym} 280 800 0 0 {name=l_mtxn_g lab=test}
C {lab_pin.sym} 320 830 0 1 {name=l_mtxn_s lab=gate_x}
C {lab_pin.sym} 320 800 0 1 {name=l_mtxn_b lab=vss}
T {gate line pass, nmos half} 280 850 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPX l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l_mpx_s lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l_mpx_g lab=test}
C {lab_pin.sym} 620 830 0 1 {name=l_mpx_d lab=gate_x}
C {lab_pin.sym} 620 800 0 1 {name=l_mpx_b lab=vdd}
T {pulls off units to vdd} 580 850 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l_mt1p_s lab=iref}
C {lab_pin.sym} 880 800 0 0 {name=l_mt1p_g lab=group_one_b}
C {lab_pin.sym} 920 830 0 1 {name=l_mt1p_d lab=gate_one}
C {lab_pin.sym} 920 800 0 1 {name=l_mt1p_b lab=vdd}
T {gate line pass} 880 850 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MT1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l_mt1n_d lab=iref}
C {lab_pin.sym} 1180 800 0 0 {name=l_mt1n_g lab=group_one}
C {lab_pin.sym} 1220 830 0 1 {name=l_mt1n_s lab=gate_one}
C {lab_pin.sym} 1220 800 0 1 {name=l_mt1n_b lab=vss}
T {gate line pass, nmos half} 1180 850 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l_mp1_s lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l_mp1_g lab=group_one}
C {lab_pin.sym} 1520 830 0 1 {name=l_mp1_d lab=gate_one}
C {lab_pin.sym} 1520 800 0 1 {name=l_mp1_b lab=vdd}
T {pulls off units to vdd} 1480 850 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MT3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l_mt3p_s lab=iref}
C {lab_pin.sym} 1780 800 0 0 {name=l_mt3p_g lab=group_three_b}
C {lab_pin.sym} 1820 830 0 1 {name=l_mt3p_d lab=gate_three}
C {lab_pin.sym} 1820 800 0 1 {name=l_mt3p_b lab=vdd}
T {gate line pass} 1780 850 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MT3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l_mt3n_d lab=iref}
C {lab_pin.sym} 2080 800 0 0 {name=l_mt3n_g lab=group_three}
C {lab_pin.sym} 2120 830 0 1 {name=l_mt3n_s lab=gate_three}
C {lab_pin.sym} 2120 800 0 1 {name=l_mt3n_b lab=vss}
T {gate line pass, nmos half} 2080 850 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MP3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l_mp3_s lab=vdd}
C {lab_pin.sym} 2380 800 0 0 {name=l_mp3_g lab=group_three}
C {lab_pin.sym} 2420 830 0 1 {name=l_mp3_d lab=gate_three}
C {lab_pin.sym} 2420 800 0 1 {name=l_mp3_b lab=vdd}
T {pulls off units to vdd} 2380 850 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2700 800 0 0 {name=MT4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 1 {name=l_mt4p_s lab=iref}
C {lab_pin.sym} 2680 800 0 0 {name=l_mt4p_g lab=enable_double_b}
C {lab_pin.sym} 2720 830 0 1 {name=l_mt4p_d lab=gate_four}
C {lab_pin.sym} 2720 800 0 1 {name=l_mt4p_b lab=vdd}
T {gate line pass} 2680 850 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MT4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l_mt4n_d lab=iref}
C {lab_pin.sym} 2980 800 0 0 {name=l_mt4n_g lab=enable_double}
C {lab_pin.sym} 3020 830 0 1 {name=l_mt4n_s lab=gate_four}
C {lab_pin.sym} 3020 800 0 1 {name=l_mt4n_b lab=vss}
T {gate line pass, nmos half} 2980 850 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3300 800 0 0 {name=MP4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 770 0 1 {name=l_mp4_s lab=vdd}
C {lab_pin.sym} 3280 800 0 0 {name=l_mp4_g lab=enable_double}
C {lab_pin.sym} 3320 830 0 1 {name=l_mp4_d lab=gate_four}
C {lab_pin.sym} 3320 800 0 1 {name=l_mp4_b lab=vdd}
T {pulls off units to vdd} 3280 850 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MAX1 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l_max1_s lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l_max1_g lab=gate_x}
C {lab_pin.sym} 20 1230 0 1 {name=l_max1_d lab=drain_x1}
C {lab_pin.sym} 20 1200 0 1 {name=l_max1_b lab=vdd}
T {unit, 31.25 nA at gm/I under 10 /V} -20 1250 0 0 0.15 0.15 {}
T {2.5 um wide against width mismatch} -20 1270 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MAX2 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l_max2_s lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l_max2_g lab=gate_x}
C {lab_pin.sym} 320 1230 0 1 {name=l_max2_d lab=drain_x2}
C {lab_pin.sym} 320 1200 0 1 {name=l_max2_b lab=vdd}
T {unit} 280 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MAX3 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l_max3_s lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l_max3_g lab=gate_x}
C {lab_pin.sym} 620 1230 0 1 {name=l_max3_d lab=drain_x3}
C {lab_pin.sym} 620 1200 0 1 {name=l_max3_b lab=vdd}
T {unit} 580 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MAX4 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l_max4_s lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l_max4_g lab=gate_x}
C {lab_pin.sym} 920 1230 0 1 {name=l_max4_d lab=drain_x4}
C {lab_pin.sym} 920 1200 0 1 {name=l_max4_b lab=vdd}
T {unit} 880 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MAY1 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l_may1_s lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l_may1_g lab=gate_one}
C {lab_pin.sym} 1220 1230 0 1 {name=l_may1_d lab=drain_y1}
C {lab_pin.sym} 1220 1200 0 1 {name=l_may1_b lab=vdd}
T {unit, group of one} 1180 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MAY2 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l_may2_s lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l_may2_g lab=gate_three}
C {lab_pin.sym} 1520 1230 0 1 {name=l_may2_d lab=drain_y2}
C {lab_pin.sym} 1520 1200 0 1 {name=l_may2_b lab=vdd}
T {unit, group of three} 1480 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MAY3 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l_may3_s lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l_may3_g lab=gate_three}
C {lab_pin.sym} 1820 1230 0 1 {name=l_may3_d lab=drain_y3}
C {lab_pin.sym} 1820 1200 0 1 {name=l_may3_b lab=vdd}
T {unit, group of three} 1780 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MAY4 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l_may4_s lab=vdd}
C {lab_pin.sym} 2080 1200 0 0 {name=l_may4_g lab=gate_three}
C {lab_pin.sym} 2120 1230 0 1 {name=l_may4_d lab=drain_y4}
C {lab_pin.sym} 2120 1200 0 1 {name=l_may4_b lab=vdd}
T {unit, group of three} 2080 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MAY5 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l_may5_s lab=vdd}
C {lab_pin.sym} 2380 1200 0 0 {name=l_may5_g lab=gate_four}
C {lab_pin.sym} 2420 1230 0 1 {name=l_may5_d lab=drain_y5}
C {lab_pin.sym} 2420 1200 0 1 {name=l_may5_b lab=vdd}
T {unit, group of four} 2380 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=MAY6 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 1 {name=l_may6_s lab=vdd}
C {lab_pin.sym} 2680 1200 0 0 {name=l_may6_g lab=gate_four}
C {lab_pin.sym} 2720 1230 0 1 {name=l_may6_d lab=drain_y6}
C {lab_pin.sym} 2720 1200 0 1 {name=l_may6_b lab=vdd}
T {unit, group of four} 2680 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=MAY7 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l_may7_s lab=vdd}
C {lab_pin.sym} 2980 1200 0 0 {name=l_may7_g lab=gate_four}
C {lab_pin.sym} 3020 1230 0 1 {name=l_may7_d lab=drain_y7}
C {lab_pin.sym} 3020 1200 0 1 {name=l_may7_b lab=vdd}
T {unit, group of four} 2980 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1200 0 0 {name=MAY8 l=120u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1170 0 1 {name=l_may8_s lab=vdd}
C {lab_pin.sym} 3280 1200 0 0 {name=l_may8_g lab=gate_four}
C {lab_pin.sym} 3320 1230 0 1 {name=l_may8_d lab=drain_y8}
C {lab_pin.sym} 3320 1200 0 1 {name=l_may8_b lab=vdd}
T {unit, group of four} 3280 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MOX1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l_mox1_s lab=drain_x1}
C {lab_pin.sym} -20 1600 0 0 {name=l_mox1_g lab=test_b}
C {lab_pin.sym} 20 1630 0 1 {name=l_mox1_d lab=inx}
C {lab_pin.sym} 20 1600 0 1 {name=l_mox1_b lab=vdd}
T {own switch per unit, so every unit} -20 1650 0 0 0.15 0.15 {}
T {sees the same drop, off at vdd gate} -20 1670 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MOX2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l_mox2_s lab=drain_x2}
C {lab_pin.sym} 280 1600 0 0 {name=l_mox2_g lab=test_b}
C {lab_pin.sym} 320 1630 0 1 {name=l_mox2_d lab=inx}
C {lab_pin.sym} 320 1600 0 1 {name=l_mox2_b lab=vdd}
T {unit switch} 280 1650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MOX3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l_mox3_s lab=drain_x3}
C {lab_pin.sym} 580 1600 0 0 {name=l_mox3_g lab=test_b}
C {lab_pin.sym} 620 1630 0 1 {name=l_mox3_d lab=inx}
C {lab_pin.sym} 620 1600 0 1 {name=l_mox3_b lab=vdd}
T {unit switch} 580 1650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=MOX4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l_mox4_s lab=drain_x4}
C {lab_pin.sym} 880 1600 0 0 {name=l_mox4_g lab=test_b}
C {lab_pin.sym} 920 1630 0 1 {name=l_mox4_d lab=inx}
C {lab_pin.sym} 920 1600 0 1 {name=l_mox4_b lab=vdd}
T {unit switch} 880 1650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MOY1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l_moy1_s lab=drain_y1}
C {lab_pin.sym} 1180 1600 0 0 {name=l_moy1_g lab=group_one_b}
C {lab_pin.sym} 1220 1630 0 1 {name=l_moy1_d lab=iny}
C {lab_pin.sym} 1220 1600 0 1 {name=l_moy1_b lab=vdd}
T {unit switch} 1180 1650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MOY2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l_moy2_s lab=drain_y2}
C {lab_pin.sym} 1480 1600 0 0 {name=l_moy2_g lab=group_three_b}
C {lab_pin.sym} 1520 1630 0 1 {name=l_moy2_d lab=iny}
C {lab_pin.sym} 1520 1600 0 1 {name=l_moy2_b lab=vdd}
T {unit switch} 1480 1650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MOY3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l_moy3_s lab=drain_y3}
C {lab_pin.sym} 1780 1600 0 0 {name=l_moy3_g lab=group_three_b}
C {lab_pin.sym} 1820 1630 0 1 {name=l_moy3_d lab=iny}
C {lab_pin.sym} 1820 1600 0 1 {name=l_moy3_b lab=vdd}
T {unit switch} 1780 1650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MOY4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l_moy4_s lab=drain_y4}
C {lab_pin.sym} 2080 1600 0 0 {name=l_moy4_g lab=group_three_b}
C {lab_pin.sym} 2120 1630 0 1 {name=l_moy4_d lab=iny}
C {lab_pin.sym} 2120 1600 0 1 {name=l_moy4_b lab=vdd}
T {unit switch} 2080 1650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=MOY5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l_moy5_s lab=drain_y5}
C {lab_pin.sym} 2380 1600 0 0 {name=l_moy5_g lab=enable_double_b}
C {lab_pin.sym} 2420 1630 0 1 {name=l_moy5_d lab=iny}
C {lab_pin.sym} 2420 1600 0 1 {name=l_moy5_b lab=vdd}
T {unit switch} 2380 1650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1600 0 0 {name=MOY6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1570 0 1 {name=l_moy6_s lab=drain_y6}
C {lab_pin.sym} 2680 1600 0 0 {name=l_moy6_g lab=enable_double_b}
C {lab_pin.sym} 2720 1630 0 1 {name=l_moy6_d lab=iny}
C {lab_pin.sym} 2720 1600 0 1 {name=l_moy6_b lab=vdd}
T {unit switch} 2680 1650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1600 0 0 {name=MOY7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 1 {name=l_moy7_s lab=drain_y7}
C {lab_pin.sym} 2980 1600 0 0 {name=l_moy7_g lab=enable_double_b}
C {lab_pin.sym} 3020 1630 0 1 {name=l_moy7_d lab=iny}
C {lab_pin.sym} 3020 1600 0 1 {name=l_moy7_b lab=vdd}
T {unit switch} 2980 1650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1600 0 0 {name=MOY8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1570 0 1 {name=l_moy8_s lab=drain_y8}
C {lab_pin.sym} 3280 1600 0 0 {name=l_moy8_g lab=enable_double_b}
C {lab_pin.sym} 3320 1630 0 1 {name=l_moy8_d lab=iny}
C {lab_pin.sym} 3320 1600 0 1 {name=l_moy8_b lab=vdd}
T {unit switch} 3280 1650 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MLP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l_mlp1_s lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l_mlp1_g lab=enable_quarter}
C {lab_pin.sym} 20 2030 0 1 {name=l_mlp1_d lab=stack_one}
C {lab_pin.sym} 20 2000 0 1 {name=l_mlp1_b lab=vdd}
T {nor3, group of one on for any ratio} -20 2050 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=MLP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l_mlp2_s lab=stack_one}
C {lab_pin.sym} 280 2000 0 0 {name=l_mlp2_g lab=enable_unity}
C {lab_pin.sym} 320 2030 0 1 {name=l_mlp2_d lab=stack_two}
C {lab_pin.sym} 320 2000 0 1 {name=l_mlp2_b lab=vdd}
T {nor3} 280 2050 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MLP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l_mlp3_s lab=stack_two}
C {lab_pin.sym} 580 2000 0 0 {name=l_mlp3_g lab=enable_double}
C {lab_pin.sym} 620 2030 0 1 {name=l_mlp3_d lab=group_one_b}
C {lab_pin.sym} 620 2000 0 1 {name=l_mlp3_b lab=vdd}
T {nor3} 580 2050 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=MLN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l_mln1_d lab=group_one_b}
C {lab_pin.sym} 880 2000 0 0 {name=l_mln1_g lab=enable_quarter}
C {lab_pin.sym} 920 2030 0 1 {name=l_mln1_s lab=vss}
C {lab_pin.sym} 920 2000 0 1 {name=l_mln1_b lab=vss}
T {nor3} 880 2050 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MLN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l_mln2_d lab=group_one_b}
C {lab_pin.sym} 1180 2000 0 0 {name=l_mln2_g lab=enable_unity}
C {lab_pin.sym} 1220 2030 0 1 {name=l_mln2_s lab=vss}
C {lab_pin.sym} 1220 2000 0 1 {name=l_mln2_b lab=vss}
T {nor3} 1180 2050 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MLN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l_mln3_d lab=group_one_b}
C {lab_pin.sym} 1480 2000 0 0 {name=l_mln3_g lab=enable_double}
C {lab_pin.sym} 1520 2030 0 1 {name=l_mln3_s lab=vss}
C {lab_pin.sym} 1520 2000 0 1 {name=l_mln3_b lab=vss}
T {nor3} 1480 2050 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=MLP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l_mlp4_s lab=vdd}
C {lab_pin.sym} 1780 2000 0 0 {name=l_mlp4_g lab=group_one_b}
C {lab_pin.sym} 1820 2030 0 1 {name=l_mlp4_d lab=group_one}
C {lab_pin.sym} 1820 2000 0 1 {name=l_mlp4_b lab=vdd}
T {inverter} 1780 2050 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2000 0 0 {name=MLN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l_mln4_d lab=group_one}
C {lab_pin.sym} 2080 2000 0 0 {name=l_mln4_g lab=group_one_b}
C {lab_pin.sym} 2120 2030 0 1 {name=l_mln4_s lab=vss}
C {lab_pin.sym} 2120 2000 0 1 {name=l_mln4_b lab=vss}
T {inverter} 2080 2050 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MLP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l_mlp5_s lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l_mlp5_g lab=enable_unity}
C {lab_pin.sym} 20 2430 0 1 {name=l_mlp5_d lab=stack_three}
C {lab_pin.sym} 20 2400 0 1 {name=l_mlp5_b lab=vdd}
T {nor2, group of three on for unity and double} -20 2450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=MLP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l_mlp6_s lab=stack_three}
C {lab_pin.sym} 280 2400 0 0 {name=l_mlp6_g lab=enable_double}
C {lab_pin.sym} 320 2430 0 1 {name=l_mlp6_d lab=group_three_b}
C {lab_pin.sym} 320 2400 0 1 {name=l_mlp6_b lab=vdd}
T {nor2} 280 2450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MLN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l_mln5_d lab=group_three_b}
C {lab_pin.sym} 580 2400 0 0 {name=l_mln5_g lab=enable_unity}
C {lab_pin.sym} 620 2430 0 1 {name=l_mln5_s lab=vss}
C {lab_pin.sym} 620 2400 0 1 {name=l_mln5_b lab=vss}
T {nor2} 580 2450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MLN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l_mln6_d lab=group_three_b}
C {lab_pin.sym} 880 2400 0 0 {name=l_mln6_g lab=enable_double}
C {lab_pin.sym} 920 2430 0 1 {name=l_mln6_s lab=vss}
C {lab_pin.sym} 920 2400 0 1 {name=l_mln6_b lab=vss}
T {nor2} 880 2450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MLP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l_mlp7_s lab=vdd}
C {lab_pin.sym} 1180 2400 0 0 {name=l_mlp7_g lab=group_three_b}
C {lab_pin.sym} 1220 2430 0 1 {name=l_mlp7_d lab=group_three}
C {lab_pin.sym} 1220 2400 0 1 {name=l_mlp7_b lab=vdd}
T {inverter} 1180 2450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MLN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l_mln7_d lab=group_three}
C {lab_pin.sym} 1480 2400 0 0 {name=l_mln7_g lab=group_three_b}
C {lab_pin.sym} 1520 2430 0 1 {name=l_mln7_s lab=vss}
C {lab_pin.sym} 1520 2400 0 1 {name=l_mln7_b lab=vss}
T {inverter} 1480 2450 0 0 0.15 0.15 {}

C {capa.sym} 1800 2400 0 0 {name=Cwire_iref m=1 value=30f}
C {lab_pin.sym} 1800 2370 0 1 {name=l_cw_iref_p lab=iref}
C {lab_pin.sym} 1800 2430 0 1 {name=l_cw_iref_m lab=vss}

C {capa.sym} 2000 2400 0 0 {name=Cwire_gate_x m=1 value=15f}
C {lab_pin.sym} 2000 2370 0 1 {name=l_cw_gx_p lab=gate_x}
C {lab_pin.sym} 2000 2430 0 1 {name=l_cw_gx_m lab=vss}

C {capa.sym} 2200 2400 0 0 {name=Cwire_gate_one m=1 value=10f}
C {lab_pin.sym} 2200 2370 0 1 {name=l_cw_g1_p lab=gate_one}
C {lab_pin.sym} 2200 2430 0 1 {name=l_cw_g1_m lab=vss}

C {capa.sym} 2400 2400 0 0 {name=Cwire_gate_three m=1 value=15f}
C {lab_pin.sym} 2400 2370 0 1 {name=l_cw_g3_p lab=gate_three}
C {lab_pin.sym} 2400 2430 0 1 {name=l_cw_g3_m lab=vss}

C {capa.sym} 2600 2400 0 0 {name=Cwire_gate_four m=1 value=15f}
C {lab_pin.sym} 2600 2370 0 1 {name=l_cw_g4_p lab=gate_four}
C {lab_pin.sym} 2600 2430 0 1 {name=l_cw_g4_m lab=vss}

C {capa.sym} 2800 2400 0 0 {name=Cwire_dump_x m=1 value=5f}
C {lab_pin.sym} 2800 2370 0 1 {name=l_cw_dx_p lab=dump_x}
C {lab_pin.sym} 2800 2430 0 1 {name=l_cw_dx_m lab=vss}

C {capa.sym} 3000 2400 0 0 {name=Cwire_dump_y m=1 value=5f}
C {lab_pin.sym} 3000 2370 0 1 {name=l_cw_dy_p lab=dump_y}
C {lab_pin.sym} 3000 2430 0 1 {name=l_cw_dy_m lab=vss}
T {wire estimates} 1780 2480 0 0 0.15 0.15 {}

C {capa.sym} 1800 2600 0 0 {name=Cwire_pdx m=1 value=20f}
C {lab_pin.sym} 1800 2570 0 1 {name=l_cw_px_p lab=pdx}
C {lab_pin.sym} 1800 2630 0 1 {name=l_cw_px_m lab=vss}

C {capa.sym} 2000 2600 0 0 {name=Cwire_pdy m=1 value=20f}
C {lab_pin.sym} 2000 2570 0 1 {name=l_cw_py_p lab=pdy}
C {lab_pin.sym} 2000 2630 0 1 {name=l_cw_py_m lab=vss}

C {capa.sym} 2200 2600 0 0 {name=Cwire_inx m=1 value=20f}
C {lab_pin.sym} 2200 2570 0 1 {name=l_cw_ix_p lab=inx}
C {lab_pin.sym} 2200 2630 0 1 {name=l_cw_ix_m lab=vss}

C {capa.sym} 2400 2600 0 0 {name=Cwire_iny m=1 value=20f}
C {lab_pin.sym} 2400 2570 0 1 {name=l_cw_iy_p lab=iny}
C {lab_pin.sym} 2400 2630 0 1 {name=l_cw_iy_m lab=vss}
