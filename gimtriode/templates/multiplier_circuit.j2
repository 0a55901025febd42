{% include 'op_options.j2' %}
.param vref={{ vref }} vc1={{ vc1 }} vc2={{ vc2 }}

* both inputs differential about their common modes, ibias drawn from the supply
vsup vdd 0 {{ supply if supply is defined else "{vdd}" }}
ibias vdd ibias {{ ibias }}
vvref vref 0 {vref}
vd1 d1 0 {{ d1 if d1 is defined else "dc 0 ac 1" }}
vd2 d2 0 {{ d2 if d2 is defined else "dc 0" }}
e1p in1p vref d1 0 0.5
e1n in1n vref d1 0 -0.5
vvc1 c1 0 {vc1}
e2p in2p c1 d2 0 0.5
e2n in2n c1 d2 0 -0.5
vvc2 vc2 0 {vc2}
cout outp outn {{ cout }}
xdut in1p in1n vref in2p in2n outp outn vc2 ibias vdd 0 multiplier
