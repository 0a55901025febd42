* behavioural multiplier that exercises the step bench; it is a test input and never a design
* out,d = k in1,d in2,d through a 2 ns pole, plus a sustained ringing of peak ring_low, ring_mid or ring_high at
* in2,d below -0.15 V, between, or above +0.15 V, scaled by in1,d over drive
* vo follows a state that charges over seconds, so after a supply ramp from zero it stays by away from its op value
.subckt multiplier in1p in1n vref in2p in2n outp outn vc2 ibias vdd vss
.param k=0.3 cm=0.35 drive=0.3 ring_low=0 ring_mid=0 ring_high=0 fring=10meg away=0 vnom=1.8
rbias ibias vss 10k
bd1 d1 vss v='v(in1p, in1n)'
bd2 d2 vss v='v(in2p, in2n)'

* product through its pole
bproduct product vss v='k * v(d1) * v(d2)'
rpole product outd 1k
cpole outd vss 2p

* ringing
vsine sine vss sin(0 1 {fring})
bring ring vss v='v(sine) * v(d1) / drive * (v(d2) < -0.15 ? ring_low : (v(d2) > 0.15 ? ring_high : ring_mid))'
bp outp vss v='cm + (v(outd) + v(ring)) / 2'
bn outn vss v='cm - (v(outd) + v(ring)) / 2'
bcm vcm vss v='cm'

* slow state of the load midpoint
bcharge charge vss v='v(vdd) / vnom'
rhold charge hold 1g
chold hold vss 1
bvo vo vss v='cm + away * (1 - v(hold))'
.ends
