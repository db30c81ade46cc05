v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inx}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=iny}
C {opin.sym} -400 -540 0 0 {name=p3 lab=logp}
C {opin.sym} -400 -510 0 0 {name=p4 lab=logn}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=cmfb}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPB l=130u w=5.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {100 nA diode, eight fingers of the 12.5 nA pmos unit} 40 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MPT l=130u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 -570 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=vdd}
T {pmos unit, long for a low gm} 240 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MNT l=40u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 380 -600 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 420 -570 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 -600 0 1 {name=l12 lab=vss}
T {nmos unit diode for the tail} 440 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MPNC l=130u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 620 -570 0 1 {name=l15 lab=ncasc}
C {lab_pin.sym} 620 -600 0 1 {name=l16 lab=vdd}
T {pmos unit} 640 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MNCB l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l17 lab=ncasc}
C {lab_pin.sym} 780 -600 0 0 {name=l18 lab=ncasc}
C {lab_pin.sym} 820 -570 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 -600 0 1 {name=l20 lab=vss}
T {sets ncasc so that the sinks and their cascodes keep about 60 mV each at fast and vcm 0.47 v} 840 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=MNPC l=40u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l21 lab=pcasc}
C {lab_pin.sym} 980 -600 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 1020 -570 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 -600 0 1 {name=l24 lab=vss}
T {nmos unit} 1040 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MPCB l=62u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 -600 0 0 {name=l26 lab=pcasc}
C {lab_pin.sym} 1220 -570 0 1 {name=l27 lab=pcasc}
C {lab_pin.sym} 1220 -600 0 1 {name=l28 lab=vdd}
T {sets pcasc so that the pair at ss, 1.08 v, 70 c and 400 na and the folding sources at ff, 1.08 v, 0 c keep about equal margins, since one pcasc moves both} 1240 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l29 lab=fold_p}
C {lab_pin.sym} -20 -300 0 0 {name=l30 lab=inx}
C {lab_pin.sym} 20 -270 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 20 -300 0 1 {name=l32 lab=vss}
T {80 um2 for offset and flicker, deep weak inversion at 6.25 nA} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M2 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l33 lab=fold_n}
C {lab_pin.sym} 180 -300 0 0 {name=l34 lab=iny}
C {lab_pin.sym} 220 -270 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 220 -300 0 1 {name=l36 lab=vss}
T {as m1} 240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MTC l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 380 -300 0 0 {name=l38 lab=ncasc}
C {lab_pin.sym} 420 -270 0 1 {name=l39 lab=tail_source}
C {lab_pin.sym} 420 -300 0 1 {name=l40 lab=vss}
T {holds mt near the drain voltage of mnt, so the tail matches the cmfb share} 440 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MT l=40u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l41 lab=tail_source}
C {lab_pin.sym} 580 -300 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 620 -270 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l44 lab=vss}
T {nmos unit, 12.5 nA tail} 640 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=130u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l47 lab=fold_p}
C {lab_pin.sym} 20 0 0 1 {name=l48 lab=vdd}
T {pmos unit at 12.5 nA, long for a low gm and large for a low flicker} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=130u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l51 lab=fold_n}
C {lab_pin.sym} 220 0 0 1 {name=l52 lab=vdd}
T {as mp1} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPC1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l53 lab=fold_p}
C {lab_pin.sym} 380 0 0 0 {name=l54 lab=pcasc}
C {lab_pin.sym} 420 30 0 1 {name=l55 lab=logp}
C {lab_pin.sym} 420 0 0 1 {name=l56 lab=vdd}
T {wide for a low vsg} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPC2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l57 lab=fold_n}
C {lab_pin.sym} 580 0 0 0 {name=l58 lab=pcasc}
C {lab_pin.sym} 620 30 0 1 {name=l59 lab=logn}
C {lab_pin.sym} 620 0 0 1 {name=l60 lab=vdd}
T {as mpc1} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNC1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l61 lab=logp}
C {lab_pin.sym} 780 0 0 0 {name=l62 lab=ncasc}
C {lab_pin.sym} 820 30 0 1 {name=l63 lab=sink_p}
C {lab_pin.sym} 820 0 0 1 {name=l64 lab=vss}
T {wide for a low vgs} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNC2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l65 lab=logn}
C {lab_pin.sym} 980 0 0 0 {name=l66 lab=ncasc}
C {lab_pin.sym} 1020 30 0 1 {name=l67 lab=sink_n}
C {lab_pin.sym} 1020 0 0 1 {name=l68 lab=vss}
T {as mnc1} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MS1 l=130u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l69 lab=sink_p}
C {lab_pin.sym} -20 300 0 0 {name=l70 lab=cmfb}
C {lab_pin.sym} 20 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l72 lab=vss}
T {sink unit at 6.25 nA set by the cmfb, long and narrow for a low gm} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MS2 l=130u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l73 lab=sink_n}
C {lab_pin.sym} 180 300 0 0 {name=l74 lab=cmfb}
C {lab_pin.sym} 220 330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l76 lab=vss}
T {as ms1} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CLP1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l77 lab=logp}
C {lab_pin.sym} 400 330 0 1 {name=l78 lab=vss}
T {two halves of the 10 pF load, sets the unity-gain frequency} 420 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CLP2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l79 lab=logp}
C {lab_pin.sym} 600 330 0 1 {name=l80 lab=vss}
T {as clp1} 620 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CLN1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l81 lab=logn}
C {lab_pin.sym} 800 330 0 1 {name=l82 lab=vss}
T {as clp1} 820 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CLN2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l83 lab=logn}
C {lab_pin.sym} 1000 330 0 1 {name=l84 lab=vss}
T {as clp1} 1020 340 0 0 0.2 0.2 {}
T {generated by cells/make_logstage.py, edit the script and run it again} -400 -700 0 0 0.2 0.2 {}
