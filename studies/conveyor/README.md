# Conveyor topology study

Two candidate conveyors, a class-AB and a class-A design, were drawn, sized and run on the conveyor testbench at
every locked corner and at the crossings. The class-A candidate was chosen. A second class-A design then reworked
its first stages, and the conveyor as built (the document "DXCCII conveyor") takes those first stages with a
stable loop. Both round-1 candidates and the second design are kept here with the generators that wrote them.

| File | Contents |
|---|---|
| class_ab_round1.spice | class-AB candidate, written by class_ab.py from class_ab.json |
| class_a_round1.spice | class-A candidate, written by class_a.py with the parameters of the Makefile |
| class_a_second.spice | second class-A design, written by class_a_second.py with the parameters of the Makefile |
| bench.py | runs the conveyor testbenches of gimtriode/templates on a candidate at each case |
| input_range.py | sweeps Y upward from VCM and reports where each follower's gain leaves 1 % |

`make -C studies/conveyor candidates` writes the three netlists from their generators. Every figure of the tables
below was made by `python3 studies/conveyor/bench.py CANDIDATE [--quad-w W --quad-l L] [--crossings]
[--seeds 40 --offset-only]`, with the kit's tt_mm section and seeds 1 to 40 for the offset. The crossing cases are
run outside CI.

## Class-AB candidate

The class-AB candidate (class_ab_round1.spice) runs at the quad of W = 8 um, L = 10 um a side, for k near
0.84 /V. Each follower is a PMOS input stage folded into NMOS cascodes, with a floating class-AB control between
the gates of a cascoded PMOS source and an nfet_01v8_lvt sink at X. The Z stage repeats both. Miller capacitors of
about 50 fF run from X to both output gates. Each output stage idles at 12 uA.

| Case | Supply (uA) | X gain error (%) | Z gain error (%) | X bandwidth (MHz) | Peak ratio | Ringing (%) |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 154.2 | 2.95 | 15.9 | 32.7 | 6.94 | 0.13 |
| ss, 85 C, 1.71 V | 161.3 | 4.18 | 16.5 | 33.9 | 9.14 | 0.17 |
| ss, 85 C, 1.8 V | 165.7 | 0.79 | 16.9 | 35.6 | 9.38 | 0.16 |
| ff, -40 C, 1.89 V | 144.4 | 3.46 | 15.9 | 29.9 | 4.58 | 0.08 |
| ff, -40 C, 1.8 V | 140.9 | 13.2 | 15.6 | 27.9 | 4.52 | 0.06 |
| sf, 27 C, 1.8 V | 151.4 | 5.64 | 15.7 | 30.4 | 6.50 | 0.13 |
| fs, 27 C, 1.8 V | 157.5 | 1.69 | 16.2 | 35.2 | 7.40 | 0.12 |
| ss, -40 C, 1.71 V | 128.5 | 111 | 38.1 | 24.4 | 2.50 | 0.02 |
| sf, -40 C, 1.71 V | 127.5 | 117 | 73.6 | 20.1 | 2.68 | 0.02 |
| fs, -40 C, 1.71 V | 136.3 | 90.4 | 14.1 | 27.9 | 4.78 | 0.03 |
| ff, 85 C, 1.71 V | 186.8 | 2.08 | 19.3 | 36.4 | 9.43 | 0.05 |

The offset over 40 mismatch samples at tt (`--seeds 40 --offset-only`) has a sigma of 12.6 mV. The floating
class-AB control needs two source-gate voltages of a pfet_01v8 and a saturation voltage below vdd, which left no
headroom at the cold crossings. The Z gain error comes from the sink at X, whose drain reaches 0.2 V while the Z
sink sits at 0.35 V. Its output conductance there is a large share of the load conductance, and the sink carries
the signal current.

## Class-A candidate

The class-A candidate (class_a_round1.spice) runs at a quad of W = 3.9 um, L = 13 um a side, the quad used before
the sizing tool chose the present one, for k of 0.30 /V at tt. Its M1 peak of 25 uA at ff_cold lets every X and Z
stage idle above 1.25 times the peak within the supply. Each follower is a PMOS-input folded cascode. The output
stage is a cascoded PMOS source driven by the loop over a fixed cascoded NMOS sink of 32 uA, and the Z stage
repeats all four devices. The difference stage of the Xn follower has cascoded tails, because plain tails let the
two pair currents follow the 0.15 V between their tail nodes. Each loop is compensated by 0.2 pF of MIM capacitance
from X to the first stage's output, in series with a triode nfet_01v8.

