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
C {iopin.sym} -400 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p9 lab=vss}

T {mirrors} -20 -120 0 0 0.4 0.4 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNREF l=40u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1 uA diode, eight 125 nA fingers, long and narrow for strong inversion} -20 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNGAIN l=40u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=igain}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {1 uA, same as the diode} 280 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNLOG l=50u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=ilog}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {100 nA, one finger made longer} 580 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNTEST l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=itest}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=gate_test}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {125 nA, one finger} 880 50 0 0 0.15 0.15 {}

T {test sink gate} -20 280 0 0 0.4 0.4 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNPASS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=gate_test}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=test}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=iref}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {gate pass, carries no dc} -20 450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPPASS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l21 lab=iref}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=test_b}
C {lab_pin.sym} 320 430 0 1 {name=l23 lab=gate_test}
C {lab_pin.sym} 320 400 0 1 {name=l24 lab=vdd}
T {gate pass, pmos half} 280 450 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l25 lab=gate_test}
C {lab_pin.sym} 580 400 0 0 {name=l26 lab=test_b}
C {lab_pin.sym} 620 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l28 lab=vss}
T {holds the test sink off} 580 450 0 0 0.15 0.15 {}

T {vcm divider} -20 680 0 0 0.4 0.4 {}

C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=RV1 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 0 830 0 1 {name=l30 lab=upper_1}
T {325 k unit, eleven over nine gives 0.45 vdd under 0.3 uA} 20 790 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 300 800 0 0 {name=RV2 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 1 {name=l31 lab=upper_1}
C {lab_pin.sym} 300 830 0 1 {name=l32 lab=upper_2}

C {sg13g2_pr/rhigh.sym} 600 800 0 0 {name=RV3 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 1 {name=l33 lab=upper_2}
C {lab_pin.sym} 600 830 0 1 {name=l34 lab=upper_3}

C {sg13g2_pr/rhigh.sym} 900 800 0 0 {name=RV4 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 1 {name=l35 lab=upper_3}
C {lab_pin.sym} 900 830 0 1 {name=l36 lab=upper_4}

C {sg13g2_pr/rhigh.sym} 1200 800 0 0 {name=RV5 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 1 {name=l37 lab=upper_4}
C {lab_pin.sym} 1200 830 0 1 {name=l38 lab=upper_5}

C {sg13g2_pr/rhigh.sym} 1500 800 0 0 {name=RV6 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 770 0 1 {name=l39 lab=upper_5}
C {lab_pin.sym} 1500 830 0 1 {name=l40 lab=upper_6}

C {sg13g2_pr/rhigh.sym} 1800 800 0 0 {name=RV7 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 1 {name=l41 lab=upper_6}
C {lab_pin.sym} 1800 830 0 1 {name=l42 lab=upper_7}

C {sg13g2_pr/rhigh.sym} 2100 800 0 0 {name=RV8 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 770 0 1 {name=l43 lab=upper_7}
C {lab_pin.sym} 2100 830 0 1 {name=l44 lab=upper_8}

C {sg13g2_pr/rhigh.sym} 2400 800 0 0 {name=RV9 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 1 {name=l45 lab=upper_8}
C {lab_pin.sym} 2400 830 0 1 {name=l46 lab=upper_9}

C {sg13g2_pr/rhigh.sym} 2700 800 0 0 {name=RV10 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 770 0 1 {name=l47 lab=upper_9}
C {lab_pin.sym} 2700 830 0 1 {name=l48 lab=upper_10}

C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=RV11 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l49 lab=upper_10}
C {lab_pin.sym} 0 1030 0 1 {name=l50 lab=vcm}

C {sg13g2_pr/rhigh.sym} 300 1000 0 0 {name=RV12 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 970 0 1 {name=l51 lab=vcm}
C {lab_pin.sym} 300 1030 0 1 {name=l52 lab=lower_1}
T {lower leg, nine units} 320 990 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 600 1000 0 0 {name=RV13 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 1 {name=l53 lab=lower_1}
C {lab_pin.sym} 600 1030 0 1 {name=l54 lab=lower_2}

C {sg13g2_pr/rhigh.sym} 900 1000 0 0 {name=RV14 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 970 0 1 {name=l55 lab=lower_2}
C {lab_pin.sym} 900 1030 0 1 {name=l56 lab=lower_3}

C {sg13g2_pr/rhigh.sym} 1200 1000 0 0 {name=RV15 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 1 {name=l57 lab=lower_3}
C {lab_pin.sym} 1200 1030 0 1 {name=l58 lab=lower_4}

C {sg13g2_pr/rhigh.sym} 1500 1000 0 0 {name=RV16 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 1 {name=l59 lab=lower_4}
C {lab_pin.sym} 1500 1030 0 1 {name=l60 lab=lower_5}

C {sg13g2_pr/rhigh.sym} 1800 1000 0 0 {name=RV17 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 1 {name=l61 lab=lower_5}
C {lab_pin.sym} 1800 1030 0 1 {name=l62 lab=lower_6}

C {sg13g2_pr/rhigh.sym} 2100 1000 0 0 {name=RV18 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 970 0 1 {name=l63 lab=lower_6}
C {lab_pin.sym} 2100 1030 0 1 {name=l64 lab=lower_7}

C {sg13g2_pr/rhigh.sym} 2400 1000 0 0 {name=RV19 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 970 0 1 {name=l65 lab=lower_7}
C {lab_pin.sym} 2400 1030 0 1 {name=l66 lab=lower_8}

C {sg13g2_pr/rhigh.sym} 2700 1000 0 0 {name=RV20 w=0.5e-6 l=110e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 970 0 1 {name=l67 lab=lower_8}
C {lab_pin.sym} 2700 1030 0 1 {name=l68 lab=vss}

T {wire loads} -20 1280 0 0 0.4 0.4 {}

C {capa.sym} 0 1400 0 0 {name=Cwire_iref m=1 value=10f}
C {lab_pin.sym} 0 1370 0 1 {name=l69 lab=iref}
C {lab_pin.sym} 0 1430 0 1 {name=l70 lab=vss}

C {capa.sym} 200 1400 0 0 {name=Cwire_gate_test m=1 value=5f}
C {lab_pin.sym} 200 1370 0 1 {name=l71 lab=gate_test}
C {lab_pin.sym} 200 1430 0 1 {name=l72 lab=vss}

C {capa.sym} 400 1400 0 0 {name=Cwire_vcm m=1 value=20f}
C {lab_pin.sym} 400 1370 0 1 {name=l73 lab=vcm}
C {lab_pin.sym} 400 1430 0 1 {name=l74 lab=vss}
T {generated by cells/make_bias.py, edit the script and run it again} -20 -200 0 0 0.15 0.15 {}
