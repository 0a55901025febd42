* behavioural multiplier that exercises the dc bench; it is a test input and never a design
* out = k in1,d in2,d, with an error term of in1,d alone, which moves no least-squares k over the grid
.subckt multiplier in1p in1n vref in2p in2n outp outn vc2 ibias vdd vss
.param k=0.3 even=0 upper=0 lower=0 isup=460u
rbias ibias vss 10k
isup vdd vss {isup}
vvcm vcm vss 0.35
vvo vo vss 0.35

* the quad and the load whose conductances the bench reads, on a bias of their own
vgate gate vss 1.45
rxpa vcm xpa 1meg
rxna vcm xna 1meg
rxpb vcm xpb 1meg
rxnb vcm xnb 1meg
xquad gate gate xpa xna xpb xnb vss triode_quad
rloadp vo loadp 1meg
rloadn vo loadn 1meg
xload loadp loadn vc2 vo vss triode_load

bout out vss v='k * (v(in1p) - v(in1n)) * (v(in2p) - v(in2n)) + even * (v(in1p) - v(in1n)) ** 2
+ + upper * max(v(in1p) - v(in1n), 0) ** 2 + lower * max(v(in1n) - v(in1p), 0) ** 2'
eoutp outp vo out vss 0.5
eoutn outn vo out vss -0.5
.ends
