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
C {iopin.sym} -400 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 270 0 0 {name=p10 lab=vss}

T {reference and its copies} -20 -120 0 0 0.4 0.4 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNREF l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1 uA less the divider and gate leakage, narrow and long so that slow cold and fast hot dies give nearly one gate voltage} -20 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNGAIN l=37.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=igain}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {1 uA, shorter than the diode by the share that the divider and gate leakage take} 380 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNFEED l=185u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=feed_gate}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {130 nA, narrower than the diode so that its gate leaks a third as much at fast, which holds mnlog within 3 % of 100 nA} 780 50 0 0 0.15 0.15 {}

T {pmos feed} -20 280 0 0 0.4 0.4 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPFEED l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=feed_gate}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=feed_gate}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=vdd}
T {diode, two 65 nA fingers, short to come up fast at wake} -20 450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPCOPY l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l18 lab=feed_gate}
C {lab_pin.sym} 420 430 0 1 {name=l19 lab=sink_gate}
C {lab_pin.sym} 420 400 0 1 {name=l20 lab=vdd}
T {65 nA, one finger} 380 450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPTAIL l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l22 lab=feed_gate}
C {lab_pin.sym} 820 430 0 1 {name=l23 lab=buffer_tail}
C {lab_pin.sym} 820 400 0 1 {name=l24 lab=vdd}
T {515 nA, eight fingers, sets the buffer's output resistance near 150 k} 780 450 0 0 0.15 0.15 {}

T {log and test sinks} -20 680 0 0 0.4 0.4 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNSINK l=80u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l25 lab=sink_gate}
C {lab_pin.sym} -20 800 0 0 {name=l26 lab=sink_gate}
C {lab_pin.sym} 20 830 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l28 lab=vss}
T {65 nA diode, long and narrow, low enough in gate voltage for the drains of mnlog and mntest} -20 850 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNLOG l=50u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l29 lab=ilog}
C {lab_pin.sym} 380 800 0 0 {name=l30 lab=sink_gate}
C {lab_pin.sym} 420 830 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l32 lab=vss}
T {100 nA} 380 850 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNTEST l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l33 lab=itest}
C {lab_pin.sym} 780 800 0 0 {name=l34 lab=gate_test}
C {lab_pin.sym} 820 830 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l36 lab=vss}
T {130 nA} 780 850 0 0 0.15 0.15 {}

T {test sink gate} -20 1080 0 0 0.4 0.4 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNPASS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l37 lab=gate_test}
C {lab_pin.sym} -20 1200 0 0 {name=l38 lab=test}
C {lab_pin.sym} 20 1230 0 1 {name=l39 lab=sink_gate}
C {lab_pin.sym} 20 1200 0 1 {name=l40 lab=vss}
T {gate pass, carries no dc} -20 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPPASS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l41 lab=sink_gate}
C {lab_pin.sym} 380 1200 0 0 {name=l42 lab=test_b}
C {lab_pin.sym} 420 1230 0 1 {name=l43 lab=gate_test}
C {lab_pin.sym} 420 1200 0 1 {name=l44 lab=vdd}
T {gate pass, pmos half} 380 1250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l45 lab=gate_test}
C {lab_pin.sym} 780 1200 0 0 {name=l46 lab=test_b}
C {lab_pin.sym} 820 1230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l48 lab=vss}
T {holds the test sink off} 780 1250 0 0 0.15 0.15 {}

