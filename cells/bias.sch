v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 30 0 0 {name=p2 lab=ilog}
C {iopin.sym} -400 60 0 0 {name=p3 lab=igain}
C {iopin.sym} -400 90 0 0 {name=p4 lab=itest}
C {ipin.sym} -400 120 0 0 {name=p5 lab=test}
C {ipin.sym} -400 150 0 0 {name=p6 lab=test_b}
C {opin.sym} -400 180 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 210 0 0 {name=p8 lab=vcm_sense}
C {opin.sym} -400 240 0 0 {name=p9 lab=ref_drive}
C {ipin.sym} -400 270 0 0 {name=p10 lab=ref_gate}
C {iopin.sym} -400 300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 330 0 0 {name=p12 lab=vss}

T {reference and its copies} -20 -120 0 0 0.4 0.4 {}
T {every copy is a whole number of one 0.5 um by 40 um unit at 125 nA, so that the ratios hold over process and temperature. eight units in parallel keep the iref pin between 0.38 v and 0.46 v.} -20 -80 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNREF1 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference diode, one unit} -20 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MNREF2 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNREF3 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MNREF4 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l13 lab=iref}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 770 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 770 0 0 1 {name=l16 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNREF5 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=iref}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MNREF6 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l21 lab=iref}
C {lab_pin.sym} 1230 0 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 1270 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1270 0 0 1 {name=l24 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNREF7 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l25 lab=iref}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 1520 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l28 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=MNREF8 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l29 lab=iref}
C {lab_pin.sym} 1730 0 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 1770 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1770 0 0 1 {name=l32 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNGAIN1 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=igain}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
T {igain, eight units for 1 uA} -20 250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=MNGAIN2 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l37 lab=igain}
C {lab_pin.sym} 230 200 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 270 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 270 200 0 1 {name=l40 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNGAIN3 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l41 lab=igain}
C {lab_pin.sym} 480 200 0 0 {name=l42 lab=iref}
C {lab_pin.sym} 520 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l44 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MNGAIN4 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l45 lab=igain}
C {lab_pin.sym} 730 200 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 770 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 770 200 0 1 {name=l48 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNGAIN5 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l49 lab=igain}
C {lab_pin.sym} 980 200 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 1020 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l52 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1250 200 0 0 {name=MNGAIN6 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 1 {name=l53 lab=igain}
C {lab_pin.sym} 1230 200 0 0 {name=l54 lab=iref}
C {lab_pin.sym} 1270 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1270 200 0 1 {name=l56 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNGAIN7 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l57 lab=igain}
C {lab_pin.sym} 1480 200 0 0 {name=l58 lab=iref}
C {lab_pin.sym} 1520 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l60 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1750 200 0 0 {name=MNGAIN8 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 170 0 1 {name=l61 lab=igain}
C {lab_pin.sym} 1730 200 0 0 {name=l62 lab=iref}
C {lab_pin.sym} 1770 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1770 200 0 1 {name=l64 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNFEED l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=feed_gate}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=iref}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
T {125 nA into the pmos feed} -20 450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=MNLOG l=52u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 1 {name=l69 lab=ilog}
C {lab_pin.sym} 230 400 0 0 {name=l70 lab=iref}
C {lab_pin.sym} 270 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 270 400 0 1 {name=l72 lab=vss}
T {100 nA, one unit lengthened to 52 um, 99 nA to 102 nA over the corners} 230 450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MNTEST l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l73 lab=itest}
C {lab_pin.sym} 480 400 0 0 {name=l74 lab=gate_test}
C {lab_pin.sym} 520 430 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l76 lab=vss}
T {125 nA for the test array, one unit} 480 450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=MNCASC l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 1 {name=l77 lab=casc_gate}
C {lab_pin.sym} 730 400 0 0 {name=l78 lab=iref}
C {lab_pin.sym} 770 430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 770 400 0 1 {name=l80 lab=vss}
T {125 nA for the cascode bias} 730 450 0 0 0.15 0.15 {}

T {test sink gate} -20 580 0 0 0.4 0.4 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNPASS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l81 lab=gate_test}
C {lab_pin.sym} -20 700 0 0 {name=l82 lab=test}
C {lab_pin.sym} 20 730 0 1 {name=l83 lab=iref}
C {lab_pin.sym} 20 700 0 1 {name=l84 lab=vss}
T {gate pass, carries no dc} -20 750 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 250 700 0 0 {name=MPPASS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 670 0 1 {name=l85 lab=iref}
C {lab_pin.sym} 230 700 0 0 {name=l86 lab=test_b}
C {lab_pin.sym} 270 730 0 1 {name=l87 lab=gate_test}
C {lab_pin.sym} 270 700 0 1 {name=l88 lab=vdd}
T {gate pass, pmos half} 230 750 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MNOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l89 lab=gate_test}
C {lab_pin.sym} 480 700 0 0 {name=l90 lab=test_b}
C {lab_pin.sym} 520 730 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 520 700 0 1 {name=l92 lab=vss}
T {holds the test sink off} 480 750 0 0 0.15 0.15 {}

