* behavioural multiplier that exercises the mismatch bench; it is a test input and never a design
* out,d = k in1,d in2,d + a in1,d + b in2,d + os, about the common mode cm; sq1 and sq2 bend each input's gain with
* its own level, and g answers the common mode of each input about vref and vc1
.subckt multiplier in1p in1n vref in2p in2n outp outn vc2 ibias vdd vss
.param k=0.3 a=0 b=0 os=0 cm=0.3498 sq1=0 sq2=0 g=0 vc1=1.45
rbias ibias vss 10k
bd1 d1 vss v='v(in1p, in1n)'
bd2 d2 vss v='v(in2p, in2n)'
bc1 c1 vss v='(v(in1p) + v(in1n)) / 2 - v(vref)'
bc2 c2 vss v='(v(in2p) + v(in2n)) / 2 - vc1'
bout outd vss v='k * v(d1) * v(d2) + a * v(d1) + b * v(d2) + sq1 * v(d1) * v(d1) + sq2 * v(d2) * v(d2) + g * (v(c1) + v(c2)) + os'
bp outp vss v='cm + v(outd) / 2'
bn outn vss v='cm - v(outd) / 2'
.ends
