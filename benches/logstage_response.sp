logstage alone, response to Iy at Iy = Ix = 20 nA

vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}

* bias as the bias block delivers it: 100 nA drawn from ibias, and vcm, which
* lies within 0.481 V to 0.494 V at the three corners
iilog ibias 0 100n
vcm vcm 0 0.487

* bench photodiodes
ipdx cathode inx 20n
cpdx inx cathode 10p
ipdy cathode iny dc 20n ac 1n
cpdy iny cathode 10p

* gain-stage input on each output: its pair is 96 um by 6 um (7.8 pF of oxide), and in weak
* inversion with the tail following the gate about a quarter of that reaches the gate
cgainp logp 0 2p
cgainn logn 0 2p

xlog inx iny logp logn vcm ibias vdd 0 logstage

.control
ac dec 20 10 1meg
let out = v(logp) - v(logn)
set wr_singlescale
set wr_vecnames
wrdata response.txt out
.endc
.end
