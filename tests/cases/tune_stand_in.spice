* behavioural multiplier that exercises the tune bench; it is a test input and never a design
* k runs straight from klow at VC2 = vlow to khigh at VC2 = vhigh, bowed by bow between them; the offset os and the
* terms a and b in one input alone are left for the fit to reject
.subckt multiplier in1p in1n vref in2p in2n outp outn vc2 ibias vdd vss
.param klow=0.1 khigh=0.3 vlow=0.94 vhigh=1.8 bow=0 a=0 b=0 os=0 cm=0.35
rbias ibias vss 10k
bd1 d1 vss v='v(in1p, in1n)'
bd2 d2 vss v='v(in2p, in2n)'
bk k vss v='klow + (khigh - klow) * (v(vc2) - vlow) / (vhigh - vlow) + bow * (v(vc2) - vlow) * (vhigh - v(vc2))'
bout outd vss v='v(k) * v(d1) * v(d2) + a * v(d1) + b * v(d2) + os'
bp outp vss v='cm + v(outd) / 2'
bn outn vss v='cm - v(outd) / 2'
.ends
