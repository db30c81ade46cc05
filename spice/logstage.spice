* log transimpedance stage of eldlogratio

* logota: inx iny logp logn cmfb ibias vdd vss
* logcmfb: logp logn vcm ibias cmfb vdd vss
* transdiodes: inx iny logp logn vss

.subckt logstage inx iny logp logn vcm ibias vdd vss
xota inx iny logp logn cmfb ibias vdd vss logota
xcmfb logp logn vcm ibias cmfb vdd vss logcmfb
xdiodes inx iny logp logn vss transdiodes
.ends logstage
