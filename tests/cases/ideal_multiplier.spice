* behavioural multiplier that exercises the doubler and fft benches; it is a test input and never a design
* out,d = k in1,d in2,d + a in1,d + sq1 in1,d^2 about the common mode cm, with no delay
.subckt multiplier in1p in1n vref in2p in2n outp outn vc2 ibias vdd vss
.param k=0.3 a=0 sq1=0 cm=0.35
rbias ibias vss 10k
bd1 d1 vss v='v(in1p, in1n)'
bd2 d2 vss v='v(in2p, in2n)'
bout outd vss v='k * v(d1) * v(d2) + a * v(d1) + sq1 * v(d1) * v(d1)'
bp outp vss v='cm + v(outd) / 2'
bn outn vss v='cm - v(outd) / 2'
bcm vcm vss v='cm'
bvo vo vss v='cm'
.ends
