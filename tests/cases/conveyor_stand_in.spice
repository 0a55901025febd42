* behavioural conveyor that exercises the conveyor bench; it is a test input and never a design
* each Z current is minus its X current, as in the pass-through conveyor
* the current limit turns within ilp * rout, some tens of microvolts, so the voltage tolerance is set below it;
* otherwise an op started from a distant point can stop on a current the limit does not allow
.option reltol=1e-5
.subckt dxccii y xp xn zp zn vcm ibias vdd vss
.param gp=1 gn=1 fp=200meg fn=200meg ilp=100u iln=100u zgp=1 zgn=1 os=0 isup=150u rout=1 ring=0
rbias ibias vss 10k
isup vdd vss {isup}
vring ring vss sin(0 {ring} 100meg)
ep tp vss vol='v(vcm) + gp * (v(y) - v(vcm)) + os / 2'
en tn vss vol='v(vcm) - gn * (v(y) - v(vcm)) - os / 2'
rp tp fp 1k
cp fp vss {1 / (6.283185 * 1k * fp)}
rn tn fn 1k
cn fn vss {1 / (6.283185 * 1k * fn)}
bxp vss xp i='ilp * tanh((v(fp) + v(ring) - v(xp)) / (ilp * rout))'
bxn vss xn i='iln * tanh((v(fn) - v(xn)) / (iln * rout))'
bzp zp vss i='zgp * ilp * tanh((v(fp) + v(ring) - v(xp)) / (ilp * rout))'
bzn zn vss i='zgn * iln * tanh((v(fn) - v(xn)) / (iln * rout))'
.ends