T {pmos feed} -20 880 0 0 0.4 0.4 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPFEED l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l94 lab=feed_gate}
C {lab_pin.sym} 20 1030 0 1 {name=l95 lab=feed_gate}
C {lab_pin.sym} 20 1000 0 1 {name=l96 lab=vdd}
T {diode, two 62.5 nA fingers, short to come up fast at wake} -20 1050 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 250 1000 0 0 {name=MPTAIL l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 970 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 230 1000 0 0 {name=l98 lab=feed_gate}
C {lab_pin.sym} 270 1030 0 1 {name=l99 lab=buffer_tail}
C {lab_pin.sym} 270 1000 0 1 {name=l100 lab=vdd}
T {500 nA, eight fingers, sets the buffer's output resistance near 150 k} 230 1050 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MPSTART l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 480 1000 0 0 {name=l102 lab=feed_gate}
C {lab_pin.sym} 520 1030 0 1 {name=l103 lab=start}
C {lab_pin.sym} 520 1000 0 1 {name=l104 lab=vdd}
T {125 nA, the start-up threshold} 480 1050 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 750 1000 0 0 {name=MPCASC l=12u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 970 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 730 1000 0 0 {name=l106 lab=casc_gate}
C {lab_pin.sym} 770 1030 0 1 {name=l107 lab=casc_gate}
C {lab_pin.sym} 770 1000 0 1 {name=l108 lab=vdd}
T {long diode, which leaves the core sources 0.18 v to 0.24 v of drain voltage} 730 1050 0 0 0.15 0.15 {}

T {vcm reference} -20 1180 0 0 0.4 0.4 {}
T {vcm is the output of a current-mode bandgap, vcm = R3 (V_EB / R2 + V_T ln(8) / R1), so that it depends on resistor ratios and on one pnp's V_EB, and the spread of rhigh (0.68 to 1.33 of typical) drops out. it reads 0.477 v to 0.482 v over ss and ff, 0 c to 70 c and either supply, lowest on slow dies when hot, where the log ota's input pair has the least room. every source is cascoded, because the sources of the core sit at 0.36 v drain voltage on a slow die at 1.08 v and their output conductance let vdd into vcm with 5e-3 v/v.} -20 1220 0 0 0.15 0.15 {}
T {the amplifier's output is the port ref_drive and the gates of the sources are the port ref_gate. the level above ties them, so that the stability bench can break the loop there.} -20 1260 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPA l=6u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l110 lab=ref_gate}
C {lab_pin.sym} 20 1430 0 1 {name=l111 lab=source_a}
C {lab_pin.sym} 20 1400 0 1 {name=l112 lab=vdd}
T {core source, long for matching, 350 nA to 700 nA over the resistor corners} -20 1450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 250 1400 0 0 {name=MPB l=6u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1370 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 230 1400 0 0 {name=l114 lab=ref_gate}
C {lab_pin.sym} 270 1430 0 1 {name=l115 lab=source_b}
C {lab_pin.sym} 270 1400 0 1 {name=l116 lab=vdd}
T {same as mpa} 230 1450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 1400 0 0 {name=MPO l=6u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 480 1400 0 0 {name=l118 lab=ref_gate}
C {lab_pin.sym} 520 1430 0 1 {name=l119 lab=source_o}
C {lab_pin.sym} 520 1400 0 1 {name=l120 lab=vdd}
T {output source, same as mpa} 480 1450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 750 1400 0 0 {name=MPT l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1370 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 730 1400 0 0 {name=l122 lab=ref_gate}
C {lab_pin.sym} 770 1430 0 1 {name=l123 lab=source_t}
C {lab_pin.sym} 770 1400 0 1 {name=l124 lab=vdd}
T {half of the core current for the amplifier's tail} 730 1450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1650 0 0 {name=MPCA l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1620 0 1 {name=l125 lab=source_a}
C {lab_pin.sym} -20 1650 0 0 {name=l126 lab=casc_gate}
C {lab_pin.sym} 20 1680 0 1 {name=l127 lab=core_a}
C {lab_pin.sym} 20 1650 0 1 {name=l128 lab=vdd}
T {cascode, wide and short for little drain voltage} -20 1700 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 250 1650 0 0 {name=MPCB l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1620 0 1 {name=l129 lab=source_b}
C {lab_pin.sym} 230 1650 0 0 {name=l130 lab=casc_gate}
C {lab_pin.sym} 270 1680 0 1 {name=l131 lab=core_b}
C {lab_pin.sym} 270 1650 0 1 {name=l132 lab=vdd}
T {same as mpca} 230 1700 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 1650 0 0 {name=MPCO l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1620 0 1 {name=l133 lab=source_o}
C {lab_pin.sym} 480 1650 0 0 {name=l134 lab=casc_gate}
C {lab_pin.sym} 520 1680 0 1 {name=l135 lab=tap}
C {lab_pin.sym} 520 1650 0 1 {name=l136 lab=vdd}
T {same as mpca} 480 1700 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 750 1650 0 0 {name=MPCT l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1620 0 1 {name=l137 lab=source_t}
C {lab_pin.sym} 730 1650 0 0 {name=l138 lab=casc_gate}
C {lab_pin.sym} 770 1680 0 1 {name=l139 lab=tail_gate}
C {lab_pin.sym} 770 1650 0 1 {name=l140 lab=vdd}
T {half of mpca} 730 1700 0 0 0.15 0.15 {}

C {sg13g2_pr/pnpMPA.sym} 0 1900 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=2.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 20 1870 0 1 {name=l141 lab=core_a}
C {lab_pin.sym} -20 1900 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 20 1930 0 1 {name=l143 lab=vss}
T {one unit} -20 1950 0 0 0.15 0.15 {}

C {sg13g2_pr/pnpMPA.sym} 250 1900 0 0 {name=Q2_1 model=pnpMPA spiceprefix=X w=2.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 270 1870 0 1 {name=l144 lab=core_e}
C {lab_pin.sym} 230 1900 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 270 1930 0 1 {name=l146 lab=vss}
T {eight units around q1} 230 1950 0 0 0.15 0.15 {}

C {sg13g2_pr/pnpMPA.sym} 400 1900 0 0 {name=Q2_2 model=pnpMPA spiceprefix=X w=2.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 420 1870 0 1 {name=l147 lab=core_e}
C {lab_pin.sym} 380 1900 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 420 1930 0 1 {name=l149 lab=vss}

C {sg13g2_pr/pnpMPA.sym} 550 1900 0 0 {name=Q2_3 model=pnpMPA spiceprefix=X w=2.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 570 1870 0 1 {name=l150 lab=core_e}
C {lab_pin.sym} 530 1900 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 570 1930 0 1 {name=l152 lab=vss}

C {sg13g2_pr/pnpMPA.sym} 700 1900 0 0 {name=Q2_4 model=pnpMPA spiceprefix=X w=2.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 720 1870 0 1 {name=l153 lab=core_e}
C {lab_pin.sym} 680 1900 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 720 1930 0 1 {name=l155 lab=vss}

C {sg13g2_pr/pnpMPA.sym} 850 1900 0 0 {name=Q2_5 model=pnpMPA spiceprefix=X w=2.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 870 1870 0 1 {name=l156 lab=core_e}
C {lab_pin.sym} 830 1900 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 870 1930 0 1 {name=l158 lab=vss}

C {sg13g2_pr/pnpMPA.sym} 1000 1900 0 0 {name=Q2_6 model=pnpMPA spiceprefix=X w=2.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 1020 1870 0 1 {name=l159 lab=core_e}
C {lab_pin.sym} 980 1900 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 1020 1930 0 1 {name=l161 lab=vss}

C {sg13g2_pr/pnpMPA.sym} 1150 1900 0 0 {name=Q2_7 model=pnpMPA spiceprefix=X w=2.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 1170 1870 0 1 {name=l162 lab=core_e}
C {lab_pin.sym} 1130 1900 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1170 1930 0 1 {name=l164 lab=vss}

C {sg13g2_pr/pnpMPA.sym} 1300 1900 0 0 {name=Q2_8 model=pnpMPA spiceprefix=X w=2.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 1320 1870 0 1 {name=l165 lab=core_e}
C {lab_pin.sym} 1280 1900 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1320 1930 0 1 {name=l167 lab=vss}

C {sg13g2_pr/rhigh.sym} 0 2150 0 0 {name=R1_1 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2120 0 1 {name=l168 lab=core_b}
C {lab_pin.sym} 0 2180 0 1 {name=l169 lab=r1_1}
T {R1, four units, sets the ptat share of about 200 nA} 20 2140 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 150 2150 0 0 {name=R1_2 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 2120 0 1 {name=l170 lab=r1_1}
C {lab_pin.sym} 150 2180 0 1 {name=l171 lab=r1_2}

C {sg13g2_pr/rhigh.sym} 300 2150 0 0 {name=R1_3 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2120 0 1 {name=l172 lab=r1_2}
C {lab_pin.sym} 300 2180 0 1 {name=l173 lab=r1_3}

C {sg13g2_pr/rhigh.sym} 450 2150 0 0 {name=R1_4 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 2120 0 1 {name=l174 lab=r1_3}
C {lab_pin.sym} 450 2180 0 1 {name=l175 lab=core_e}

C {sg13g2_pr/rhigh.sym} 0 2400 0 0 {name=R2A_1 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 1 {name=l176 lab=core_a}
C {lab_pin.sym} 0 2430 0 1 {name=l177 lab=r2a_1}
T {R2 of branch a, 38 units, 9.5 times R1 for a flat vcm} 20 2390 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 150 2400 0 0 {name=R2A_2 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 2370 0 1 {name=l178 lab=r2a_1}
C {lab_pin.sym} 150 2430 0 1 {name=l179 lab=r2a_2}

C {sg13g2_pr/rhigh.sym} 300 2400 0 0 {name=R2A_3 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2370 0 1 {name=l180 lab=r2a_2}
C {lab_pin.sym} 300 2430 0 1 {name=l181 lab=r2a_3}

C {sg13g2_pr/rhigh.sym} 450 2400 0 0 {name=R2A_4 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 2370 0 1 {name=l182 lab=r2a_3}
C {lab_pin.sym} 450 2430 0 1 {name=l183 lab=r2a_4}

C {sg13g2_pr/rhigh.sym} 600 2400 0 0 {name=R2A_5 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2370 0 1 {name=l184 lab=r2a_4}
C {lab_pin.sym} 600 2430 0 1 {name=l185 lab=r2a_5}

C {sg13g2_pr/rhigh.sym} 750 2400 0 0 {name=R2A_6 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 2370 0 1 {name=l186 lab=r2a_5}
C {lab_pin.sym} 750 2430 0 1 {name=l187 lab=r2a_6}

C {sg13g2_pr/rhigh.sym} 900 2400 0 0 {name=R2A_7 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2370 0 1 {name=l188 lab=r2a_6}
C {lab_pin.sym} 900 2430 0 1 {name=l189 lab=r2a_7}

C {sg13g2_pr/rhigh.sym} 1050 2400 0 0 {name=R2A_8 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 2370 0 1 {name=l190 lab=r2a_7}
C {lab_pin.sym} 1050 2430 0 1 {name=l191 lab=r2a_8}

C {sg13g2_pr/rhigh.sym} 1200 2400 0 0 {name=R2A_9 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2370 0 1 {name=l192 lab=r2a_8}
C {lab_pin.sym} 1200 2430 0 1 {name=l193 lab=r2a_9}

C {sg13g2_pr/rhigh.sym} 1350 2400 0 0 {name=R2A_10 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 2370 0 1 {name=l194 lab=r2a_9}
C {lab_pin.sym} 1350 2430 0 1 {name=l195 lab=r2a_10}

C {sg13g2_pr/rhigh.sym} 1500 2400 0 0 {name=R2A_11 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2370 0 1 {name=l196 lab=r2a_10}
C {lab_pin.sym} 1500 2430 0 1 {name=l197 lab=r2a_11}

C {sg13g2_pr/rhigh.sym} 1650 2400 0 0 {name=R2A_12 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 2370 0 1 {name=l198 lab=r2a_11}
C {lab_pin.sym} 1650 2430 0 1 {name=l199 lab=r2a_12}

C {sg13g2_pr/rhigh.sym} 1800 2400 0 0 {name=R2A_13 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2370 0 1 {name=l200 lab=r2a_12}
C {lab_pin.sym} 1800 2430 0 1 {name=l201 lab=r2a_13}

C {sg13g2_pr/rhigh.sym} 1950 2400 0 0 {name=R2A_14 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 2370 0 1 {name=l202 lab=r2a_13}
C {lab_pin.sym} 1950 2430 0 1 {name=l203 lab=r2a_14}

C {sg13g2_pr/rhigh.sym} 2100 2400 0 0 {name=R2A_15 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2370 0 1 {name=l204 lab=r2a_14}
C {lab_pin.sym} 2100 2430 0 1 {name=l205 lab=r2a_15}

C {sg13g2_pr/rhigh.sym} 2250 2400 0 0 {name=R2A_16 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 2370 0 1 {name=l206 lab=r2a_15}
C {lab_pin.sym} 2250 2430 0 1 {name=l207 lab=r2a_16}

C {sg13g2_pr/rhigh.sym} 2400 2400 0 0 {name=R2A_17 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2370 0 1 {name=l208 lab=r2a_16}
C {lab_pin.sym} 2400 2430 0 1 {name=l209 lab=r2a_17}

C {sg13g2_pr/rhigh.sym} 2550 2400 0 0 {name=R2A_18 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2550 2370 0 1 {name=l210 lab=r2a_17}
C {lab_pin.sym} 2550 2430 0 1 {name=l211 lab=r2a_18}

C {sg13g2_pr/rhigh.sym} 2700 2400 0 0 {name=R2A_19 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 2370 0 1 {name=l212 lab=r2a_18}
C {lab_pin.sym} 2700 2430 0 1 {name=l213 lab=r2a_19}

C {sg13g2_pr/rhigh.sym} 2850 2400 0 0 {name=R2A_20 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2850 2370 0 1 {name=l214 lab=r2a_19}
C {lab_pin.sym} 2850 2430 0 1 {name=l215 lab=r2a_20}

C {sg13g2_pr/rhigh.sym} 0 2550 0 0 {name=R2A_21 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2520 0 1 {name=l216 lab=r2a_20}
C {lab_pin.sym} 0 2580 0 1 {name=l217 lab=r2a_21}

C {sg13g2_pr/rhigh.sym} 150 2550 0 0 {name=R2A_22 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 2520 0 1 {name=l218 lab=r2a_21}
C {lab_pin.sym} 150 2580 0 1 {name=l219 lab=r2a_22}

C {sg13g2_pr/rhigh.sym} 300 2550 0 0 {name=R2A_23 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2520 0 1 {name=l220 lab=r2a_22}
C {lab_pin.sym} 300 2580 0 1 {name=l221 lab=r2a_23}

C {sg13g2_pr/rhigh.sym} 450 2550 0 0 {name=R2A_24 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 2520 0 1 {name=l222 lab=r2a_23}
C {lab_pin.sym} 450 2580 0 1 {name=l223 lab=r2a_24}

C {sg13g2_pr/rhigh.sym} 600 2550 0 0 {name=R2A_25 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2520 0 1 {name=l224 lab=r2a_24}
C {lab_pin.sym} 600 2580 0 1 {name=l225 lab=r2a_25}

C {sg13g2_pr/rhigh.sym} 750 2550 0 0 {name=R2A_26 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 2520 0 1 {name=l226 lab=r2a_25}
C {lab_pin.sym} 750 2580 0 1 {name=l227 lab=r2a_26}

C {sg13g2_pr/rhigh.sym} 900 2550 0 0 {name=R2A_27 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2520 0 1 {name=l228 lab=r2a_26}
C {lab_pin.sym} 900 2580 0 1 {name=l229 lab=r2a_27}

C {sg13g2_pr/rhigh.sym} 1050 2550 0 0 {name=R2A_28 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 2520 0 1 {name=l230 lab=r2a_27}
C {lab_pin.sym} 1050 2580 0 1 {name=l231 lab=r2a_28}

C {sg13g2_pr/rhigh.sym} 1200 2550 0 0 {name=R2A_29 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2520 0 1 {name=l232 lab=r2a_28}
C {lab_pin.sym} 1200 2580 0 1 {name=l233 lab=r2a_29}

C {sg13g2_pr/rhigh.sym} 1350 2550 0 0 {name=R2A_30 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 2520 0 1 {name=l234 lab=r2a_29}
C {lab_pin.sym} 1350 2580 0 1 {name=l235 lab=r2a_30}

C {sg13g2_pr/rhigh.sym} 1500 2550 0 0 {name=R2A_31 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2520 0 1 {name=l236 lab=r2a_30}
C {lab_pin.sym} 1500 2580 0 1 {name=l237 lab=r2a_31}

C {sg13g2_pr/rhigh.sym} 1650 2550 0 0 {name=R2A_32 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 2520 0 1 {name=l238 lab=r2a_31}
C {lab_pin.sym} 1650 2580 0 1 {name=l239 lab=r2a_32}

C {sg13g2_pr/rhigh.sym} 1800 2550 0 0 {name=R2A_33 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2520 0 1 {name=l240 lab=r2a_32}
C {lab_pin.sym} 1800 2580 0 1 {name=l241 lab=r2a_33}

C {sg13g2_pr/rhigh.sym} 1950 2550 0 0 {name=R2A_34 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 2520 0 1 {name=l242 lab=r2a_33}
C {lab_pin.sym} 1950 2580 0 1 {name=l243 lab=r2a_34}

C {sg13g2_pr/rhigh.sym} 2100 2550 0 0 {name=R2A_35 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2520 0 1 {name=l244 lab=r2a_34}
C {lab_pin.sym} 2100 2580 0 1 {name=l245 lab=r2a_35}

C {sg13g2_pr/rhigh.sym} 2250 2550 0 0 {name=R2A_36 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 2520 0 1 {name=l246 lab=r2a_35}
C {lab_pin.sym} 2250 2580 0 1 {name=l247 lab=r2a_36}

C {sg13g2_pr/rhigh.sym} 2400 2550 0 0 {name=R2A_37 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2520 0 1 {name=l248 lab=r2a_36}
C {lab_pin.sym} 2400 2580 0 1 {name=l249 lab=r2a_37}

C {sg13g2_pr/rhigh.sym} 2550 2550 0 0 {name=R2A_38 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2550 2520 0 1 {name=l250 lab=r2a_37}
C {lab_pin.sym} 2550 2580 0 1 {name=l251 lab=vss}

C {sg13g2_pr/rhigh.sym} 0 2800 0 0 {name=R2B_1 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 1 {name=l252 lab=core_b}
C {lab_pin.sym} 0 2830 0 1 {name=l253 lab=r2b_1}
T {R2 of branch b, one unit short of branch a} 20 2790 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 150 2800 0 0 {name=R2B_2 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 2770 0 1 {name=l254 lab=r2b_1}
C {lab_pin.sym} 150 2830 0 1 {name=l255 lab=r2b_2}

C {sg13g2_pr/rhigh.sym} 300 2800 0 0 {name=R2B_3 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2770 0 1 {name=l256 lab=r2b_2}
C {lab_pin.sym} 300 2830 0 1 {name=l257 lab=r2b_3}

C {sg13g2_pr/rhigh.sym} 450 2800 0 0 {name=R2B_4 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 2770 0 1 {name=l258 lab=r2b_3}
C {lab_pin.sym} 450 2830 0 1 {name=l259 lab=r2b_4}

C {sg13g2_pr/rhigh.sym} 600 2800 0 0 {name=R2B_5 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2770 0 1 {name=l260 lab=r2b_4}
C {lab_pin.sym} 600 2830 0 1 {name=l261 lab=r2b_5}

C {sg13g2_pr/rhigh.sym} 750 2800 0 0 {name=R2B_6 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 2770 0 1 {name=l262 lab=r2b_5}
C {lab_pin.sym} 750 2830 0 1 {name=l263 lab=r2b_6}

C {sg13g2_pr/rhigh.sym} 900 2800 0 0 {name=R2B_7 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2770 0 1 {name=l264 lab=r2b_6}
C {lab_pin.sym} 900 2830 0 1 {name=l265 lab=r2b_7}

C {sg13g2_pr/rhigh.sym} 1050 2800 0 0 {name=R2B_8 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 2770 0 1 {name=l266 lab=r2b_7}
C {lab_pin.sym} 1050 2830 0 1 {name=l267 lab=r2b_8}

C {sg13g2_pr/rhigh.sym} 1200 2800 0 0 {name=R2B_9 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2770 0 1 {name=l268 lab=r2b_8}
C {lab_pin.sym} 1200 2830 0 1 {name=l269 lab=r2b_9}

C {sg13g2_pr/rhigh.sym} 1350 2800 0 0 {name=R2B_10 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 2770 0 1 {name=l270 lab=r2b_9}
C {lab_pin.sym} 1350 2830 0 1 {name=l271 lab=r2b_10}

C {sg13g2_pr/rhigh.sym} 1500 2800 0 0 {name=R2B_11 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2770 0 1 {name=l272 lab=r2b_10}
C {lab_pin.sym} 1500 2830 0 1 {name=l273 lab=r2b_11}

C {sg13g2_pr/rhigh.sym} 1650 2800 0 0 {name=R2B_12 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 2770 0 1 {name=l274 lab=r2b_11}
C {lab_pin.sym} 1650 2830 0 1 {name=l275 lab=r2b_12}

C {sg13g2_pr/rhigh.sym} 1800 2800 0 0 {name=R2B_13 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2770 0 1 {name=l276 lab=r2b_12}
C {lab_pin.sym} 1800 2830 0 1 {name=l277 lab=r2b_13}

C {sg13g2_pr/rhigh.sym} 1950 2800 0 0 {name=R2B_14 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 2770 0 1 {name=l278 lab=r2b_13}
C {lab_pin.sym} 1950 2830 0 1 {name=l279 lab=r2b_14}

C {sg13g2_pr/rhigh.sym} 2100 2800 0 0 {name=R2B_15 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2770 0 1 {name=l280 lab=r2b_14}
C {lab_pin.sym} 2100 2830 0 1 {name=l281 lab=r2b_15}

C {sg13g2_pr/rhigh.sym} 2250 2800 0 0 {name=R2B_16 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 2770 0 1 {name=l282 lab=r2b_15}
C {lab_pin.sym} 2250 2830 0 1 {name=l283 lab=r2b_16}

C {sg13g2_pr/rhigh.sym} 2400 2800 0 0 {name=R2B_17 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2770 0 1 {name=l284 lab=r2b_16}
C {lab_pin.sym} 2400 2830 0 1 {name=l285 lab=r2b_17}

C {sg13g2_pr/rhigh.sym} 2550 2800 0 0 {name=R2B_18 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2550 2770 0 1 {name=l286 lab=r2b_17}
C {lab_pin.sym} 2550 2830 0 1 {name=l287 lab=r2b_18}

C {sg13g2_pr/rhigh.sym} 2700 2800 0 0 {name=R2B_19 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 2770 0 1 {name=l288 lab=r2b_18}
C {lab_pin.sym} 2700 2830 0 1 {name=l289 lab=r2b_19}

C {sg13g2_pr/rhigh.sym} 2850 2800 0 0 {name=R2B_20 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2850 2770 0 1 {name=l290 lab=r2b_19}
C {lab_pin.sym} 2850 2830 0 1 {name=l291 lab=r2b_20}

C {sg13g2_pr/rhigh.sym} 0 2950 0 0 {name=R2B_21 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2920 0 1 {name=l292 lab=r2b_20}
C {lab_pin.sym} 0 2980 0 1 {name=l293 lab=r2b_21}

C {sg13g2_pr/rhigh.sym} 150 2950 0 0 {name=R2B_22 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 2920 0 1 {name=l294 lab=r2b_21}
C {lab_pin.sym} 150 2980 0 1 {name=l295 lab=r2b_22}

C {sg13g2_pr/rhigh.sym} 300 2950 0 0 {name=R2B_23 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2920 0 1 {name=l296 lab=r2b_22}
C {lab_pin.sym} 300 2980 0 1 {name=l297 lab=r2b_23}

C {sg13g2_pr/rhigh.sym} 450 2950 0 0 {name=R2B_24 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 2920 0 1 {name=l298 lab=r2b_23}
C {lab_pin.sym} 450 2980 0 1 {name=l299 lab=r2b_24}

C {sg13g2_pr/rhigh.sym} 600 2950 0 0 {name=R2B_25 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2920 0 1 {name=l300 lab=r2b_24}
C {lab_pin.sym} 600 2980 0 1 {name=l301 lab=r2b_25}

C {sg13g2_pr/rhigh.sym} 750 2950 0 0 {name=R2B_26 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 2920 0 1 {name=l302 lab=r2b_25}
C {lab_pin.sym} 750 2980 0 1 {name=l303 lab=r2b_26}

C {sg13g2_pr/rhigh.sym} 900 2950 0 0 {name=R2B_27 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2920 0 1 {name=l304 lab=r2b_26}
C {lab_pin.sym} 900 2980 0 1 {name=l305 lab=r2b_27}

C {sg13g2_pr/rhigh.sym} 1050 2950 0 0 {name=R2B_28 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 2920 0 1 {name=l306 lab=r2b_27}
C {lab_pin.sym} 1050 2980 0 1 {name=l307 lab=r2b_28}

C {sg13g2_pr/rhigh.sym} 1200 2950 0 0 {name=R2B_29 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2920 0 1 {name=l308 lab=r2b_28}
C {lab_pin.sym} 1200 2980 0 1 {name=l309 lab=r2b_29}

C {sg13g2_pr/rhigh.sym} 1350 2950 0 0 {name=R2B_30 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 2920 0 1 {name=l310 lab=r2b_29}
C {lab_pin.sym} 1350 2980 0 1 {name=l311 lab=r2b_30}

C {sg13g2_pr/rhigh.sym} 1500 2950 0 0 {name=R2B_31 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2920 0 1 {name=l312 lab=r2b_30}
C {lab_pin.sym} 1500 2980 0 1 {name=l313 lab=r2b_31}

C {sg13g2_pr/rhigh.sym} 1650 2950 0 0 {name=R2B_32 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 2920 0 1 {name=l314 lab=r2b_31}
C {lab_pin.sym} 1650 2980 0 1 {name=l315 lab=r2b_32}

C {sg13g2_pr/rhigh.sym} 1800 2950 0 0 {name=R2B_33 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2920 0 1 {name=l316 lab=r2b_32}
C {lab_pin.sym} 1800 2980 0 1 {name=l317 lab=r2b_33}

C {sg13g2_pr/rhigh.sym} 1950 2950 0 0 {name=R2B_34 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 2920 0 1 {name=l318 lab=r2b_33}
C {lab_pin.sym} 1950 2980 0 1 {name=l319 lab=r2b_34}

C {sg13g2_pr/rhigh.sym} 2100 2950 0 0 {name=R2B_35 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2920 0 1 {name=l320 lab=r2b_34}
C {lab_pin.sym} 2100 2980 0 1 {name=l321 lab=r2b_35}

C {sg13g2_pr/rhigh.sym} 2250 2950 0 0 {name=R2B_36 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 2920 0 1 {name=l322 lab=r2b_35}
C {lab_pin.sym} 2250 2980 0 1 {name=l323 lab=r2b_36}

C {sg13g2_pr/rhigh.sym} 2400 2950 0 0 {name=R2B_37 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2920 0 1 {name=l324 lab=r2b_36}
C {lab_pin.sym} 2400 2980 0 1 {name=l325 lab=vss}
T {R2 of branch b is one unit shorter than that of branch a. without the pnps conducting, the two nodes then differ by about 2.5 % of their level, in the sense that raises the current, so that the core leaves the low state in which both branches carry their current in R2 alone. the offset moves vcm by 11 mv, which R3 takes up.} -20 2760 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 0 3200 0 0 {name=R3_1 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3170 0 1 {name=l326 lab=tap}
C {lab_pin.sym} 0 3230 0 1 {name=l327 lab=r3_1}
T {R3, fifteen units for 0.48 v} 20 3190 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 150 3200 0 0 {name=R3_2 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 3170 0 1 {name=l328 lab=r3_1}
C {lab_pin.sym} 150 3230 0 1 {name=l329 lab=r3_2}

C {sg13g2_pr/rhigh.sym} 300 3200 0 0 {name=R3_3 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3170 0 1 {name=l330 lab=r3_2}
C {lab_pin.sym} 300 3230 0 1 {name=l331 lab=r3_3}

C {sg13g2_pr/rhigh.sym} 450 3200 0 0 {name=R3_4 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 3170 0 1 {name=l332 lab=r3_3}
C {lab_pin.sym} 450 3230 0 1 {name=l333 lab=r3_4}

C {sg13g2_pr/rhigh.sym} 600 3200 0 0 {name=R3_5 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3170 0 1 {name=l334 lab=r3_4}
C {lab_pin.sym} 600 3230 0 1 {name=l335 lab=r3_5}

C {sg13g2_pr/rhigh.sym} 750 3200 0 0 {name=R3_6 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 3170 0 1 {name=l336 lab=r3_5}
C {lab_pin.sym} 750 3230 0 1 {name=l337 lab=r3_6}

C {sg13g2_pr/rhigh.sym} 900 3200 0 0 {name=R3_7 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3170 0 1 {name=l338 lab=r3_6}
C {lab_pin.sym} 900 3230 0 1 {name=l339 lab=r3_7}

C {sg13g2_pr/rhigh.sym} 1050 3200 0 0 {name=R3_8 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 3170 0 1 {name=l340 lab=r3_7}
C {lab_pin.sym} 1050 3230 0 1 {name=l341 lab=r3_8}

C {sg13g2_pr/rhigh.sym} 1200 3200 0 0 {name=R3_9 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3170 0 1 {name=l342 lab=r3_8}
C {lab_pin.sym} 1200 3230 0 1 {name=l343 lab=r3_9}

C {sg13g2_pr/rhigh.sym} 1350 3200 0 0 {name=R3_10 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 3170 0 1 {name=l344 lab=r3_9}
C {lab_pin.sym} 1350 3230 0 1 {name=l345 lab=r3_10}

C {sg13g2_pr/rhigh.sym} 1500 3200 0 0 {name=R3_11 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3170 0 1 {name=l346 lab=r3_10}
C {lab_pin.sym} 1500 3230 0 1 {name=l347 lab=r3_11}

C {sg13g2_pr/rhigh.sym} 1650 3200 0 0 {name=R3_12 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 3170 0 1 {name=l348 lab=r3_11}
C {lab_pin.sym} 1650 3230 0 1 {name=l349 lab=r3_12}

C {sg13g2_pr/rhigh.sym} 1800 3200 0 0 {name=R3_13 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3170 0 1 {name=l350 lab=r3_12}
C {lab_pin.sym} 1800 3230 0 1 {name=l351 lab=r3_13}

C {sg13g2_pr/rhigh.sym} 1950 3200 0 0 {name=R3_14 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 3170 0 1 {name=l352 lab=r3_13}
C {lab_pin.sym} 1950 3230 0 1 {name=l353 lab=r3_14}

C {sg13g2_pr/rhigh.sym} 2100 3200 0 0 {name=R3_15 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3170 0 1 {name=l354 lab=r3_14}
C {lab_pin.sym} 2100 3230 0 1 {name=l355 lab=vss}

T {amplifier} -20 3580 0 0 0.4 0.4 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=MA1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l356 lab=amp_mirror}
C {lab_pin.sym} -20 3700 0 0 {name=l357 lab=core_b}
C {lab_pin.sym} 20 3730 0 1 {name=l358 lab=amp_tail}
C {lab_pin.sym} 20 3700 0 1 {name=l359 lab=vss}
T {nmos pair, since its inputs sit at V_EB, 0.6 v to 0.73 v} -20 3750 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 3700 0 0 {name=MA2 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 3670 0 1 {name=l360 lab=ref_drive}
C {lab_pin.sym} 230 3700 0 0 {name=l361 lab=core_a}
C {lab_pin.sym} 270 3730 0 1 {name=l362 lab=amp_tail}
C {lab_pin.sym} 270 3700 0 1 {name=l363 lab=vss}
T {same as its pair} 230 3750 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 3950 0 0 {name=MAL1 l=6u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3920 0 1 {name=l364 lab=vdd}
C {lab_pin.sym} -20 3950 0 0 {name=l365 lab=amp_mirror}
C {lab_pin.sym} 20 3980 0 1 {name=l366 lab=amp_mirror}
C {lab_pin.sym} 20 3950 0 1 {name=l367 lab=vdd}
T {mirror load at the core's current density, so that both pair drains sit at one level at every corner} -20 4000 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 250 3950 0 0 {name=MAL2 l=6u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 3920 0 1 {name=l368 lab=vdd}
C {lab_pin.sym} 230 3950 0 0 {name=l369 lab=amp_mirror}
C {lab_pin.sym} 270 3980 0 1 {name=l370 lab=ref_drive}
C {lab_pin.sym} 270 3950 0 1 {name=l371 lab=vdd}
T {same as its pair} 230 4000 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 3700 0 0 {name=MNTD l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3670 0 1 {name=l372 lab=tail_gate}
C {lab_pin.sym} 480 3700 0 0 {name=l373 lab=tail_gate}
C {lab_pin.sym} 520 3730 0 1 {name=l374 lab=vss}
C {lab_pin.sym} 520 3700 0 1 {name=l375 lab=vss}
T {tail diode, fed from mpct} 480 3750 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 750 3700 0 0 {name=MNT l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 3670 0 1 {name=l376 lab=amp_tail}
C {lab_pin.sym} 730 3700 0 0 {name=l377 lab=tail_gate}
C {lab_pin.sym} 770 3730 0 1 {name=l378 lab=vss}
C {lab_pin.sym} 770 3700 0 1 {name=l379 lab=vss}
T {tail, the half core current} 730 3750 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 500 3950 0 0 {name=CC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 3920 0 1 {name=l380 lab=ref_gate}
C {lab_pin.sym} 500 3980 0 1 {name=l381 lab=vdd}
T {2.4 pf, dominant pole, to vdd so that the gates follow the supply} 520 4000 0 0 0.15 0.15 {}
T {the tail follows the core current, not the reference, because a fixed tail left the load's gate voltage 25 mv from that of the sources at fast, and the pair's output conductance then turned the supply into 0.8 mv/v of input offset.} -20 4050 0 0 0.15 0.15 {}

T {start-up} -20 4180 0 0 0.4 0.4 {}
T {while the core current is under about 250 nA, mnsense sinks less than the 125 nA of mpstart, start rises and mnsu pulls the gates of the sources down to core_a. the threshold lies between about 170 nA, under which the amplifier's pair is cut off, and the 350 nA that the core carries on a slow die when cold.} -20 4220 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 4350 0 0 {name=MNSENSE l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4320 0 1 {name=l382 lab=start}
C {lab_pin.sym} -20 4350 0 0 {name=l383 lab=tail_gate}
C {lab_pin.sym} 20 4380 0 1 {name=l384 lab=vss}
C {lab_pin.sym} 20 4350 0 1 {name=l385 lab=vss}
T {copy of the tail diode, the half core current} -20 4400 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 4350 0 0 {name=MNSU l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 4320 0 1 {name=l386 lab=ref_gate}
C {lab_pin.sym} 230 4350 0 0 {name=l387 lab=start}
C {lab_pin.sym} 270 4380 0 1 {name=l388 lab=core_a}
C {lab_pin.sym} 270 4350 0 1 {name=l389 lab=vss}
T {source on core_a, so that it is held 0.6 v below threshold once running and leaks nothing at fast} 230 4400 0 0 0.15 0.15 {}

T {vcm buffer} -20 4530 0 0 0.4 0.4 {}
T {the gain stage couples about 50 fF from vdd into vcm, so the reference's 1 M at tap cannot drive vcm itself. the follower's feedback input is the port vcm_sense, which the level above ties to vcm, so that the stability bench can break the loop there} -20 4580 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 4700 0 0 {name=MPIN1 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4670 0 1 {name=l390 lab=buffer_tail}
C {lab_pin.sym} -20 4700 0 0 {name=l391 lab=tap}
C {lab_pin.sym} 20 4730 0 1 {name=l392 lab=buffer_load}
C {lab_pin.sym} 20 4700 0 1 {name=l393 lab=buffer_tail}
T {weak inversion for the most gm at 250 nA, well on the tail to keep vdd off the tap} -20 4750 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 250 4700 0 0 {name=MPIN2 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 4670 0 1 {name=l394 lab=buffer_tail}
C {lab_pin.sym} 230 4700 0 0 {name=l395 lab=vcm_sense}
C {lab_pin.sym} 270 4730 0 1 {name=l396 lab=vcm}
C {lab_pin.sym} 270 4700 0 1 {name=l397 lab=buffer_tail}
T {same as its pair} 230 4750 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 4950 0 0 {name=MNLOAD1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4920 0 1 {name=l398 lab=buffer_load}
C {lab_pin.sym} -20 4950 0 0 {name=l399 lab=buffer_load}
C {lab_pin.sym} 20 4980 0 1 {name=l400 lab=vss}
C {lab_pin.sym} 20 4950 0 1 {name=l401 lab=vss}
T {mirror load, long for low offset} -20 5000 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 4950 0 0 {name=MNLOAD2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 4920 0 1 {name=l402 lab=vcm}
C {lab_pin.sym} 230 4950 0 0 {name=l403 lab=buffer_load}
C {lab_pin.sym} 270 4980 0 1 {name=l404 lab=vss}
C {lab_pin.sym} 270 4950 0 1 {name=l405 lab=vss}
T {same as its pair} 230 5000 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 500 4950 0 0 {name=CV model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 4920 0 1 {name=l406 lab=vcm}
C {lab_pin.sym} 500 4980 0 1 {name=l407 lab=vss}
T {1.35 pf, holds the margin above 70 degrees without the gain stage's gate} 520 5000 0 0 0.15 0.15 {}

T {wire loads} -20 5130 0 0 0.4 0.4 {}

C {capa.sym} 0 5250 0 0 {name=Cwire_iref m=1 value=10f}
C {lab_pin.sym} 0 5220 0 1 {name=l408 lab=iref}
C {lab_pin.sym} 0 5280 0 1 {name=l409 lab=vss}

C {capa.sym} 200 5250 0 0 {name=Cwire_gate_test m=1 value=5f}
C {lab_pin.sym} 200 5220 0 1 {name=l410 lab=gate_test}
C {lab_pin.sym} 200 5280 0 1 {name=l411 lab=vss}

C {capa.sym} 400 5250 0 0 {name=Cwire_vcm m=1 value=20f}
C {lab_pin.sym} 400 5220 0 1 {name=l412 lab=vcm}
C {lab_pin.sym} 400 5280 0 1 {name=l413 lab=vss}

C {capa.sym} 600 5250 0 0 {name=Cwire_tap m=1 value=10f}
C {lab_pin.sym} 600 5220 0 1 {name=l414 lab=tap}
C {lab_pin.sym} 600 5280 0 1 {name=l415 lab=vss}

C {capa.sym} 800 5250 0 0 {name=Cwire_core_a m=1 value=10f}
C {lab_pin.sym} 800 5220 0 1 {name=l416 lab=core_a}
C {lab_pin.sym} 800 5280 0 1 {name=l417 lab=vss}

C {capa.sym} 1000 5250 0 0 {name=Cwire_core_b m=1 value=10f}
C {lab_pin.sym} 1000 5220 0 1 {name=l418 lab=core_b}
C {lab_pin.sym} 1000 5280 0 1 {name=l419 lab=vss}

C {capa.sym} 1200 5250 0 0 {name=Cwire_ref_gate m=1 value=20f}
C {lab_pin.sym} 1200 5220 0 1 {name=l420 lab=ref_gate}
C {lab_pin.sym} 1200 5280 0 1 {name=l421 lab=vss}

C {capa.sym} 1400 5250 0 0 {name=Cwire_ref_drive m=1 value=5f}
C {lab_pin.sym} 1400 5220 0 1 {name=l422 lab=ref_drive}
C {lab_pin.sym} 1400 5280 0 1 {name=l423 lab=vss}

C {capa.sym} 1600 5250 0 0 {name=Cwire_casc_gate m=1 value=10f}
C {lab_pin.sym} 1600 5220 0 1 {name=l424 lab=casc_gate}
C {lab_pin.sym} 1600 5280 0 1 {name=l425 lab=vss}

C {capa.sym} 1800 5250 0 0 {name=Cwire_tail_gate m=1 value=5f}
C {lab_pin.sym} 1800 5220 0 1 {name=l426 lab=tail_gate}
C {lab_pin.sym} 1800 5280 0 1 {name=l427 lab=vss}

C {capa.sym} 2000 5250 0 0 {name=Cwire_start m=1 value=5f}
C {lab_pin.sym} 2000 5220 0 1 {name=l428 lab=start}
C {lab_pin.sym} 2000 5280 0 1 {name=l429 lab=vss}
T {generated by cells/make_bias.py, edit the script and run it again} -20 -200 0 0 0.15 0.15 {}
