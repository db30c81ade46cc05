v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inx}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=iny}
C {opin.sym} -400 -240 0 0 {name=p3 lab=logp}
C {opin.sym} -400 -210 0 0 {name=p4 lab=logn}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
C {cells/logota.sym} 0 -200 0 0 {name=xota}
C {lab_pin.sym} -100 -250 0 0 {name=l1 lab=inx}
C {lab_pin.sym} -100 -230 0 0 {name=l2 lab=iny}
C {lab_pin.sym} -100 -210 0 0 {name=l3 lab=cmfb}
C {lab_pin.sym} -100 -190 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} -100 -170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -100 -150 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 100 -250 0 1 {name=l7 lab=logp}
C {lab_pin.sym} 100 -230 0 1 {name=l8 lab=logn}
C {cells/logcmfb.sym} 0 0 0 0 {name=xcmfb}
C {lab_pin.sym} -100 -50 0 0 {name=l9 lab=logp}
C {lab_pin.sym} -100 -30 0 0 {name=l10 lab=logn}
C {lab_pin.sym} -100 -10 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} -100 10 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} -100 30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -100 50 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 100 -50 0 1 {name=l15 lab=cmfb}
C {cells/transdiodes.sym} 0 200 0 0 {name=xdiodes}
C {lab_pin.sym} -100 160 0 0 {name=l16 lab=inx}
C {lab_pin.sym} -100 180 0 0 {name=l17 lab=iny}
C {lab_pin.sym} -100 200 0 0 {name=l18 lab=logp}
C {lab_pin.sym} -100 220 0 0 {name=l19 lab=logn}
C {lab_pin.sym} -100 240 0 0 {name=l20 lab=vss}
T {drawn by layout/logstage.tcl as one cell} -400 -360 0 0 0.2 0.2 {}
