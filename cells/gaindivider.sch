v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=outp}
C {opin.sym} -300 30 0 0 {name=p2 lab=fbp}
C {opin.sym} -300 60 0 0 {name=p3 lab=mid}
C {opin.sym} -300 90 0 0 {name=p4 lab=fbn}
C {ipin.sym} -300 120 0 0 {name=p5 lab=outn}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RU1 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=upper_1}
T {400 k unit, r2 is seven units so the gain rests on matching} 20 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=RU2 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l3 lab=upper_1}
C {lab_pin.sym} 0 130 0 1 {name=l4 lab=upper_2}
T {unit} 20 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RU3 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=upper_2}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=upper_3}
T {unit} 20 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=RU4 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l7 lab=upper_3}
C {lab_pin.sym} 0 330 0 1 {name=l8 lab=upper_4}
T {unit} 20 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RU5 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l9 lab=upper_4}
C {lab_pin.sym} 0 430 0 1 {name=l10 lab=upper_5}
T {unit} 20 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=RU6 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l11 lab=upper_5}
C {lab_pin.sym} 0 530 0 1 {name=l12 lab=upper_6}
T {unit} 20 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RU7 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l13 lab=upper_6}
C {lab_pin.sym} 0 630 0 1 {name=l14 lab=fbp}
T {unit} 20 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RM1 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l15 lab=fbp}
C {lab_pin.sym} 300 30 0 1 {name=l16 lab=mid}
T {r1, one unit} 320 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 100 0 0 {name=RM2 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 300 130 0 1 {name=l18 lab=fbn}
T {r1, one unit} 320 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RL1 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l19 lab=fbn}
C {lab_pin.sym} 600 30 0 1 {name=l20 lab=lower_1}
T {unit} 620 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 100 0 0 {name=RL2 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 1 {name=l21 lab=lower_1}
C {lab_pin.sym} 600 130 0 1 {name=l22 lab=lower_2}
T {unit} 620 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=RL3 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 1 {name=l23 lab=lower_2}
C {lab_pin.sym} 600 230 0 1 {name=l24 lab=lower_3}
T {unit} 620 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 300 0 0 {name=RL4 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l25 lab=lower_3}
C {lab_pin.sym} 600 330 0 1 {name=l26 lab=lower_4}
T {unit} 620 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 400 0 0 {name=RL5 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 1 {name=l27 lab=lower_4}
C {lab_pin.sym} 600 430 0 1 {name=l28 lab=lower_5}
T {unit} 620 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 500 0 0 {name=RL6 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 1 {name=l29 lab=lower_5}
C {lab_pin.sym} 600 530 0 1 {name=l30 lab=lower_6}
T {unit} 620 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 600 0 0 {name=RL7 w=0.5e-6 l=136e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l31 lab=lower_6}
C {lab_pin.sym} 600 630 0 1 {name=l32 lab=outn}
T {unit} 620 590 0 0 0.2 0.2 {}
C {capa.sym} 300 300 0 0 {name=Cwire_fbp m=1 value=3f}
C {lab_pin.sym} 300 270 0 1 {name=l33 lab=fbp}
C {lab_pin.sym} 300 330 0 1 {name=l34 lab=vss}
C {capa.sym} 300 450 0 0 {name=Cwire_mid m=1 value=3f}
C {lab_pin.sym} 300 420 0 1 {name=l35 lab=mid}
C {lab_pin.sym} 300 480 0 1 {name=l36 lab=vss}
C {capa.sym} 300 600 0 0 {name=Cwire_fbn m=1 value=3f}
C {lab_pin.sym} 300 570 0 1 {name=l37 lab=fbn}
C {lab_pin.sym} 300 630 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CFP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l39 lab=outp}
C {lab_pin.sym} 900 30 0 1 {name=l40 lab=mid}
T {2 pF bypass so the cmfb gate load does not slow the cm sense} 920 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=CFN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 900 130 0 1 {name=l42 lab=mid}
T {as cfp} 920 90 0 0 0.2 0.2 {}
