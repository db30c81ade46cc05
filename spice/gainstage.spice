* gain stage of eldlogratio, gain of eight

.subckt gainstage logp logn outp outn vcm ibias vdd vss
xamp logp logn fbp fbn mid outp outn vcm ibias vdd vss gainamp
xdivider outp fbp mid fbn outn vss gaindivider
.ends gainstage
