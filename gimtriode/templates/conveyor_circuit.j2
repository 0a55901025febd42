{% include 'op_options.j2' %}
* M1 as the X load through current sensors, Z held at the core common mode
.param vcm={{ vcm }} vc1={{ vc1 }} swing={{ swing }}
vsup vdd 0 {vdd}
ibias vdd ibias {{ ibias }}
vvcm vcm 0 {vcm}
vy y step {vcm} ac 1
vstep step 0 pulse(0 {{ step }} 10n 1n 1n 100n 240n)
vg1 g1 0 {vc1}
vsxp xp xpl 0
vsxn xn xnl 0
xload g1 g1 xpl xnl idle idle 0 triode_quad
vidle idle 0 {vcm}
iext xpl xnl 0
ix 0 xp 0
vzp zp 0 {vcm}
vzn zn 0 {vcm}
xdut y xp xn zp zn vcm ibias vdd 0 dxccii
