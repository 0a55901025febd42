* behavioural multiplier that exercises the ac bench; it is a test input and never a design
* each differential input passes a single pole of its own, f1 or f2, before the product
.subckt multiplier in1p in1n vref in2p in2n outp outn vc2 ibias vdd vss
.param k=0.3 f1=30meg f2=30meg cm=0.35
rbias ibias vss 10k
bd1 d1 vss v='v(in1p, in1n)'
bd2 d2 vss v='v(in2p, in2n)'
r1 d1 p1 1k
cp1 p1 vss {1 / (6.283185 * 1k * f1)}
r2 d2 p2 1k
cp2 p2 vss {1 / (6.283185 * 1k * f2)}
bout outd vss v='k * v(p1) * v(p2)'
bp outp vss v='cm + v(outd) / 2'
bn outn vss v='cm - v(outd) / 2'
.ends