T {vcm divider} -20 1480 0 0 0.4 0.4 {}
T {vcm is a fixed fraction of the reference diode's gate voltage, which moves little between slow and fast. the reference current runs that diode itself, because a copy fed through a pmos mirror followed vdd by 1.5 %. a replica of the transdiodes was not used, because its vcm rises above 0.63 v at fast, which leaves the log input pair in triode and the gain stage near the rail at 70 c and 1.08 v.} -20 1530 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 0 1700 0 0 {name=RV1 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1670 0 1 {name=l49 lab=iref}
C {lab_pin.sym} 0 1730 0 1 {name=l50 lab=upper_1}
T {765 k unit, sixteen of twenty-eight, 21 M so that the divider takes about 40 nA of the reference} 20 1690 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 300 1700 0 0 {name=RV2 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1670 0 1 {name=l51 lab=upper_1}
C {lab_pin.sym} 300 1730 0 1 {name=l52 lab=upper_2}

C {sg13g2_pr/rhigh.sym} 600 1700 0 0 {name=RV3 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1670 0 1 {name=l53 lab=upper_2}
C {lab_pin.sym} 600 1730 0 1 {name=l54 lab=upper_3}

C {sg13g2_pr/rhigh.sym} 900 1700 0 0 {name=RV4 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1670 0 1 {name=l55 lab=upper_3}
C {lab_pin.sym} 900 1730 0 1 {name=l56 lab=upper_4}

C {sg13g2_pr/rhigh.sym} 1200 1700 0 0 {name=RV5 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1670 0 1 {name=l57 lab=upper_4}
C {lab_pin.sym} 1200 1730 0 1 {name=l58 lab=upper_5}

C {sg13g2_pr/rhigh.sym} 1500 1700 0 0 {name=RV6 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1670 0 1 {name=l59 lab=upper_5}
C {lab_pin.sym} 1500 1730 0 1 {name=l60 lab=upper_6}

C {sg13g2_pr/rhigh.sym} 1800 1700 0 0 {name=RV7 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1670 0 1 {name=l61 lab=upper_6}
C {lab_pin.sym} 1800 1730 0 1 {name=l62 lab=upper_7}

C {sg13g2_pr/rhigh.sym} 2100 1700 0 0 {name=RV8 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1670 0 1 {name=l63 lab=upper_7}
C {lab_pin.sym} 2100 1730 0 1 {name=l64 lab=upper_8}

C {sg13g2_pr/rhigh.sym} 2400 1700 0 0 {name=RV9 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1670 0 1 {name=l65 lab=upper_8}
C {lab_pin.sym} 2400 1730 0 1 {name=l66 lab=upper_9}

C {sg13g2_pr/rhigh.sym} 2700 1700 0 0 {name=RV10 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1670 0 1 {name=l67 lab=upper_9}
C {lab_pin.sym} 2700 1730 0 1 {name=l68 lab=upper_10}

C {sg13g2_pr/rhigh.sym} 0 1900 0 0 {name=RV11 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1870 0 1 {name=l69 lab=upper_10}
C {lab_pin.sym} 0 1930 0 1 {name=l70 lab=upper_11}

C {sg13g2_pr/rhigh.sym} 300 1900 0 0 {name=RV12 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1870 0 1 {name=l71 lab=upper_11}
C {lab_pin.sym} 300 1930 0 1 {name=l72 lab=tap}

C {sg13g2_pr/rhigh.sym} 600 1900 0 0 {name=RV13 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1870 0 1 {name=l73 lab=tap}
C {lab_pin.sym} 600 1930 0 1 {name=l74 lab=lower_1}
T {lower leg, sixteen units} 620 1890 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 900 1900 0 0 {name=RV14 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1870 0 1 {name=l75 lab=lower_1}
C {lab_pin.sym} 900 1930 0 1 {name=l76 lab=lower_2}

C {sg13g2_pr/rhigh.sym} 1200 1900 0 0 {name=RV15 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1870 0 1 {name=l77 lab=lower_2}
C {lab_pin.sym} 1200 1930 0 1 {name=l78 lab=lower_3}

C {sg13g2_pr/rhigh.sym} 1500 1900 0 0 {name=RV16 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1870 0 1 {name=l79 lab=lower_3}
C {lab_pin.sym} 1500 1930 0 1 {name=l80 lab=lower_4}

C {sg13g2_pr/rhigh.sym} 1800 1900 0 0 {name=RV17 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1870 0 1 {name=l81 lab=lower_4}
C {lab_pin.sym} 1800 1930 0 1 {name=l82 lab=lower_5}

C {sg13g2_pr/rhigh.sym} 2100 1900 0 0 {name=RV18 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1870 0 1 {name=l83 lab=lower_5}
C {lab_pin.sym} 2100 1930 0 1 {name=l84 lab=lower_6}

C {sg13g2_pr/rhigh.sym} 2400 1900 0 0 {name=RV19 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1870 0 1 {name=l85 lab=lower_6}
C {lab_pin.sym} 2400 1930 0 1 {name=l86 lab=lower_7}

C {sg13g2_pr/rhigh.sym} 2700 1900 0 0 {name=RV20 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1870 0 1 {name=l87 lab=lower_7}
C {lab_pin.sym} 2700 1930 0 1 {name=l88 lab=lower_8}

C {sg13g2_pr/rhigh.sym} 0 2100 0 0 {name=RV21 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 1 {name=l89 lab=lower_8}
C {lab_pin.sym} 0 2130 0 1 {name=l90 lab=lower_9}

C {sg13g2_pr/rhigh.sym} 300 2100 0 0 {name=RV22 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2070 0 1 {name=l91 lab=lower_9}
C {lab_pin.sym} 300 2130 0 1 {name=l92 lab=lower_10}

C {sg13g2_pr/rhigh.sym} 600 2100 0 0 {name=RV23 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2070 0 1 {name=l93 lab=lower_10}
C {lab_pin.sym} 600 2130 0 1 {name=l94 lab=lower_11}

C {sg13g2_pr/rhigh.sym} 900 2100 0 0 {name=RV24 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2070 0 1 {name=l95 lab=lower_11}
C {lab_pin.sym} 900 2130 0 1 {name=l96 lab=lower_12}

C {sg13g2_pr/rhigh.sym} 1200 2100 0 0 {name=RV25 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2070 0 1 {name=l97 lab=lower_12}
C {lab_pin.sym} 1200 2130 0 1 {name=l98 lab=lower_13}

C {sg13g2_pr/rhigh.sym} 1500 2100 0 0 {name=RV26 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2070 0 1 {name=l99 lab=lower_13}
C {lab_pin.sym} 1500 2130 0 1 {name=l100 lab=lower_14}

C {sg13g2_pr/rhigh.sym} 1800 2100 0 0 {name=RV27 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2070 0 1 {name=l101 lab=lower_14}
C {lab_pin.sym} 1800 2130 0 1 {name=l102 lab=lower_15}

C {sg13g2_pr/rhigh.sym} 2100 2100 0 0 {name=RV28 w=0.5e-6 l=236e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2070 0 1 {name=l103 lab=lower_15}
C {lab_pin.sym} 2100 2130 0 1 {name=l104 lab=vss}

T {vcm buffer} -20 2380 0 0 0.4 0.4 {}
T {the gain stage couples about 50 fF from vdd into vcm, so the divider's 5.2 M cannot drive vcm itself. the follower's feedback input is the port vcm_sense, which the level above ties to vcm, so that the stability bench can break the loop there} -20 2430 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MPIN1 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l105 lab=buffer_tail}
C {lab_pin.sym} -20 2500 0 0 {name=l106 lab=tap}
C {lab_pin.sym} 20 2530 0 1 {name=l107 lab=buffer_load}
C {lab_pin.sym} 20 2500 0 1 {name=l108 lab=buffer_tail}
T {weak inversion for the most gm at 250 nA, well on the tail to keep vdd off the tap} -20 2550 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 2500 0 0 {name=MPIN2 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2470 0 1 {name=l109 lab=buffer_tail}
C {lab_pin.sym} 380 2500 0 0 {name=l110 lab=vcm_sense}
C {lab_pin.sym} 420 2530 0 1 {name=l111 lab=vcm}
C {lab_pin.sym} 420 2500 0 1 {name=l112 lab=buffer_tail}
T {same as its pair} 380 2550 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MNLOAD1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l113 lab=buffer_load}
C {lab_pin.sym} -20 2800 0 0 {name=l114 lab=buffer_load}
C {lab_pin.sym} 20 2830 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l116 lab=vss}
T {mirror load, long for low offset} -20 2850 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=MNLOAD2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 1 {name=l117 lab=vcm}
C {lab_pin.sym} 380 2800 0 0 {name=l118 lab=buffer_load}
C {lab_pin.sym} 420 2830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 420 2800 0 1 {name=l120 lab=vss}
T {same as its pair} 380 2850 0 0 0.15 0.15 {}

T {wire loads} -20 3080 0 0 0.4 0.4 {}

C {capa.sym} 0 3200 0 0 {name=Cwire_iref m=1 value=10f}
C {lab_pin.sym} 0 3170 0 1 {name=l121 lab=iref}
C {lab_pin.sym} 0 3230 0 1 {name=l122 lab=vss}

C {capa.sym} 200 3200 0 0 {name=Cwire_gate_test m=1 value=5f}
C {lab_pin.sym} 200 3170 0 1 {name=l123 lab=gate_test}
C {lab_pin.sym} 200 3230 0 1 {name=l124 lab=vss}

C {capa.sym} 400 3200 0 0 {name=Cwire_vcm m=1 value=20f}
C {lab_pin.sym} 400 3170 0 1 {name=l125 lab=vcm}
C {lab_pin.sym} 400 3230 0 1 {name=l126 lab=vss}

C {capa.sym} 600 3200 0 0 {name=Cwire_tap m=1 value=5f}
C {lab_pin.sym} 600 3170 0 1 {name=l127 lab=tap}
C {lab_pin.sym} 600 3230 0 1 {name=l128 lab=vss}

C {capa.sym} 800 3200 0 0 {name=Cwire_sink_gate m=1 value=5f}
C {lab_pin.sym} 800 3170 0 1 {name=l129 lab=sink_gate}
C {lab_pin.sym} 800 3230 0 1 {name=l130 lab=vss}
T {generated by cells/make_bias.py, edit the script and run it again} -20 -200 0 0 0.15 0.15 {}