| Case | Supply (uA) | X gain error (%) | Z gain error (%) | X bandwidth (MHz) | Peak ratio | Ringing (%) |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 192.6 | 2.08 | 5.05 | 53.5 | 1.93 | 0.07 |
| ss, 85 C, 1.71 V | 194.1 | 1.47 | 14.4 | 49.4 | 2.60 | 0.10 |
| ss, 85 C, 1.8 V | 194.5 | 1.27 | 14.5 | 50.4 | 2.61 | 0.09 |
| ff, -40 C, 1.89 V | 190.1 | 4.82 | 1.49 | 60.0 | 1.28 | 0.34 |
| ff, -40 C, 1.8 V | 189.6 | 5.64 | 1.49 | 59.3 | 1.28 | 0.39 |
| sf, 27 C, 1.8 V | 192.1 | 2.12 | 4.72 | 52.9 | 1.83 | 0.09 |
| fs, 27 C, 1.8 V | 193.1 | 2.11 | 5.43 | 54.5 | 2.03 | 0.09 |
| ss, -40 C, 1.71 V | 190.5 | 16.8 | 1.65 | 62.2 | 1.50 | 0.29 |
| sf, -40 C, 1.71 V | 189.1 | 81.5 | 1.22 | 60.0 | 1.38 | 0.39 |
| fs, -40 C, 1.71 V | 190.4 | 6.83 | 1.69 | 60.9 | 1.45 | 0.38 |
| ff, 85 C, 1.71 V | 192.4 | 1.72 | 11.8 | 46.5 | 2.30 | 0.09 |

The offset over 40 mismatch samples at tt has a sigma of 7.73 mV. The X gain error is the Xn follower's at the top
of the range, where its fold nodes fall near 0.11 V and the fold sinks leave saturation. The Z gain error is again
the sink at X, whose output conductance at 0.2 V is 4 uS to 9 uS against a load conductance 2 G1 of about 95 uS.

## Choice

The class-A candidate was chosen. It meets the supply, peak and settling rows at every locked corner, as the
class-AB candidate does, and it is nearer the limit on every row that both miss. Its Z gain error is 1.5 % to 14 %
against 16 %, its X bandwidth 49 MHz to 60 MHz against 28 MHz to 36 MHz, and its offset 7.7 mV against 12.6 mV.
Its sink carries a fixed current, so the Z gain error is only the sink's output conductance, which a regulated sink
can remove, where the class-AB sink carries the signal. Its step settles at every corner. The price is the scale
factor, 0.30 /V at tt against 0.84 /V, because the class-A floor of 8 x 1.25 times the ff_cold peak of M1 has to
fit the supply with the input stages. The choice and its k are in designs/multiplier.toml.

## Second design

The second design (class_a_second.spice) kept the output stages of the class-A candidate and reworked its first
stages with wider difference pairs (32/2) on cascoded tails, fold sinks with a bias of their own at L = 4 um, fold
cascodes biased to lift the fold nodes near 0.35 V, and a cascoded PMOS mirror. It fixed the X gain and tripled
the small-signal bandwidth, but it rings after a step at every corner.

| Case | Supply (uA) | X gain error (%) | X bandwidth (MHz) | Peaking (dB) | Ringing (%) |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 199.4 | 0.28 | 127.9 | 2.57 | 1595 |
| ss, 85 C, 1.71 V | 200.3 | 0.37 | 110.0 | 1.92 | 1472 |
| ff, -40 C, 1.89 V | 197.7 | 0.52 | 152.1 | 4.05 | 1682 |
| sf, 27 C, 1.8 V | 198.9 | 0.50 | 127.1 | 2.74 | 1439 |
| fs, 27 C, 1.8 V | 199.9 | 0.22 | 128.1 | 2.41 | 1615 |

Its offset over 40 samples has a sigma of 4.57 mV. The loop gain showed a shelf near 0 dB from 30 MHz to 70 MHz.
The class-A candidate is stable because its fold sinks sit in the linear region and damp the fold node, which is
the same condition that costs it X gain. No compensation tried (MIM capacitors of 6 um to 28 um a side into the
fold node, through a nulling device or to the output node, fold cascode currents of 3 uA to 14 uA) gave a clean
step above 25 MHz. The figures come from `python3 studies/conveyor/bench.py studies/conveyor/class_a_second.spice
--quad-w 3.9 --quad-l 13` and its `--seeds 40 --offset-only` run. The compensation trials were scratch runs and
are not kept.

## Offset against bandwidth

The offset is set by the PMOS mirrors (about 2 mV each), the Xp pair (1.3 mV) and the fold sinks (about 1 mV).
The mirror's share only falls with more input-pair gm at a fixed mirror pole, and the difference pairs must stay
linear over +/- 0.15 V, which bounds their gm/ID. Input devices of about 250 um2 would be needed for 1.1 mV, which
puts about 1.5 pF on each X node and the output pole near 50 MHz at 36 uA of output current. The offset and
bandwidth rows cannot both be met in this topology without more output-stage current or a trim.
