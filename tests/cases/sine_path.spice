* linear path from in1 to the output that exercises the fft bench; it is a test input and never a design
* out,d = g in1,d about the common mode cm, in2 unused
.subckt multiplier in1p in1n vref in2p in2n outp outn vc2 ibias vdd vss
.param g=0.09 cm=0.35
rbias ibias vss 10k
bp outp vss v='cm + g * v(in1p, in1n) / 2'
bn outn vss v='cm - g * v(in1p, in1n) / 2'
bcm vcm vss v='cm'
bvo vo vss v='cm'
.ends
