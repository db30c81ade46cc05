v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=logp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=logn}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=fbp}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=fbn}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=mid}
C {opin.sym} -400 -450 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -420 0 0 {name=p7 lab=outn}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=vcm}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=ibias}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPB l=2u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {1 uA diode, eight 125 nA fingers} 40 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MPN l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 -570 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=vdd}
T {two fingers feed 250 nA to mnb} 240 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MNB l=64u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 380 -600 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 420 -570 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 -600 0 1 {name=l12 lab=vss}
T {250 nA diode, the unit of every tail and sink, long for low flicker} 440 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MLC1 l=16u w=32.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l17 lab=load_sourcep}
C {lab_pin.sym} 180 -400 0 0 {name=l18 lab=cmfb}
C {lab_pin.sym} 220 -370 0 1 {name=l19 lab=stagep}
C {lab_pin.sym} 220 -400 0 1 {name=l20 lab=load_sourcep}
T {whole 2 uA load, twice mcd, with rd1 against its flicker. 32.2u makes up for its lower drain voltage than mcd} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MLC2 l=16u w=32.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l21 lab=load_sourcen}
C {lab_pin.sym} 380 -400 0 0 {name=l22 lab=cmfb}
C {lab_pin.sym} 420 -370 0 1 {name=l23 lab=stagen}
C {lab_pin.sym} 420 -400 0 1 {name=l24 lab=load_sourcen}
T {as mlc1} 440 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MCD l=16u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l29 lab=cmfb_source}
C {lab_pin.sym} 780 -400 0 0 {name=l30 lab=cmfb}
C {lab_pin.sym} 820 -370 0 1 {name=l31 lab=cmfb}
C {lab_pin.sym} 820 -400 0 1 {name=l32 lab=cmfb_source}
T {cmfb diode, 1 uA at balance} 840 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MCD2 l=16u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l133 lab=dummy_source}
C {lab_pin.sym} 980 -400 0 0 {name=l134 lab=cmfb_dummy}
C {lab_pin.sym} 1020 -370 0 1 {name=l135 lab=cmfb_dummy}
C {lab_pin.sym} 1020 -400 0 1 {name=l136 lab=dummy_source}
T {copy of mcd so that mc2 sees the drain voltage of mc1} 1040 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=6u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l33 lab=stagep}
C {lab_pin.sym} -20 -200 0 0 {name=l34 lab=logp}
C {lab_pin.sym} 20 -170 0 1 {name=l35 lab=tail_logp}
C {lab_pin.sym} 20 -200 0 1 {name=l36 lab=vss}
T {w/l 16 holds 1 uA near weak inversion, l=6u for gain and low flicker} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=6u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l37 lab=stagen}
C {lab_pin.sym} 180 -200 0 0 {name=l38 lab=logn}
C {lab_pin.sym} 220 -170 0 1 {name=l39 lab=tail_logn}
C {lab_pin.sym} 220 -200 0 1 {name=l40 lab=vss}
T {as m1} 240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M3 l=6u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l41 lab=stagen}
C {lab_pin.sym} 380 -200 0 0 {name=l42 lab=fbp}
C {lab_pin.sym} 420 -170 0 1 {name=l43 lab=tail_fbp}
C {lab_pin.sym} 420 -200 0 1 {name=l44 lab=vss}
T {as m1, so both pairs bend alike} 440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M4 l=6u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l45 lab=stagep}
C {lab_pin.sym} 580 -200 0 0 {name=l46 lab=fbn}
C {lab_pin.sym} 620 -170 0 1 {name=l47 lab=tail_fbn}
C {lab_pin.sym} 620 -200 0 1 {name=l48 lab=vss}
T {as m1} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MC1 l=6u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l49 lab=cmfb}
C {lab_pin.sym} 780 -200 0 0 {name=l50 lab=mid}
C {lab_pin.sym} 820 -170 0 1 {name=l51 lab=tail_mid}
C {lab_pin.sym} 820 -200 0 1 {name=l52 lab=vss}
T {as m1, so the tails sit alike} 840 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MC2 l=6u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l53 lab=cmfb_dummy}
C {lab_pin.sym} 980 -200 0 0 {name=l54 lab=vcm}
C {lab_pin.sym} 1020 -170 0 1 {name=l55 lab=tail_vcm}
C {lab_pin.sym} 1020 -200 0 1 {name=l56 lab=vss}
T {as mc1} 1040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 0 0 0 {name=RS1 w=1e-6 l=135e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 1 {name=l57 lab=tail_logp}
C {lab_pin.sym} 100 30 0 1 {name=l58 lab=tail_logn}
T {200 k, gm*rs near 7 at 1 uA per device, 1u wide to cut its flicker} 120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 0 0 0 {name=RS2 w=1e-6 l=135e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l59 lab=tail_fbp}
C {lab_pin.sym} 500 30 0 1 {name=l60 lab=tail_fbn}
T {equal to rs1 for equal pair gm} 520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=RC w=0.5e-6 l=3240e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l61 lab=tail_mid}
C {lab_pin.sym} 900 30 0 1 {name=l62 lab=tail_vcm}
T {9.3 M lowers the cmfb gm so the cm loop crosses below the cmfb node pole} 920 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MT1 l=64u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l63 lab=tail_logp}
C {lab_pin.sym} -20 200 0 0 {name=l64 lab=nbias}
C {lab_pin.sym} 20 230 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l66 lab=vss}
T {1 uA split tail of four units, l=64u for low flicker} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MT2 l=64u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l67 lab=tail_logn}
C {lab_pin.sym} 180 200 0 0 {name=l68 lab=nbias}
C {lab_pin.sym} 220 230 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l70 lab=vss}
T {as mt1} 240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MT3 l=64u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l71 lab=tail_fbp}
C {lab_pin.sym} 380 200 0 0 {name=l72 lab=nbias}
C {lab_pin.sym} 420 230 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l74 lab=vss}
T {as mt1} 440 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MT4 l=64u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l75 lab=tail_fbn}
C {lab_pin.sym} 580 200 0 0 {name=l76 lab=nbias}
C {lab_pin.sym} 620 230 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l78 lab=vss}
T {as mt1} 640 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MT5 l=64u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l79 lab=tail_mid}
C {lab_pin.sym} 780 200 0 0 {name=l80 lab=nbias}
C {lab_pin.sym} 820 230 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l82 lab=vss}
T {as mt1} 840 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MT6 l=64u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l83 lab=tail_vcm}
C {lab_pin.sym} 980 200 0 0 {name=l84 lab=nbias}
C {lab_pin.sym} 1020 230 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l86 lab=vss}
T {as mt1} 1040 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MO1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1280 -400 0 0 {name=l88 lab=stagep}
C {lab_pin.sym} 1320 -370 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 1320 -400 0 1 {name=l90 lab=vdd}
T {narrow so that stagep sits near cmfb and the load mirror tracks} 1340 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MO2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l92 lab=stagen}
C {lab_pin.sym} 1520 -370 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 1520 -400 0 1 {name=l94 lab=vdd}
T {as mo1} 1540 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MS1 l=64u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l95 lab=outp}
C {lab_pin.sym} 1280 200 0 0 {name=l96 lab=nbias}
C {lab_pin.sym} 1320 230 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l98 lab=vss}
T {four units, 1 uA} 1340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MS2 l=64u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l99 lab=outn}
C {lab_pin.sym} 1480 200 0 0 {name=l100 lab=nbias}
C {lab_pin.sym} 1520 230 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l102 lab=vss}
T {as ms1} 1540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 -400 0 0 {name=RZ1 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -430 0 1 {name=l103 lab=stagep}
C {lab_pin.sym} 1700 -370 0 1 {name=l104 lab=nullp}
T {100 k, above 1/gm of mo1 for a left-half-plane zero} 1720 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -200 0 0 {name=CC1 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 1 {name=l105 lab=nullp}
C {lab_pin.sym} 1700 -170 0 1 {name=l106 lab=outp}
T {1.2 pF sets the gbw near 0.8 MHz} 1720 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 -400 0 0 {name=RZ2 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -430 0 1 {name=l107 lab=stagen}
C {lab_pin.sym} 1900 -370 0 1 {name=l108 lab=nulln}
T {as rz1} 1920 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -200 0 0 {name=CC2 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 1 {name=l109 lab=nulln}
C {lab_pin.sym} 1900 -170 0 1 {name=l110 lab=outn}
T {as cc1} 1920 -160 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cwire_tail_logp m=1 value=2f}
C {lab_pin.sym} 0 370 0 1 {name=l111 lab=tail_logp}
C {lab_pin.sym} 0 430 0 1 {name=l112 lab=vss}
C {capa.sym} 200 400 0 0 {name=Cwire_tail_logn m=1 value=2f}
C {lab_pin.sym} 200 370 0 1 {name=l113 lab=tail_logn}
C {lab_pin.sym} 200 430 0 1 {name=l114 lab=vss}
C {capa.sym} 400 400 0 0 {name=Cwire_tail_fbp m=1 value=2f}
C {lab_pin.sym} 400 370 0 1 {name=l115 lab=tail_fbp}
C {lab_pin.sym} 400 430 0 1 {name=l116 lab=vss}
C {capa.sym} 600 400 0 0 {name=Cwire_tail_fbn m=1 value=2f}
C {lab_pin.sym} 600 370 0 1 {name=l117 lab=tail_fbn}
C {lab_pin.sym} 600 430 0 1 {name=l118 lab=vss}
C {capa.sym} 800 400 0 0 {name=Cwire_tail_mid m=1 value=2f}
C {lab_pin.sym} 800 370 0 1 {name=l119 lab=tail_mid}
C {lab_pin.sym} 800 430 0 1 {name=l120 lab=vss}
C {capa.sym} 1000 400 0 0 {name=Cwire_tail_vcm m=1 value=2f}
C {lab_pin.sym} 1000 370 0 1 {name=l121 lab=tail_vcm}
C {lab_pin.sym} 1000 430 0 1 {name=l122 lab=vss}
C {capa.sym} 1300 400 0 0 {name=Cwire_stagep m=1 value=5f}
C {lab_pin.sym} 1300 370 0 1 {name=l123 lab=stagep}
C {lab_pin.sym} 1300 430 0 1 {name=l124 lab=vss}
C {capa.sym} 1400 400 0 0 {name=Cwire_stagen m=1 value=5f}
C {lab_pin.sym} 1400 370 0 1 {name=l125 lab=stagen}
C {lab_pin.sym} 1400 430 0 1 {name=l126 lab=vss}
C {capa.sym} 1500 400 0 0 {name=Cwire_cmfb m=1 value=3f}
C {lab_pin.sym} 1500 370 0 1 {name=l127 lab=cmfb}
C {lab_pin.sym} 1500 430 0 1 {name=l128 lab=vss}
C {capa.sym} 1600 400 0 0 {name=Cwire_nullp m=1 value=2f}
C {lab_pin.sym} 1600 370 0 1 {name=l129 lab=nullp}
C {lab_pin.sym} 1600 430 0 1 {name=l130 lab=vss}
C {capa.sym} 1700 400 0 0 {name=Cwire_nulln m=1 value=2f}
C {lab_pin.sym} 1700 370 0 1 {name=l131 lab=nulln}
C {lab_pin.sym} 1700 430 0 1 {name=l132 lab=vss}
C {sg13g2_pr/rhigh.sym} 200 -800 0 0 {name=RD1 w=4e-6 l=121.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -830 0 1 {name=l_rd1_a lab=vdd}
C {lab_pin.sym} 200 -770 0 1 {name=l_rd1_b lab=load_sourcep}
T {45 k degenerates mlc1 against its flicker. a larger drop starves mc1 of headroom at slow, 4u wide because narrow rhigh adds flicker of its own} 220 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -800 0 0 {name=RD2 w=4e-6 l=121.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -830 0 1 {name=l_rd2_a lab=vdd}
C {lab_pin.sym} 400 -770 0 1 {name=l_rd2_b lab=load_sourcen}
T {as rd1} 420 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 -800 0 0 {name=RDC w=4e-6 l=243e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -830 0 1 {name=l_rdc_a lab=vdd}
C {lab_pin.sym} 800 -770 0 1 {name=l_rdc_b lab=cmfb_source}
T {twice rd1 at half the current} 820 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -800 0 0 {name=RDC2 w=4e-6 l=243e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -830 0 1 {name=l_rdc2_a lab=vdd}
C {lab_pin.sym} 1000 -770 0 1 {name=l_rdc2_b lab=dummy_source}
T {as rdc} 1020 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MB1 l=6u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l141 lab=stagep}
C {lab_pin.sym} 1080 600 0 0 {name=l142 lab=nbias}
C {lab_pin.sym} 1120 630 0 1 {name=l143 lab=tail_logp}
C {lab_pin.sym} 1120 600 0 1 {name=l144 lab=vss}
T {carries the log tail into stagep while logp is still low at start-up, so the loads need no more range than the cmfb has and the cm loop keeps its degeneration. narrow so that its leakage stays off the transfer} 1120 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MB2 l=6u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l145 lab=stagen}
C {lab_pin.sym} 1180 600 0 0 {name=l146 lab=nbias}
C {lab_pin.sym} 1220 630 0 1 {name=l147 lab=tail_logn}
C {lab_pin.sym} 1220 600 0 1 {name=l148 lab=vss}
T {as mb1} 1220 660 0 0 0.2 0.2 {}
